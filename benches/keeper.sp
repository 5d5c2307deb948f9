* keeper: the macro from a dead loop at a steady supply, PWD low, no net driven by the bench
.include cells/sitter_bias.spice

.csparam t_event=0

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

* dead loop: the operating point holds these nets, then the transient lets them go
.ic v(xdut.pcore)={vdd} v(xdut.vcasp)={vdd} v(xdut.nbias)=0 v(xdut.vcasn)=0 v(xdut.xstart.ctrl)=0
.ic v(xdut.xpath.pbias)={vdd} v(xdut.xpath.pbias_f)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f xdut.nbias xdut.xstart.ctrl
tran 100n 300u 0 500n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let pbias_f = v(xdut.xpath.pbias_f)
let nbias = v(xdut.nbias)
let ctrl = v(xdut.xstart.ctrl)
wrdata keeper.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias ctrl
print t_event > keeper.event
.endc
.end
