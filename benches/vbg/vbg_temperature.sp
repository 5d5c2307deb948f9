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
* circuit, which can land on the bandgap's zero state. VBG is the mean of the last 10 us, and
* its slope the change between the two halves of that window over 5 us.
.control
set num_threads=1
save vbg
echo "temp vbg slope" > temperature.txt
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  tran 100n 260u 0 500n
  meas tran vbg_mean avg v(vbg) from=250u to=260u
  meas tran vbg_early avg v(vbg) from=250u to=255u
  meas tran vbg_late avg v(vbg) from=255u to=260u
  let slope = (vbg_late - vbg_early)/5u
  echo "$t $&vbg_mean $&slope" >> temperature.txt
end
.endc
.end
