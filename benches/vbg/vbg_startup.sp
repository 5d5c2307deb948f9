* vbg_startup: VBG after the PWD release, after VDD crosses 1.62 V on a 10 us and a 1 ms ramp, and after short PWD pulses
.include cells/sitter_bias_vbg.spice

* Each case sets the supply's and PWD's starting levels as a share of VDD: the release starts
* from a settled power-down at full supply, the ramps from zero with PWD held low.
.param vstart=1 pwdstart=1 tstart=2u tramp=10u trel=20u

* PWD pulses on the running macro, 160 us apart, each case's window ending at the next pulse.
* The 10 us pulse comes last, so that every window holds the 150 us start-up margin.
.param pwdpulse=1 period=160u
.param tpulse1=190u tpulse2={tpulse1 + period} tpulse3={tpulse2 + period} tpulse4={tpulse3 + period}
.param width1=100n width2=300n width3=1u width4=10u

.csparam t_release={trel}
.csparam t_fast={2u + 10u*min(1.62, vdd)/vdd}
.csparam t_fast_end={2u + 10u}
.csparam t_slow={2u + 1m*min(1.62, vdd)/vdd}
.csparam t_slow_end={2u + 1m}
.csparam t_rise1={tpulse1}
.csparam t_rise2={tpulse2}
.csparam t_rise3={tpulse3}
.csparam t_rise4={tpulse4}
.csparam t_fall1={tpulse1 + 10n + width1}
.csparam t_fall2={tpulse2 + 10n + width2}
.csparam t_fall3={tpulse3 + 10n + width3}
.csparam t_fall4={tpulse4 + 10n + width4}

vsup sup 0 pwl(0 {vstart*vdd} {tstart} {vstart*vdd} {tstart+tramp} {vdd})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {pwdstart*vdd} {trel} {pwdstart*vdd} {trel+10n} 0
+ {tpulse1} 0 {tpulse1+10n} {pwdpulse*vdd} {tpulse1+10n+width1} {pwdpulse*vdd} {tpulse1+20n+width1} 0
+ {tpulse2} 0 {tpulse2+10n} {pwdpulse*vdd} {tpulse2+10n+width2} {pwdpulse*vdd} {tpulse2+20n+width2} 0
+ {tpulse3} 0 {tpulse3+10n} {pwdpulse*vdd} {tpulse3+10n+width3} {pwdpulse*vdd} {tpulse3+20n+width3} 0
+ {tpulse4} 0 {tpulse4+10n} {pwdpulse*vdd} {tpulse4+10n+width4} {pwdpulse*vdd} {tpulse4+20n+width4} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg vms0#branch vms1#branch vmk0#branch vmk1#branch

* PWD release, 10 ns fall, then the four pulses
tran 50n 840u 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
wrdata release.txt vbg isrc0 isrc1 isnk0 isnk1
let t_event = t_release
let t_window_end = t_rise1
print t_event t_window_end > release.event

* Every pulse case reads the same run, from the falling edge that ends its pulse
wrdata pulse_100n.txt vbg
let t_event = t_fall1
let t_window_end = t_rise2
print t_event t_window_end > pulse_100n.event

wrdata pulse_300n.txt vbg
let t_event = t_fall2
let t_window_end = t_rise3
print t_event t_window_end > pulse_300n.event

wrdata pulse_1u.txt vbg
let t_event = t_fall3
let t_window_end = t_rise4
print t_event t_window_end > pulse_1u.event

wrdata pulse_10u.txt vbg
let t_event = t_fall4
print t_event > pulse_10u.event

* VDD from 0 in 10 us
alterparam vstart=0
alterparam pwdstart=0
alterparam pwdpulse=0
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
