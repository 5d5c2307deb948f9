* power_cycle: a settled macro powered down for toff, then released again; 10 ns edges
.include cells/sitter_bias.spice

.param trel=20u tdown=150u toff=2u tfall=10n
.csparam t_event={tdown+toff}
.csparam t_stop={tdown+toff+160u}

* supply and PWD driver
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+tfall} 0 {tdown} 0 {tdown+tfall} {vdd} {tdown+toff} {vdd} {tdown+toff+tfall} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch

* 2 us off
tran 50n $&t_stop 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata cycle_2u.txt isrc0 isrc1 isnk0 isnk1
print t_event > cycle_2u.event

* 10 us off
alterparam toff=10u
reset
tran 50n $&t_stop 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata cycle_10u.txt isrc0 isrc1 isnk0 isnk1
print t_event > cycle_10u.event

* 50 us off
alterparam toff=50u
reset
tran 50n $&t_stop 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata cycle_50u.txt isrc0 isrc1 isnk0 isnk1
print t_event > cycle_50u.event
.endc
.end
