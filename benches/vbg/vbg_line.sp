* vbg_line: VBG at 1.62 V and at 1.98 V, after a PWD release at 1.62 V and a supply step
.include cells/sitter_bias_vbg.spice

.param vlow=1.62 vhigh=1.98 trel=5u tstep=265u
.csparam v_low={vlow}
.csparam v_high={vhigh}
.csparam t_low_end={tstep}
.csparam t_high_end={tstep+160u}

vsup sup 0 pwl(0 {vlow} {tstep} {vlow} {tstep+10u} {vhigh})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vlow} {trel} {vlow} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg
tran 100n 425u 0 500n
wrdata line.txt vbg
print t_low_end t_high_end v_low v_high > line.event
.endc
.end
