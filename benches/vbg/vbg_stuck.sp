* vbg_stuck: the 10 us VDD ramp with the bandgap's kick left open, from zero initial conditions
.include cells/sitter_bias_vbg.spice

.param tstart=2u tramp=10u
.csparam t_event={tstart + tramp*min(1.62, vdd)/vdd}

vsup sup 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 0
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
tran 50n 175u 0 200n uic
let i_q1 = @q.xpath.xbg.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata stuck.txt vbg i_q1
print t_event > stuck.event
.endc
.end
