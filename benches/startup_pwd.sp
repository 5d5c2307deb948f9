* startup_pwd: PWD released after a settled power-down, 10 ns and 1 us falls
.include cells/sitter_bias.spice

.param trel=20u tfall=10n
.csparam t_event={trel}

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
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f xdut.nbias

* 10 ns fall
tran 50n 190u 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
let nbias = v(xdut.nbias)
wrdata pwd_fast.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias
print t_event > pwd_fast.event

* 1 us fall
alterparam tfall=1u
reset
tran 50n 190u 0 200n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
let nbias = v(xdut.nbias)
wrdata pwd_slow.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias
print t_event > pwd_slow.event
.endc
.end
