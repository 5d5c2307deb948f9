* ramp_10ms: VDD from 0 in 10 ms with PWD low, from zero initial conditions
.include cells/sitter_bias.spice

.param tstart=2u tramp=10m
.csparam t_event={tstart + tramp*min(1.62, vdd)/vdd}
.csparam t_ramp_end={tstart + tramp}

* supply ramp and PWD driver held low
vsup sup 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f xdut.nbias xdut.xstart.ctrl
tran 200n 10.165m 0 500n uic
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
let nbias = v(xdut.nbias)
let ctrl = v(xdut.xstart.ctrl)
wrdata ramp.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias ctrl
print t_event t_ramp_end > ramp.event
.endc
.end
