* ramp_fast: VDD from 0 in 10 us with PWD low, from zero initial conditions
.include cells/sitter_bias.spice

.param tstart=2u tramp=10u
.csparam t_event={tstart + tramp*min(1.62, vdd)/vdd}
.csparam t_ramp_start={tstart}
.csparam t_ramp_end={tstart + tramp}

* run length; the model bench lengthens it for a slow filter
.param tstop=175u
.csparam t_stop={tstop}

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
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f xdut.nbias
tran 50n $&t_stop 0 200n uic
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
let nbias = v(xdut.nbias)
wrdata ramp.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias
print t_event t_ramp_start t_ramp_end > ramp.event
.endc
.end
