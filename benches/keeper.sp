* keeper: the macro from a dead loop at a steady supply, PWD low, no net driven by the bench
.include cells/sitter_bias.spice

.csparam t_event=0

* Two copies of the macro, each with its own supply. In the first the keeper stack is charged
* and the keeper fires the kick. In the second every node of the stack starts at VSS, and the
* bypass xkf fires it while the stack charges.
vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k
xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias
.include benches/outputs_held.spice

vsup_bypass sup_bypass 0 {vdd}
rsup_bypass sup_bypass vdd_bypass 10
vpwd_bypass pwdsrc_bypass 0 0
rpwd_bypass pwdsrc_bypass pwd_bypass 1k
xbypass vdd_bypass 0 pwd_bypass esrc0 esrc1 esnk0 esnk1 sitter_bias
ehalf_bypass half_bypass 0 sup_bypass 0 0.5
vme0 half_bypass esrc0 0
vme1 half_bypass esrc1 0
vmf0 half_bypass esnk0 0
vmf1 half_bypass esnk1 0

* dead loop: the operating point holds these nets, then the transient lets them go
.ic v(xdut.pcore)={vdd} v(xdut.vcasp)={vdd} v(xdut.nbias)=0 v(xdut.vcasn)=0 v(xdut.xstart.ctrl)=0
.ic v(xdut.xpath.pbias)={vdd} v(xdut.xpath.pbias_f)={vdd}
.ic v(xbypass.pcore)={vdd} v(xbypass.vcasp)={vdd} v(xbypass.nbias)=0 v(xbypass.vcasn)=0 v(xbypass.xstart.ctrl)=0
.ic v(xbypass.xpath.pbias)={vdd} v(xbypass.xpath.pbias_f)={vdd}

* Every node of the second keeper stack starts at VSS. The row nodes carry the extracted
* netlist's flat names (xkr1/n1 is xkr1_n1), which the sign-off does not map from the
* schematic's at this depth, so this deck runs on the extracted bias_startup only.
.ic v(xbypass.xstart.k1)=0 v(xbypass.xstart.k2)=0 v(xbypass.xstart.k3)=0 v(xbypass.xstart.k4)=0 v(xbypass.xstart.k5)=0 v(xbypass.xstart.k6)=0 v(xbypass.xstart.k7)=0
.ic v(xbypass.xstart.k8)=0 v(xbypass.xstart.k9)=0 v(xbypass.xstart.k10)=0 v(xbypass.xstart.k11)=0 v(xbypass.xstart.k12)=0 v(xbypass.xstart.k13)=0 v(xbypass.xstart.k14)=0
.ic v(xbypass.xstart.xkr1_n1)=0 v(xbypass.xstart.xkr1_n2)=0 v(xbypass.xstart.xkr1_n3)=0 v(xbypass.xstart.xkr1_n4)=0 v(xbypass.xstart.xkr1_n5)=0 v(xbypass.xstart.xkr1_n6)=0 v(xbypass.xstart.xkr1_n7)=0 v(xbypass.xstart.xkr1_n8)=0 v(xbypass.xstart.xkr1_n9)=0
.ic v(xbypass.xstart.xkr2_n1)=0 v(xbypass.xstart.xkr2_n2)=0 v(xbypass.xstart.xkr2_n3)=0 v(xbypass.xstart.xkr2_n4)=0 v(xbypass.xstart.xkr2_n5)=0 v(xbypass.xstart.xkr2_n6)=0 v(xbypass.xstart.xkr2_n7)=0 v(xbypass.xstart.xkr2_n8)=0 v(xbypass.xstart.xkr2_n9)=0
.ic v(xbypass.xstart.xkr3_n1)=0 v(xbypass.xstart.xkr3_n2)=0 v(xbypass.xstart.xkr3_n3)=0 v(xbypass.xstart.xkr3_n4)=0 v(xbypass.xstart.xkr3_n5)=0 v(xbypass.xstart.xkr3_n6)=0 v(xbypass.xstart.xkr3_n7)=0 v(xbypass.xstart.xkr3_n8)=0 v(xbypass.xstart.xkr3_n9)=0
.ic v(xbypass.xstart.xkr4_n1)=0 v(xbypass.xstart.xkr4_n2)=0 v(xbypass.xstart.xkr4_n3)=0 v(xbypass.xstart.xkr4_n4)=0 v(xbypass.xstart.xkr4_n5)=0 v(xbypass.xstart.xkr4_n6)=0 v(xbypass.xstart.xkr4_n7)=0 v(xbypass.xstart.xkr4_n8)=0 v(xbypass.xstart.xkr4_n9)=0
.ic v(xbypass.xstart.xkr5_n1)=0 v(xbypass.xstart.xkr5_n2)=0 v(xbypass.xstart.xkr5_n3)=0 v(xbypass.xstart.xkr5_n4)=0 v(xbypass.xstart.xkr5_n5)=0 v(xbypass.xstart.xkr5_n6)=0 v(xbypass.xstart.xkr5_n7)=0 v(xbypass.xstart.xkr5_n8)=0 v(xbypass.xstart.xkr5_n9)=0
.ic v(xbypass.xstart.xkr6_n1)=0 v(xbypass.xstart.xkr6_n2)=0 v(xbypass.xstart.xkr6_n3)=0 v(xbypass.xstart.xkr6_n4)=0 v(xbypass.xstart.xkr6_n5)=0 v(xbypass.xstart.xkr6_n6)=0 v(xbypass.xstart.xkr6_n7)=0 v(xbypass.xstart.xkr6_n8)=0 v(xbypass.xstart.xkr6_n9)=0
.ic v(xbypass.xstart.xkr7_n1)=0 v(xbypass.xstart.xkr7_n2)=0 v(xbypass.xstart.xkr7_n3)=0 v(xbypass.xstart.xkr7_n4)=0 v(xbypass.xstart.xkr7_n5)=0 v(xbypass.xstart.xkr7_n6)=0 v(xbypass.xstart.xkr7_n7)=0 v(xbypass.xstart.xkr7_n8)=0 v(xbypass.xstart.xkr7_n9)=0
.ic v(xbypass.xstart.xkr8_n1)=0 v(xbypass.xstart.xkr8_n2)=0 v(xbypass.xstart.xkr8_n3)=0 v(xbypass.xstart.xkr8_n4)=0 v(xbypass.xstart.xkr8_n5)=0 v(xbypass.xstart.xkr8_n6)=0 v(xbypass.xstart.xkr8_n7)=0 v(xbypass.xstart.xkr8_n8)=0 v(xbypass.xstart.xkr8_n9)=0
.ic v(xbypass.xstart.xkr9_n1)=0 v(xbypass.xstart.xkr9_n2)=0 v(xbypass.xstart.xkr9_n3)=0 v(xbypass.xstart.xkr9_n4)=0 v(xbypass.xstart.xkr9_n5)=0 v(xbypass.xstart.xkr9_n6)=0 v(xbypass.xstart.xkr9_n7)=0 v(xbypass.xstart.xkr9_n8)=0 v(xbypass.xstart.xkr9_n9)=0
.ic v(xbypass.xstart.xkr10_n1)=0 v(xbypass.xstart.xkr10_n2)=0 v(xbypass.xstart.xkr10_n3)=0 v(xbypass.xstart.xkr10_n4)=0 v(xbypass.xstart.xkr10_n5)=0 v(xbypass.xstart.xkr10_n6)=0 v(xbypass.xstart.xkr10_n7)=0 v(xbypass.xstart.xkr10_n8)=0 v(xbypass.xstart.xkr10_n9)=0
.ic v(xbypass.xstart.xkr11_n1)=0 v(xbypass.xstart.xkr11_n2)=0 v(xbypass.xstart.xkr11_n3)=0 v(xbypass.xstart.xkr11_n4)=0 v(xbypass.xstart.xkr11_n5)=0 v(xbypass.xstart.xkr11_n6)=0 v(xbypass.xstart.xkr11_n7)=0 v(xbypass.xstart.xkr11_n8)=0 v(xbypass.xstart.xkr11_n9)=0
.ic v(xbypass.xstart.xkr12_n1)=0 v(xbypass.xstart.xkr12_n2)=0 v(xbypass.xstart.xkr12_n3)=0 v(xbypass.xstart.xkr12_n4)=0 v(xbypass.xstart.xkr12_n5)=0 v(xbypass.xstart.xkr12_n6)=0 v(xbypass.xstart.xkr12_n7)=0 v(xbypass.xstart.xkr12_n8)=0 v(xbypass.xstart.xkr12_n9)=0
.ic v(xbypass.xstart.xkr13_n1)=0 v(xbypass.xstart.xkr13_n2)=0 v(xbypass.xstart.xkr13_n3)=0 v(xbypass.xstart.xkr13_n4)=0 v(xbypass.xstart.xkr13_n5)=0 v(xbypass.xstart.xkr13_n6)=0 v(xbypass.xstart.xkr13_n7)=0 v(xbypass.xstart.xkr13_n8)=0 v(xbypass.xstart.xkr13_n9)=0
.ic v(xbypass.xstart.xkr14_n1)=0 v(xbypass.xstart.xkr14_n2)=0 v(xbypass.xstart.xkr14_n3)=0 v(xbypass.xstart.xkr14_n4)=0 v(xbypass.xstart.xkr14_n5)=0 v(xbypass.xstart.xkr14_n6)=0 v(xbypass.xstart.xkr14_n7)=0 v(xbypass.xstart.xkr14_n8)=0 v(xbypass.xstart.xkr14_n9)=0
.ic v(xbypass.xstart.xkr15_n1)=0 v(xbypass.xstart.xkr15_n2)=0 v(xbypass.xstart.xkr15_n3)=0 v(xbypass.xstart.xkr15_n4)=0 v(xbypass.xstart.xkr15_n5)=0 v(xbypass.xstart.xkr15_n6)=0 v(xbypass.xstart.xkr15_n7)=0 v(xbypass.xstart.xkr15_n8)=0 v(xbypass.xstart.xkr15_n9)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch xdut.xpath.pbias_f xdut.nbias xdut.xstart.ctrl
save vme0#branch vme1#branch vmf0#branch vmf1#branch xbypass.xpath.pbias_f xbypass.nbias xbypass.xstart.ctrl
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

let isrc0 = -i(vme0)
let isrc1 = -i(vme1)
let isnk0 = i(vmf0)
let isnk1 = i(vmf1)
let pbias_f = v(xbypass.xpath.pbias_f)
let nbias = v(xbypass.nbias)
let ctrl = v(xbypass.xstart.ctrl)
wrdata bypass.txt isrc0 isrc1 isnk0 isnk1 pbias_f nbias ctrl
print t_event > bypass.event
.endc
.end
