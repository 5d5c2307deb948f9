* noise: output current noise of each output at its hold source
.include cells/sitter_bias.spice

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
vpwd pwdsrc 0 0
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

* 1 V per A copies of the hold currents, so .noise reads A/rtHz
hms0 nms0 0 vms0 1
hms1 nms1 0 vms1 1
hmk0 nmk0 0 vmk0 1
hmk1 nmk1 0 vmk1 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
print isrc0 isrc1 isnk0 isnk1 > noise.op

* each run leaves a spectrum plot and a total plot, so the spectra are noise1, 3, 5 and 7

noise v(nms0) vsup dec 10 10k 1meg
setplot noise1
wrdata noise_isrc0.txt onoise_spectrum
noise v(nms1) vsup dec 10 10k 1meg
setplot noise3
wrdata noise_isrc1.txt onoise_spectrum
noise v(nmk0) vsup dec 10 10k 1meg
setplot noise5
wrdata noise_isnk0.txt onoise_spectrum
noise v(nmk1) vsup dec 10 10k 1meg
setplot noise7
wrdata noise_isnk1.txt onoise_spectrum
.endc
.end
