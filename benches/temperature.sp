* temperature: settled outputs after an early PWD release, the shortest run that settles
.include cells/sitter_bias.spice

.param trel=2u
.csparam t_event={trel}

* supply and PWD driver
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch
tran 100n 122u 0 500n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata temperature.txt isrc0 isrc1 isnk0 isnk1
print t_event > temperature.event
.endc
.end
