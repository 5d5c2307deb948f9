* vbg_supply_step: VBG through a supply step from 1.98 to 1.62 V and back, 10 us each way
.include cells/sitter_bias_vbg.spice

.param vhigh=1.98 vlow=1.62 trel=5u tdown=265u tedge=10u thold=240u
.csparam t_down={tdown}
.csparam t_up={tdown+tedge+thold}
.csparam t_end={tdown+2*(tedge+thold)}

* Fixed supply levels in place of the corner's vdd
vsup sup 0 pwl(0 {vhigh} {tdown} {vhigh} {tdown+tedge} {vlow}
+ {tdown+tedge+thold} {vlow} {tdown+2*tedge+thold} {vhigh})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vhigh} {trel} {vhigh} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg
tran 100n 765u 0 200n
wrdata step.txt vbg
print t_down t_up t_end > step.event
.endc
.end
