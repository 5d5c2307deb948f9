* vbg_stuck: the bandgap with its kick left open, on the 10 us VDD ramp and on a PWD release
.include cells/sitter_bias_vbg.spice

* The ramp starts from zero with PWD held low, the release from a settled power-down
.param vstart=0 pwdstart=0 tstart=2u tramp=10u trel=20u
.csparam t_ramp={tstart + tramp*min(1.62, vdd)/vdd}
.csparam t_release={trel}

vsup sup 0 pwl(0 {vstart*vdd} {tstart} {vstart*vdd} {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {pwdstart*vdd} {trel} {pwdstart*vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

* The loop's start-up stays, and only the kick's return rail VSSK is left open. The resistor
* gives the open rail a DC path.
xpath vdd 0 pwd pwdd pwdbd pcore vcasp nbias vcasn isrc0 isrc1 isnk0 isnk1 vbg vssk sitter_bias_vbg_path
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup
rkick vssk 0 1T
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg @q.xpath.xbg.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]

* VDD from 0 in 10 us
tran 50n 175u 0 200n uic
let i_q1 = @q.xpath.xbg.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata stuck.txt vbg i_q1
let t_event = t_ramp
print t_event > stuck.event

* PWD release at a steady supply
alterparam vstart=1
alterparam pwdstart=1
reset
tran 50n 190u 0 200n
let i_q1 = @q.xpath.xbg.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata release.txt vbg i_q1
let t_event = t_release
print t_event > release.event
.endc
.end
