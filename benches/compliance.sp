* compliance: each output's current against its pin voltage, one pin ramped at a time
.include cells/sitter_bias.spice

.param trel=2u tramp=100u rate=10k
.param sel0=1 sel1=0 sel2=0 sel3=0
.csparam t_ramp={tramp}
.csparam t_stop={tramp+vdd/rate}

* supply and PWD driver
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

* pin ramp from 0 V to VDD at 1 V per 100 us, once the loop has settled
vramp ramp 0 pwl(0 0 {tramp} 0 {tramp+vdd/rate} {vdd})
ehalf half 0 sup 0 0.5

* the selected pin follows the ramp, the others stay at VDD/2, each through its own ammeter
bp0 p0 0 v = v(half) + {sel0}*(v(ramp) - v(half))
bp1 p1 0 v = v(half) + {sel1}*(v(ramp) - v(half))
bp2 p2 0 v = v(half) + {sel2}*(v(ramp) - v(half))
bp3 p3 0 v = v(half) + {sel3}*(v(ramp) - v(half))
vms0 p0 isrc0 0
vms1 p1 isrc1 0
vmk0 p2 isnk0 0
vmk1 p3 isnk1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch p0 p1 p2 p3
print t_ramp > compliance.event

tran 100n $&t_stop 0 200n
let isrc0 = -i(vms0)
let pin = v(p0)
wrdata compliance_isrc0.txt pin isrc0

alterparam sel0=0
alterparam sel1=1
reset
tran 100n $&t_stop 0 200n
let isrc1 = -i(vms1)
let pin = v(p1)
wrdata compliance_isrc1.txt pin isrc1

alterparam sel1=0
alterparam sel2=1
reset
tran 100n $&t_stop 0 200n
let isnk0 = i(vmk0)
let pin = v(p2)
wrdata compliance_isnk0.txt pin isnk0

alterparam sel2=0
alterparam sel3=1
reset
tran 100n $&t_stop 0 200n
let isnk1 = i(vmk1)
let pin = v(p3)
wrdata compliance_isnk1.txt pin isnk1
.endc
.end
