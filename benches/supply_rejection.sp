* supply_rejection: small-signal change of each output current per volt of VDD, 10 Hz to 10 MHz
.include cells/sitter_bias.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch

* Take the operating point from a 500 us transient from zero, not from Newton iteration, which
* can land on the beta multiplier's dead state. keepopinfo keeps it as plot op1 for the check.
option keepopinfo
optran 0 0 0 100n 500u 0
ac dec 20 10 10meg

setplot op1
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
print isrc0 isrc1 isnk0 isnk1 > supply_rejection.op

* each output's change in A per volt of the 1 V AC signal on VDD
setplot ac1
let isrc0 = mag(i(vms0))
let isrc1 = mag(i(vms1))
let isnk0 = mag(i(vmk0))
let isnk1 = mag(i(vmk1))
wrdata supply_rejection.txt isrc0 isrc1 isnk0 isnk1
.endc
.end
