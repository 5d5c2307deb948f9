* vbg_supply_rejection: VBG against a small signal on VDD, from 10 Hz to 1 MHz
.include cells/sitter_bias_vbg.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg vdd

* Take the operating point from a 500 us transient from zero, not from Newton iteration, which
* can land on a dead state of either core
option keepopinfo
optran 0 0 0 100n 500u 0
ac dec 40 10 1meg

setplot op1
let vbg_op = v(vbg)
print vbg_op > rejection.op

* VBG and the VDD pin as complex pairs, divided in measure.py
setplot ac1
let vbg_re = real(v(vbg))
let vbg_im = imag(v(vbg))
let vdd_re = real(v(vdd))
let vdd_im = imag(v(vdd))
wrdata rejection.txt vbg_re vbg_im vdd_re vdd_im
.endc
.end
