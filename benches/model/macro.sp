* model comparison: the whole macro on the PWD release of the start-up bench, 10 ns fall
.include cells/sitter_bias.spice

.param trel=20u tfall=10n
.csparam t_event={trel}
.csparam t_fall={tfall}

* run length; the model bench lengthens it for a slow filter
.param tstop=190u
.csparam t_stop={tstop}

* supply and PWD driver
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+tfall} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f

tran 50n $&t_stop 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
wrdata macro_pwd.txt isrc0 isrc1 isnk0 isnk1 pbias_f
print t_event t_fall > macro_pwd.event
.endc
.end
