* vbg_loop: loop gain of the bandgap amplifier, broken at vlg by voltage and current injection
.include cells/sitter_bias_vbg.spice

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

* Current injection into the branch gates, from outside the cell by the flattened node name. A
* misspelled name leaves the source on a node of its own and T comes out near -1/Tv, which the
* measurement refuses as positive feedback.
iinj 0 xdut.xpath.xbg.vgm dc 0 ac 0

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg xdut.xpath.xbg.vg xdut.xpath.xbg.vgm v.xdut.xpath.xbg.vlg#branch

* Take the operating point from a 500 us transient from zero, not from Newton iteration, which
* can land on a dead state of either core
option keepopinfo
optran 0 0 0 100n 500u 0

* voltage injection: 1 V in series from VG to VGM
alter @v.xdut.xpath.xbg.vlg[acmag]=1
ac dec 20 0.01 100meg
let tv = -v(xdut.xpath.xbg.vg)/v(xdut.xpath.xbg.vgm)

* current injection: 1 A into VGM, of which i(vlg) returns towards VG
alter @v.xdut.xpath.xbg.vlg[acmag]=0
alter @iinj[acmag]=1
ac dec 20 0.01 100meg
let ti = i(v.xdut.xpath.xbg.vlg)/(i(v.xdut.xpath.xbg.vlg) + 1)

setplot op1
let vbg_op = v(vbg)
print vbg_op > loop.op

setplot ac1
let ti = ac2.ti
let t = (tv*ti - 1)/(tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.txt t_re t_im
.endc
.end
