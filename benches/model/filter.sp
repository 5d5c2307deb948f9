* model characterisation: bias_filter driven by the replica of bias_core, loaded by bias_outputs

.param trel=20u tfall=10n
.csparam t_event={trel}

* run length; the model bench lengthens it for a slow filter
.param tstop=150u
.csparam t_stop={tstop}

* supply and PWD driver, as in the start-up bench
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+tfall} 0)
rpwd pwdsrc pwd 1k

xcore vdd 0 pwd pwdb pwdd pwdbd pcore pbias nbias vcasp vcasn bias_core
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup
xfilt vdd 0 pbias pbias_f bias_filter
xout vdd 0 pwdd pbias_f vcasp vcasn isrc0 isrc1 isnk0 isnk1 bias_outputs

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pbias_f

tran 50n $&t_stop 0 200n
wrdata filter.txt vdd pbias_f
print t_event > filter.event
.endc
.end
