* startup_current: bias_startup on its own ammeters, settled after a PWD release and after a power-up
.include cells/sitter_bias.spice

* both events at trel, the power-up crossing 1.62 V there
.param trel=20u tramp=10u
.param tpower={trel - tramp*min(1.62, vdd)/vdd}

* PWD release at a steady supply
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xpath vdd 0 pwd pwdd pwdbd pcore vcasp nbias vcasn isrc0 isrc1 isnk0 isnk1 sitter_bias_path
xstart vdd_start vss_start pwdd pwdbd pcore vcasp nbias bias_startup
vmsd vdd vdd_start 0
vmss vss_start 0 0

.include benches/outputs_held.spice

* Power-up with PWD low. VDD is 0 V at the operating point, so every node of this copy starts
* at zero and the keeper stack charges from VDD during the run.
vsup_up sup_up 0 pwl(0 0 {tpower} 0 {tpower+tramp} {vdd})
rsup_up sup_up vdd_up 10
vpwd_up pwdsrc_up 0 0
rpwd_up pwdsrc_up pwd_up 1k

xpath_up vdd_up 0 pwd_up pwdd_up pwdbd_up pcore_up vcasp_up nbias_up vcasn_up usrc0 usrc1 usnk0 usnk1 sitter_bias_path
xstart_up vdd_start_up vss_start_up pwdd_up pwdbd_up pcore_up vcasp_up nbias_up bias_startup
vmud vdd_up vdd_start_up 0
vmus vss_start_up 0 0

ehalf_up half_up 0 sup_up 0 0.5
vmu0 half_up usrc0 0
vmu1 half_up usrc1 0
vmv0 half_up usnk0 0
vmv1 half_up usnk1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch vmsd#branch vmss#branch
save vmu0#branch vmu1#branch vmv0#branch vmv1#branch vmud#branch vmus#branch
* Both cases are read 1.99 to 2 ms after their event. After the power-up the keeper stack
* draws its channel charge from VDD for about a millisecond, and only then has the block settled.
tran 50n 2020u 0 200n

let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let i_vdd_start = i(vmsd)
let i_vss_start = i(vmss)
wrdata start.txt isrc0 isrc1 isnk0 isnk1 i_vdd_start i_vss_start

let isrc0 = -i(vmu0)
let isrc1 = -i(vmu1)
let isnk0 = i(vmv0)
let isnk1 = i(vmv1)
let i_vdd_start = i(vmud)
let i_vss_start = i(vmus)
wrdata powerup.txt isrc0 isrc1 isnk0 isnk1 i_vdd_start i_vss_start
.endc
.end
