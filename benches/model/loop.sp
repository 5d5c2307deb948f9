* model characterisation: the loop of bias_core with bias_startup, no filter or outputs

.param trel=20u tfall=10n vlevel={vdd} vstart={vdd} tramp=1u pwdhigh={vdd}
.csparam t_event={trel}

* supply and PWD driver
vsup sup 0 pwl(0 {vstart} {tramp} {vlevel})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {pwdhigh} {trel} {pwdhigh} {trel+tfall} 0)
rpwd pwdsrc pwd 1k

xcore vdd 0 pwd pwdb pwdd pwdbd pcore pbias nbias vcasp vcasn bias_core
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pbias nbias

* release at the corner's supply
tran 20n 60u 0 100n
wrdata loop_release.txt vdd pbias nbias
print t_event > loop_release.event

* supply ramp from zero with PWD low, 10 us to the corner's supply
alterparam vstart=0
alterparam tramp=10u
alterparam pwdhigh=0
reset
tran 20n 60u 0 100n
wrdata loop_ramp.txt vdd pbias nbias

* release at both ends of the supply range
alterparam vlevel=1.62
alterparam vstart=1.62
alterparam tramp=1u
alterparam pwdhigh=1.62
reset
tran 20n 60u 0 100n
wrdata loop_low.txt vdd pbias nbias

alterparam vlevel=1.98
alterparam vstart=1.98
alterparam pwdhigh=1.98
reset
tran 20n 60u 0 100n
wrdata loop_high.txt vdd pbias nbias
.endc
.end
