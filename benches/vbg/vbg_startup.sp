* vbg_startup: VBG after the PWD release, and after VDD crosses 1.62 V on a 10 us and a 1 ms ramp
.include cells/sitter_bias_vbg.spice

* Each case sets the supply's and PWD's starting levels as a share of VDD: the release starts
* from a settled power-down at full supply, the ramps from zero with PWD held low.
.param vstart=1 pwdstart=1 tstart=2u tramp=10u trel=20u

.csparam t_release={trel}
.csparam t_fast={2u + 10u*min(1.62, vdd)/vdd}
.csparam t_fast_end={2u + 10u}
.csparam t_slow={2u + 1m*min(1.62, vdd)/vdd}
.csparam t_slow_end={2u + 1m}

vsup sup 0 pwl(0 {vstart*vdd} {tstart} {vstart*vdd} {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {pwdstart*vdd} {trel} {pwdstart*vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg vms0#branch vms1#branch vmk0#branch vmk1#branch

* PWD release, 10 ns fall
tran 50n 190u 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata release.txt vbg isrc0 isrc1 isnk0 isnk1
let t_event = t_release
print t_event > release.event

* VDD from 0 in 10 us
alterparam vstart=0
alterparam pwdstart=0
alterparam tramp=10u
reset
tran 50n 175u 0 200n uic
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata ramp_fast.txt vbg isrc0 isrc1 isnk0 isnk1
let t_event = t_fast
let t_ramp_end = t_fast_end
print t_event t_ramp_end > ramp_fast.event

* VDD from 0 in 1 ms
alterparam tramp=1m
reset
tran 200n 1.165m 0 500n uic
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata ramp_slow.txt vbg isrc0 isrc1 isnk0 isnk1
let t_event = t_slow
let t_ramp_end = t_slow_end
print t_event t_ramp_end > ramp_slow.event
.endc
.end
