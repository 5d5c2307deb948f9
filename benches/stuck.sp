* stuck: the 10 us VDD ramp with bias_startup left out, from zero initial conditions
.include cells/sitter_bias.spice

.param tstart=2u tramp=10u
.csparam t_event={tstart + tramp*min(1.62, vdd)/vdd}

vsup sup 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

* the bias path alone; the start-up nets are left to the bias path
xdut vdd 0 pwd pwdd pwdbd pcore vcasp nbias vcasn isrc0 isrc1 isnk0 isnk1 sitter_bias_path

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch
tran 50n 175u 0 200n uic
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata stuck.txt isrc0 isrc1 isnk0 isnk1
print t_event > stuck.event
.endc
.end
