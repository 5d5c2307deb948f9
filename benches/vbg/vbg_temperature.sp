* vbg_temperature: VBG from -40 to 125 C in 15 C steps, each point read after a PWD release
.include cells/sitter_bias_vbg.spice

.param trel=10u

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 vbg sitter_bias_vbg
cl vbg 0 10p

.include benches/outputs_held.spice

* Each point is a transient from a settled power-down, never an operating point of the running
* circuit, which can land on the bandgap's zero state. Every point writes its own waveform, and
* its plot is destroyed before the next point, so that a failed transient leaves no file rather
* than the previous point's waveform under a new name.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbg
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  tran 100n 260u 0 500n
  wrdata temperature_{$t}.txt vbg
  destroy all
end
.endc
.end
