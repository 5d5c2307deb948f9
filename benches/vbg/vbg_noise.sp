* vbg_noise: noise density of VBG behind its 10 pF load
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

* Take the operating point from a 500 us transient from zero, not from Newton iteration, which
* can land on a dead state of either core
option keepopinfo
optran 0 0 0 100n 500u 0
noise v(vbg) vsup dec 20 100 1meg

setplot op1
let vbg_op = v(vbg)
print vbg_op > noise.op

setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
