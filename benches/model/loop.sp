* model characterisation: bias_core with bias_startup, the replica loaded by the filter's capacitance

.param trel=20u tfall=10n vlevel={vdd} vstart={vdd} tramp=1u pwdhigh={vdd}
.param tstep=60u istep=0.2u tstop=80u
.csparam t_event={trel}
.csparam t_step={tstep}
.csparam i_step={istep}
.csparam t_stop={tstop}

* supply and PWD driver
vsup sup 0 pwl(0 {vstart} {tramp} {vlevel})
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {pwdhigh} {trel} {pwdhigh} {trel+tfall} 0)
rpwd pwdsrc pwd 1k

xcore vdd 0 pwd pwdb pwdd pwdbd pcore pbias nbias vcasp vcasn bias_core
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup

* The filter's resistor is shorted, so the replica sees only the filter's capacitance and
* slews it as it slews PBIAS_F in the macro.
xfilt vdd 0 pbias pbias bias_filter

* small current step into PBIAS once settled, for the replica's small-signal resistance
itest vdd pbias pwl(0 0 {tstep} 0 {tstep+1u} {istep})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pbias nbias

* Release at the corner's supply, then the current step. The maximum step is fine because the
* slew's fitted span lasts well under a microsecond at ff_hot.
tran 10n $&t_stop 0 20n
wrdata loop_release.txt vdd pbias nbias
print t_event t_step i_step > loop_release.event

* slow supply ramp from zero with PWD low, for the level at which the loop runs
alterparam vstart=0
alterparam tramp=100u
alterparam pwdhigh=0
alterparam istep=0
alterparam tstop=130u
reset
tran 20n $&t_stop 0 100n
wrdata loop_ramp.txt vdd pbias nbias

* release at both ends of the supply range
alterparam vlevel=1.62
alterparam vstart=1.62
alterparam tramp=1u
alterparam pwdhigh=1.62
alterparam tstop=60u
reset
tran 20n $&t_stop 0 100n
wrdata loop_low.txt vdd pbias nbias

alterparam vlevel=1.98
alterparam vstart=1.98
alterparam pwdhigh=1.98
reset
tran 20n $&t_stop 0 100n
wrdata loop_high.txt vdd pbias nbias
.endc
.end
