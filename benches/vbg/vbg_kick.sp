* vbg_kick: Q1's VEB with the branch sources held off, and the VEB at which the bandgap's kick fires
.include cells/sitter_bias_vbg.spice

* gmin is lowered from its default of 1 pS, which across xm1's drain junction to VDD feeds Q1 about
* 1.5 pA. At 27 C and below that is far more than the junction leaks, and it raised the dead VEB by
* up to 170 mV. At 1e-15 S the dead VEB is within 1 mV of its value at 1e-18 S.
.option gmin=1e-15

.param trel=10u vtop=0.7 tsweep=2 tspan=10
.csparam t_sweep_start={tsweep}
.csparam t_sweep_end={tsweep+tspan}

vsup sup 0 {vdd}
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)

* dead copy: the sources' gate held at VDD, Q1's emitter left to its leakage
rsup sup vdd 10
rpwd pwdsrc pwd 1k
xdead vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p
vdead vdd xdead.xpath.xbg.vgm 0

.include benches/outputs_held.spice

* fire copy: Q1's emitter swept down from 0.7 V
rsup_fire sup vdd_fire 10
rpwd_fire pwdsrc pwd_fire 1k
xfire vdd_fire 0 pwd_fire isrc0_fire isrc1_fire isnk0_fire isnk1_fire vbg_fire sitter_bias_vbg
cl_fire vbg_fire 0 10p
vve1 xfire.xpath.xbg.ve1 0 pwl(0 {vtop} {tsweep} {vtop} {tsweep+tspan} 0)

ehalf_fire half_fire 0 sup 0 0.5
vms0_fire half_fire isrc0_fire 0
vms1_fire half_fire isrc1_fire 0
vmk0_fire half_fire isnk0_fire 0
vmk1_fire half_fire isnk1_fire 0

* The emitter's leakage balance settles within about 5 s after the release, so the run lasts 40 s.
* The sweep falls at 70 mV/s with steps of at most 10 ms. The kick node carries only nanoamps,
* and a sweep of 0.8 V in 4 ms read the firing level up to 8 mV low.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdead.xpath.xbg.ve1 vms0#branch vms1#branch vmk0#branch vmk1#branch
save xfire.xpath.xbg.ve1 xfire.xpath.xbg.kick vdd_fire
save vms0_fire#branch vms1_fire#branch vmk0_fire#branch vmk1_fire#branch
tran 10u 40 0 10m

let ve1 = v(xdead.xpath.xbg.ve1)
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata kick_dead.txt ve1 isrc0 isrc1 isnk0 isnk1

let ve1 = v(xfire.xpath.xbg.ve1)
let kick = v(xfire.xpath.xbg.kick)
let vdd = v(vdd_fire)
let isrc0 = -i(vms0_fire)
let isrc1 = -i(vms1_fire)
let isnk0 = i(vmk0_fire)
let isnk1 = i(vmk1_fire)
wrdata kick_fire.txt ve1 kick vdd isrc0 isrc1 isnk0 isnk1
print t_sweep_start t_sweep_end > kick.event
.endc
.end
