* model characterisation: bias_outputs against the gate drive VDD - PBIAS_F, cascodes biased by a running core

* vsg_final, the loop's settled drive, is given by the model bench
.param vsg_final=1.2
.param vsg_top={vsg_final + 0.1}
.param trel=5u tfall=10n

* supply: the corner's, then both ends of the range at the settled drive
vsup sup 0 pwl(0 {vdd} 140u {vdd} 141u 1.62 170u 1.62 171u 1.98 200u 1.98)
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+tfall} 0)
rpwd pwdsrc pwd 1k

* gate drive: none while the core settles, a slow sweep, then the settled value
vdrive vdd pbias_f pwl(0 0 30u 0 120u {vsg_top} 121u {vsg_final} 200u {vsg_final})

xcore vdd 0 pwd pwdb pwdd pwdbd pcore pbias nbias vcasp vcasn bias_core
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup
xout vdd 0 pwdd pbias_f vcasp vcasn isrc0 isrc1 isnk0 isnk1 bias_outputs

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pbias_f vms0#branch vms1#branch vmk0#branch vmk1#branch

tran 50n 200u 0 200n
let vsg = v(vdd) - v(pbias_f)
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata outputs.txt vdd vsg isrc0 isrc1 isnk0 isnk1
.endc
.end
