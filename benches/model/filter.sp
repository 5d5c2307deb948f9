* model characterisation: bias_filter loaded by bias_outputs, driven through the replica's own resistance

* vsg_final and r_replica are the settled drive and small-signal resistance of the replica,
* given by the model bench from the loop's characterisation
.param vsg_final=1.2 r_replica=55k
.param tbias=5u trel=20u tfall=10n
.csparam t_event={trel}

* run length; the model bench lengthens it for a slow filter
.param tstop=150u
.csparam t_stop={tstop}

* supply and PWD driver; the core only biases the output cascodes
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {tbias} {vdd} {tbias+tfall} 0)
rpwd pwdsrc pwd 1k

xcore vdd 0 pwd pwdb pwdd pwdbd pcore pbias_core nbias vcasp vcasn bias_core
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup

* Thevenin equivalent of the replica: PBIAS at VDD, then at its settled level
vreplica vdd thevenin pwl(0 0 {trel} 0 {trel+tfall} {vsg_final})
rreplica thevenin pbias {r_replica}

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
