* vbg_noise: noise of VBG behind its 10 pF load, its density and its contributors over the band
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
noise v(vbg) vsup dec 20 10 1meg

setplot op1
let vbg_op = v(vbg)
print vbg_op > noise.op

setplot noise1
wrdata noise.txt onoise_spectrum

* Each device's noise from 10 Hz to 100 kHz. The summary count makes ngspice integrate every
* device and generator, and the integrated plot is the current one once the analysis ends.
noise v(vbg) vsup dec 20 10 100k 1
print all > noise.devices
.endc
.end
