* startup_current: bias_startup on its own ammeters, after a PWD release has settled
.include cells/sitter_bias.spice

.param trel=20u

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xpath vdd 0 pwd pwdd pwdbd pcore vcasp nbias vcasn isrc0 isrc1 isnk0 isnk1 sitter_bias_path
xstart vdd_start vss_start pwdd pwdbd pcore vcasp nbias bias_startup

* start-up ammeters
vmsd vdd vdd_start 0
vmss vss_start 0 0

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch vmsd#branch vmss#branch
tran 50n 190u 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let i_vdd_start = i(vmsd)
let i_vss_start = i(vmss)
wrdata start.txt isrc0 isrc1 isnk0 isnk1 i_vdd_start i_vss_start
.endc
.end
