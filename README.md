# sitter_bias and sitter_bias_vbg

This project holds two bias macros for a sensor-interface chip on SKY130. sitter_bias is a 1 uA
bias generator with two current sources and two current sinks, signed off and released as it
stands. sitter_bias_vbg is the same macro with a fifth block, a bandgap that delivers a voltage
VBG near 1.237 V, started through the running reference by the same start-up block. In the second
product the four shared blocks are the drawn and extracted ones, and the bandgap, repaired for
supply rejection, restart and noise, is simulated from its schematic until it is drawn.

sitter_bias is built from 1.8 V devices. A cascoded delta-Vgs/R beta multiplier makes the
reference. Its start-up circuit kicks the loop on a PWD release or a VDD ramp, and then turns
itself off from NBIAS through a threshold device, so that it leaves only a few nanoamps and no
noise once the reference runs. A coupling capacitor from the PWD chain fires the kick on a PWD
release and on supply ramps up to 10 ms. A long-channel keeper of 150 high-threshold PMOS
(`pfet_01v8_hvt`) with its gates on VSS fires it where no edge does, such as a loop that stops at
a steady supply or a slower ramp, and a small bypass from its first row does so while its own
stack is still charging. An RC filter on PBIAS (500 kOhm, 10 pF, corner near 32 kHz) sets the
output noise, and two cascoded sources and two cascoded sinks deliver 1 uA each.

```
        VDD ───────────┬────────────────┬──────────────────────┬─────────────────┐
                       │                │                      │                 │
 PWD ──► bias_core ────┼── PBIAS ──► bias_filter ── PBIAS_F ──►│ bias_outputs ───┼──► ISRC0, ISRC1
         beta mult.    │            500 kOhm, 10 pF to VDD     │ 2 sources,      ├──► ISNK0, ISNK1
         PWD chain     │                                       │ sink reference, │
         replica       │  PCORE VCASP NBIAS VCASN PWDD PWDBD   │ 2 sinks         │
           ▲  │        │                                       │                 │
           │  ▼        │                                       │                 │
         bias_startup: kick on PCORE and VCASP, threshold device on NBIAS,       │
                       coupling capacitor from PWDBD, keeper and its bypass      │
                                                                                 │
         bias_bandgap (sitter_bias_vbg only): PNPs 1:48, VG on a diode to VDD, ──┼──► VBG
                       amplifier biased from PCORE, kick shut off by Q1's VEB    │
        VSS ─────────────────────────────────────────────────────────────────────┘
```

## Results of sitter_bias

Every figure below is on the drawn blocks, extracted with their capacitance, with the wires
between the blocks taken from the extraction of the whole macro. The figures come from the
sign-off's own tables of the release runs (`signoff run --release`) of `signoff/sitter_bias.toml`,
`signoff/sitter_bias_blocks.toml` and `signoff/sitter_bias_macro.toml` on commit 3796857. Each
worst value is over the five corners (tt; ss, 1.62 V at -40 C and 125 C; ff, 1.98 V at -40 C and
125 C) unless the row names fewer. The last six rows are the project's own.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Output current, each output, typical | at least 0.95, at most 1.05 | 0.98598 | uA | tt | met, extracted |
| Output current, each output, every corner | at least 0.5, at most 2 | 0.71395 | uA | ss_cold | met, extracted |
| Start-up time after the PWD release, every output within 1% | at most 100 | 56.718 | us | ss_cold | met, extracted |
| Start-up time after VDD crosses 1.62 V, 10 us ramp | at most 100 | 53.067 | us | ss_cold | met, extracted |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp | at most 100 | 0 | us | tt | met, extracted |
| Start-up time after the PWD release, 30 mismatch samples | at most 100 | 46.025 | us | tt sample 2 | met, extracted |
| Start-up time after VDD crosses 1.62 V, 10 us ramp, 30 mismatch samples | at most 100 | 42.381 | us | tt sample 2 | met, extracted |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp, 30 mismatch samples | at most 100 | 0 | us | tt sample 1 | met, extracted |
| Largest output current within 100 us of the 1.62 V crossing, start-up removed, in % of 1 uA | at most 1 | 143.92 | % | ff_hot | missed, extracted; out of reach at 125 C |
| Start-up circuit current once settled, after the PWD release and after a power-up | at most 10 | 6.2011 | nA | ff_cold | met, extracted |
| Output current noise at 100 kHz, each output | at most 2 | 1.2498 | pA/rtHz | ff_hot | met, extracted |
| Output change from 1.62 to 1.98 V, each output | at most 3 | 1.6342 | %/V | ss_cold | met, extracted |
| Sigma of the difference between the two sources, in % of their mean | at most 3 | 1.3797 | % | ss_cold, sigma of 30 samples | met, extracted |
| Sigma of the difference between the two sinks, in % of their mean | at most 3 | 1.6794 | % | ss_cold, sigma of 30 samples | met, extracted |
| Supply current with PWD low | at most 12 | 9.0927 | uA | tt | met, extracted |
| Model start-up time against the transistors' after the PWD release | at most 20 | 0.40749 | % | ff_hot | met, model against extracted |
| Supply current with PWD high | at most 20 | 12.93 | nA | ff_hot | met, extracted (stretch) |
| Output current, each output, every process corner at 27 C | at least 0.85, at most 1.15 | 1.1344 | uA | ff_hot temp=27 | met, extracted (stretch) |
| Output current with bias_core extracted (blocks configuration) | at least 0.5, at most 2 | 0.71395 | uA | ss_cold | met, extracted |
| Start-up current with bias_startup extracted (blocks configuration) | at most 10 | 6.2011 | nA | ff_cold | met, extracted |
| Start-up time with bias_filter extracted (blocks configuration) | at most 100 | 56.718 | us | ss_cold | met, extracted |
| Noise with bias_outputs extracted (blocks configuration) | at most 2 | 1.2498 | pA/rtHz | ff_hot | met, extracted |
| Output current, whole macro extracted flat | at least 0.5, at most 2 | 0.71395 | uA | ss_cold | met, extracted |
| Start-up time after the PWD release, whole macro extracted flat | at most 100 | 56.74 | us | ss_cold | met, extracted |
| Area of the whole macro | at most 15000 | 11791 | um2 | bounding box | met (stretch) |
| Start-up time from a dead loop at a steady supply, fired by the keeper with its stack charged, or by the bypass xkf with the stack at VSS | at most 100 | 85.843 | us | ss_cold | met, extracted |
| Largest output current against its own direction after the PWD release | at most 1.5 | 0.29183 | uA | ff_hot | met, extracted |
| Model start-up time against the transistors' after VDD crosses 1.62 V on the 10 us ramp | at most 20 | 4.2828 | % | ff_hot | met, model against extracted |
| Source-drain voltage of the loop's PMOS cascode xmpc1 | at least 100 | 123.33 | mV | ff_hot | met, extracted |
| Source-drain voltage of the loop's PMOS mirror device xmp1 | at least 150 | 215.84 | mV | ss_cold | met, extracted |

The start-up current is read in two cases, each 1.99 to 2 ms after its event: a PWD release at a
steady supply, and a power-up of VDD from 0 V in 10 us, timed from the 1.62 V crossing. After the
power-up the keeper stack draws its channel charge from VDD for about a millisecond, which adds to
the start-up current until then, so the row is read once the block has settled. The row holds the
larger of the two cases. The keeper row has two cases too. With its stack charged the keeper fires
the kick, and with every node of the stack at VSS the bypass `xkf` fires it while the stack charges.
The stack is never at VSS at a steady supply in use, so the second case shows the bypass at work,
and the stack that a fast ramp leaves uncharged is the power-up case of the start-up current (note
Start-up current after a power-up).

Every block and the macro are clean in DRC (the kit's KLayout deck and Magic's full rules) and match
their netlists in LVS, and the macro's LEF abstract passes the sign-off's `lef` check. A unit test
reads every schematic, the extracted blocks and the macro extracted flat, and fails on any MOS
device outside the kit's 1.8 V family. The planted faults are caught: the threshold device's gate
tied to VSS fails the start-up current, a filter resistor ten times too large fails the start-up
time after the PWD release (and moves the model's start-up time with it), and a missing pin in the
macro's wiring fails LVS.

The row without the start-up is the one open item in `signoff/pending`. It is missed only at
125 C, where leakage of the loop's K side seeds the loop and it starts by itself (143.9% at ff_hot
and 108.4% at ss_hot, against at most 1%). No device is added only to hold the dead state. The note
Self-start without the start-up at 125 C gives the analysis, and each of its six attempts has a
record of its own (`doc/attempts/stuck_without_startup/`, one file an attempt, with the change as a
diff against the cells, the command and the figure at each corner). The best attempt reached
120.1% at ff_hot. The locked row names those records as its `out_of_reach`, so the sign-off lets it
stand at a release as measured, unmet and pending. The shortest bench of each block was also run
once at the corner crossings that the five corners leave out, and with a 10 ms ramp, on commit
3796857; every row held there (Corner crossings, in `doc/`).

### Release

The release bars were run once on each configuration, on commit 3796857:

| Configuration | Verdict | What it judged |
|---|---|---|
| `sitter_bias` | SIGNOFF OPEN | every row of the specification and the project's own rows on the extracted blocks, 20 of 21 met; the row without the start-up stands as out of reach |
| `sitter_bias_blocks` | SIGNOFF PASS | DRC, LVS and extraction of the four blocks, and one row on each |
| `sitter_bias_macro` | SIGNOFF PASS | DRC, LVS, extraction and LEF of the whole macro, its rows, its area and its planted fault |

SIGNOFF OPEN is not SIGNOFF PASS. The macro meets every binding row of the specification but one,
and that one is measured and missed at 125 C. The release stands with that row open and printed as
unmet. A designer who needs the dead state to hold without the start-up at 125 C cannot rely on
this macro for it. With the start-up in place, which is how the macro is delivered, every start-up
row is met at every corner.

## sitter_bias_vbg

### The bandgap

bias_bandgap is a voltage-mode bandgap. Three matched PMOS sources (10/8 um, about 0.62 uA each
at 27 C) feed Q1, one unit of the kit's vertical PNP `sky130_fd_pr__pnp_05v5_W3p40L3p40`; R1 above
48 units in parallel; and R2 above a third unit, whose top is VBG. An amplifier holds Q1's
emitter and the top of R1 equal, so R1 carries UT ln 48 and VBG = VEB + (R2 / R1) UT ln 48. R1 and
R2 are 8 and 46 unit segments of `res_high_po` (0.35/20 um), whose ratio sets both the level and
the temperature coefficient.

The sources' gate VG is a diode-connected PMOS (`xml`, 0.75 of a source) fed by an NMOS (`xcs`),
so VG is referenced to VDD at every frequency and a supply step reaches the sources' gates and
sources alike. The amplifier in front of it is an LVT PMOS pair (two 30/5 um units a side) on a
0.36 uA tail, in its own n-well tied to the tail node, with a mirror load of three long LVT NMOS a
side. Its output o1 drives `xcs`, and a MIM capacitor of about 7.2 pF from o1 to VSS sets the
dominant pole. A standing sink of about 30 nA from VG, taken from the load mirror, gives the
branches some tens of nA as soon as the amplifier is biased, so Q1's emitter sits UT ln 48 above
the top of R1 and the amplifier always turns the branches on; once the bandgap runs it is only a
share of the diode's current. Every current of the amplifier and the kick is mirrored from PCORE,
so the bandgap runs only once the reference does. Power-down pulls o1 and VBG to VSS, and VG then
rests where the diode carries no current, which leaves the sources off.

We chose voltage mode over current mode for the supply current. A current-mode core at zero
coefficient carries about 1.16 times its PTAT current in each branch, which would exceed the
supply row, or needs two CTAT resistors of about 4.6 MOhm. Voltage mode leaves only VDD - VBG,
about 0.38 V, across the output source at 1.62 V, so the sources have no cascodes and are sized
for a low overdrive. The input pair is LVT because its input level is VEB, up to 0.79 V at ss and
-40 C. The PNP ratio of 48 keeps R2/R1 at 5.75, which divides the amplifier's offset and noise on
VBG by about 1.9 against a ratio of 8. The time constant of R2 with the 10 pF load is also that
of VBG's start, so the branch currents are as high as the supply row allows: the macro draws
11.73 uA at tt against 12.

The bandgap shares the start-up without changing it. bias_startup still releases the loop's kick
from NBIAS alone, so nothing in the bandgap can hold or fire it. The bandgap's own kick is an NMOS
that pulls VG down, its gate pulled up by twelve long PMOS in series on PCORE (1 to 3 nA) and
pulled down by a threshold device whose gate is Q1's emitter. Once Q1 conducts, that device takes
the stack's current and the kick lets go; the stack's current is the kick's only steady current,
and it returns through its own port VSSK so that the start-up current row can add it to
bias_startup's. The bandgap also starts with the kick left open, at every corner (`vbg_stuck`),
because of the standing sink, so the kick is the guard against a zero state that these runs do
not reach.

The notes Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band give
the failures of the first cut and of the trials on the way to this circuit.

### Results of sitter_bias_vbg

The figures below come from the sign-off's table of `signoff run signoff/sitter_bias_vbg.toml` on
commit 3796857, which ended SIGNOFF OPEN. They are on the four drawn blocks extracted with their
wire loads, and on bias_bandgap's schematic, which has no layout yet, so no wire of the bandgap is
counted. The configuration includes the locked limits of sitter_bias, so every row of the
specification is judged on the second product, followed by the project's rows for VBG. The stated
nominal of VBG is 1.237 V, at tt, 1.8 V and 27 C, into 10 pF with no DC load.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Output current, each output, typical | at least 0.95, at most 1.05 | 0.98598 | uA | tt | met |
| Output current, each output, every corner | at least 0.5, at most 2 | 0.71395 | uA | ss_cold | met |
| Start-up time after the PWD release, every output within 1% | at most 100 | 56.504 | us | ss_cold | met |
| Start-up time after VDD crosses 1.62 V, 10 us ramp | at most 100 | 52.921 | us | ss_cold | met |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp | at most 100 | 0 | us | tt | met |
| Start-up time after the PWD release, 30 mismatch samples | at most 100 | 45.845 | us | tt sample 2 | met |
| Start-up time after VDD crosses 1.62 V, 10 us ramp, 30 mismatch samples | at most 100 | 42.332 | us | tt sample 2 | met |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp, 30 mismatch samples | at most 100 | 0 | us | tt sample 1 | met |
| Largest output current within 100 us of the 1.62 V crossing, start-up removed, in % of 1 uA | at most 1 | 143.92 | % | ff_hot | missed; out of reach, as for sitter_bias |
| Start-up circuit current once settled | at most 10 | 6.2008 | nA | ff_cold | met |
| Output current noise at 100 kHz, each output | at most 2 | 1.2465 | pA/rtHz | ff_hot | met |
| Output change from 1.62 to 1.98 V, each output | at most 3 | 1.6342 | %/V | ss_cold | met |
| Sigma of the difference between the two sources, in % of their mean | at most 3 | 1.3797 | % | ss_cold, sigma of 30 samples | met |
| Sigma of the difference between the two sinks, in % of their mean | at most 3 | 1.6794 | % | ss_cold, sigma of 30 samples | met |
| Supply current with PWD low | at most 12 | 11.729 | uA | tt | met |
| Model start-up time against the transistors' after the PWD release | at most 20 | 0.80866 | % | ff_cold | met |
| Supply current with PWD high | at most 20 | 15.795 | nA | ff_hot | met (stretch) |
| Output current, each output, every process corner at 27 C | at least 0.85, at most 1.15 | 1.1344 | uA | ff_hot temp=27 | met (stretch) |
| VBG at typical, 1.8 V and 27 C, 10 pF and no DC load, within 1% of 1.237 V | at least 1.2246, at most 1.2494 | 1.2369 | V | tt | met |
| VBG at 27 C at every process corner, no trim, within 3% of 1.237 V | at least 1.1999, at most 1.2741 | 1.2356 | V | ff_hot temp=27 | met |
| VBG within 1% of its final value after the PWD release, after VDD crosses 1.62 V on the 10 us and 1 ms ramps, and after PWD pulses of 100 ns to 10 us | at most 100 | 87.682 | us | ss_cold | met |
| VBG within 1% after the PWD release, both ramps and the PWD pulses, 30 mismatch samples | at most 100 | 71.943 | us | tt sample 2 | met |
| VBG's peak above its final value after the PWD release, both ramps and PWD pulses of 100 ns to 10 us | at most 5 | 0.018753 | % | ss_cold | met |
| Sigma of VBG over 30 mismatch samples, at most 1% of 1.237 V | at most 12.37 | 10.423 | mV | tt, sigma of 30 samples | met |
| Temperature coefficient of VBG, box method from -40 to 125 C, typical process | at most 30 | 25.62 | ppm/C | tt | met |
| Temperature coefficient of VBG, box method from -40 to 125 C, slow and fast process | at most 60 | 28.46 | ppm/C | ss_cold | met |
| VBG change from 1.62 to 1.98 V | at most 0.5 | 0.36439 | %/V | ff_hot | met |
| VBG noise density at 100 kHz behind its 10 pF load | at most 1 | 0.20806 | uV/rtHz | ff_hot | met |
| VBG noise integrated from 10 Hz to 100 kHz behind its 10 pF load | at most 200 | 196.69 | uVrms | ss_hot | met |
| Largest VBG change per volt of VDD from 10 Hz to 1 MHz, small signal on VDD through 10 Ohm | at most 0.03 | 0.017297 | V/V | ss_cold | met |
| Largest VBG excursion from its settled value when VDD steps from 1.98 to 1.62 V and back in 10 us | at most 12.4 | 2.8621 | mV | ss_cold | met |
| Margin of the bandgap's kick: Q1's VEB at which the kick fires, less Q1's VEB with the branch sources held off | at least 50 | 86.132 | mV | ff_cold | met |
| Phase margin of the bandgap amplifier's loop, from its loop gain by double injection at vlg | at least 45 | 79.015 | deg | ff_hot | met |
| Gain margin of the bandgap amplifier's loop, from the same loop gain | at least 10 | 12.479 | dB | ff_hot | met |
| Current of every start-up device once settled, bias_startup's and the bandgap kick's, after the PWD release and after a power-up | at most 10 | 8.7262 | nA | ff_hot | met |

The row without the start-up is missed at ff_hot only, as for sitter_bias; at ss_hot it stays at
0.09% here, against 108.4% in sitter_bias, held by the bandgap's gates on PCORE. It has its own
line in `signoff/pending` and the same records of attempts. The thinnest margin is the band
noise at ss_hot, 196.7 uVrms against 200, because thermal noise rises with temperature; the
mismatch spread of VBG is next, 10.4 mV against 12.37. The noise density at 1 kHz is 1.4 to
1.6 uV/rtHz over the corners. At tt the largest contributors to the band noise are the source
xm2, Q1's own flicker noise and the output source xm3 (note Bandgap noise over a band). The
operating points of the noise, loop and supply-rejection benches come from a transient start,
and each bench checks that VBG sits at its running level before it prints a figure.

### Margins

| Corner | Phase margin | Gain margin | VBG start, worst case | Kick margin | Start with the kick left open |
|---|---|---|---|---|---|
| tt | 80.1 deg | 14.4 dB | 69.9 us | 251 mV | VBG 1.2369 V, Q1 0.61 uA |
| ss_cold | 82.4 deg | 16.5 dB | 87.7 us | 213 mV | VBG 1.2347 V, Q1 0.44 uA |
| ff_hot | 79.0 deg | 12.5 dB | 48.0 us | 211 mV | VBG 1.2328 V, Q1 0.87 uA |
| ss_hot | 79.2 deg | 13.7 dB | 65.0 us | 219 mV | VBG 1.2322 V, Q1 0.69 uA |
| ff_cold | 80.9 deg | 15.3 dB | 66.3 us | 86 mV | VBG 1.2320 V, Q1 0.55 uA |

The margins, the start and the kick margin come from the run on commit 3796857. The VBG start is
the worst of the release, both ramps and the four PWD pulses, with junction areas on every device.
The kick margin is Q1's VEB at which the kick fires less Q1's VEB with the sources held off
(`vbg_kick`). The last column is `vbg_stuck`, which leaves only the kick's rail VSSK open, after
the 10 us ramp; it has no row, so it ran through `signoff sim` on the same commit. A supply
step from 1.98 to 1.62 V in 10 us and back moves VBG by at most 2.9 mV (ss_cold), and VBG/VDD
stays at or below 0.0173 from 10 Hz to 1 MHz at every corner.

The planted fault of the second product draws the PNP array 1:1. It fails the VBG row at tt in
the run above.

### Area plan

The bandgap is not drawn yet. Its plan puts bias_bandgap within 8,000 um^2 and the second macro
within 20,000 um^2. The estimates below take each group's gate or body area from
`cells/bias_bandgap.spice` and add what its drawing needs (contacts, wells, guard rings and
spacing); the PNP cell is the kit's, 6.7 um square.

| Group | Devices | Drawn area, estimated |
|---|---|---|
| PNP array | 9 x 9 units: Q1 at the centre of a 7 x 7 core with the 48 units of R1's side round it, Q3 and 31 dummies on the ring | 3,640 um^2 (60.3 x 60.3 um) |
| R1 and R2 | 54 units of 0.35/20 um and a dummy at each end, at 0.83 um pitch, R1's 8 units spread among R2's 46 | 1,000 um^2 |
| Input pair | four 30/5 um LVT units, common centroid, in their own n-well | 850 um^2 |
| Tail and its capacitors | 8/20 um LVT and two 10/18 um NMOS gates | 680 um^2 |
| Branch sources and diode | three 10/8 um and one 7.5/8 um PMOS, interdigitated in one n-well | 450 um^2 |
| Mirror load | six 5/10 um LVT NMOS | 420 um^2 |
| Output stage, standing sink, kick, power-down | xcs, two 0.42/10 um, twelve 0.42/20 um and five small NMOS | 540 um^2 |
| Compensation capacitor | about 7.2 pF, 60 x 60 um of MIM | over the pair, the load and the sources |
| Total | | about 7,600 um^2 |

In words: the PNP array sits at one end, with the resistor row along its lower edge. The MOS
devices form a column beside the array, with the sources and the diode at the top next to VDD,
the input pair in the middle with the mirror load below it, and the tail, the output stage and the
kick at the bottom. The compensation MIM covers the middle of that column on metal3 and metal4.
The block comes out near 80 x 95 um, so that it can stand beside the first macro's 94.1 um edge:
125.3 + 80 um plus a channel of about 4 um gives about 19,700 um^2 for sitter_bias_vbg. The budget
is tight on both counts; if the drawing needs room, the tail's 3 pF can move onto MIM over the
PNP array. `signoff/pending` holds the second macro's area until it is drawn.

Not built yet, and listed in `signoff/pending`: bias_bandgap's layout, the second macro's layout,
area and its own blocks and macro configurations, VBG in the model, and the datasheet's VBG
section.

## Model and datasheet

`model/sitter_bias.sv` is a real-number, timed SystemVerilog model of the macro, with VDD and PWD
as inputs and the four output currents as reals. It waits the loop's delay after PWD falls or VDD
passes the level at which the loop starts, moves the gate drive VDD - PBIAS_F at the replica's
slew rate and then along the filter's exponential, and maps the drive to each output through an
EKV fit of its mirror, scaled by the output's supply sensitivity. Its testbench,
`model/sitter_bias_tb.sv`, checks zero current in power-down, the delay and final current of a
release, a supply step, a brown-out and an unknown PWD in Icarus, and fails on any unknown or
wrong output; the unit tests run it, and also run it on three planted bugs that it must catch.

The model bench (`benches/model.py`, the `model` bench of `signoff/sitter_bias.toml`) takes each
parameter from its own block at each sign-off corner. The loop delay, the slew, the replica's
small-signal resistance and the settled drive come from bias_core with bias_startup, with the
filter's capacitance as the replica's load. The filter's time constant comes from bias_filter
loaded by bias_outputs and driven through the replica's resistance, and the mirror fits come from
bias_outputs. The bench then runs the model in Icarus and the whole macro in ngspice on two events,
the PWD release of the start-up bench and the 10 us VDD ramp, which no fit uses, and prints both
start-up times of each. In the release runs on commit 3796857 the model is within 0.41% of the
transistors on the release and within 4.3% on the ramp, where it settles 0.9 to 1.5 us early because
it waits only the loop delay measured at full supply (note Failures in the model's block-by-block characterisation).

The datasheet, `doc/datasheet.md`, gives the electrical characteristics, the main curves (start-up,
temperature, noise, supply rejection and output compliance), the model's parameters at each corner
and the integrator's notes. The supply rejection is drawn twice, on the extracted blocks with their
wire loads and on the whole macro extracted flat, since the filter's capacitor array couples VDD
into nets inside the blocks that only the flat extraction sees. `make datasheet` runs a fresh
sign-off and `doc/datasheet.py`, which simulates every curve through `signoff sim` and fills in the
datasheet's tables, each naming its run.

## Layout

![Layout of sitter_bias](doc/sitter_bias_layout.png)

The macro is 125.3 um by 94.1 um (11,791 um^2). From the top: the start-up block with its keeper
serpentine and its own coupling capacitor, then the core with the filter's resistor row turned on
its side beside it, then the output mirrors. The filter's eight MIM capacitors lie in one array
over the core, the resistor row and the output mirrors, whose wiring stays on metal1 and metal2.
The array's lower plate is on VDD and shields what lies under it. The nets between the blocks run
in a channel on the right, one metal4 trunk for each, fed by metal2 stubs from the blocks' pins,
with the VSS trunk and, at the right edge, the VDD trunk running the full height. `make wires`
takes the capacitance of these wires from the macro's extraction, less what the blocks' own
extractions give, and writes it to `cells/sitter_bias_wires.spice` by where its other plate lies:
to VDD (mostly the array's lower plate), to VSS, or to another net of the channel. The core's PMOS
row ends in a 0.5 pF capacitor from VCASP to VDD, and a 0.75 pF one from VCASN to VSS sits beside
the replica, which keep supply ripple above 1 MHz off the gates of the output cascodes. The output
mirrors are common-centroid rows (D F A B F F B A F D for the PMOS units, the same pattern for the
NMOS units) with dummies, the loop's diode sits at the centre of its 3 x 3 array, and the core and
filter resistors are unit segments in one row with a dummy at each end. The picture draws metal3,
metal4 and the MIM layer as outlines, so that the blocks under the array show.

| Block | Size (um) | Area (um^2) |
|---|---|---|
| bias_filter | 111.85 x 53.1 | 5,939 |
| bias_startup | 112.16 x 26.7 | 2,995 |
| bias_core | 63.2 x 40.2 | 2,541 |
| bias_outputs | 90.6 x 25.57 | 2,316 |
| sitter_bias (macro) | 125.3 x 94.1 | 11,791 |

The blocks add up to more than the macro because the filter's array overlaps the core and the output
mirrors. `make layout` also writes the macro's LEF abstract (`build/layout/sitter_bias.lef`, Magic's
`lef write -hide -nomaster`). Each pin carries the use and direction of the pin table, from the port
helper of the layout scripts. Metal1 to metal4 are each one obstruction, as far as the layer's metal
reaches, with the pins cut out, so that the chip routes nothing through the macro. The wells are
left out, since the generators' pwell reaches 0.04 um past the left edge.

On metal5 we obstruct the filter block's area, 111.85 um by 53.1 um from the lower-left corner, so
that no wire of the chip and no metal5 fill lies over the array's top plates (PBIAS_F, the filter's
high-impedance node). We chose this over a metal5 VDD shield because it leaves the drawn metal, the
extraction and the signed-off figures as they are. The filter's corner needs no added capacitance.
Magic writes the obstruction into the GDS as the kit's metal5 fill-drop layer (cmm5.waffleDrop). The
obstruction stops 8.65 um short of the VSS trunk, so the chip's grid still lands on both supply
trunks from metal5. An obstruction over the whole macro would stop OpenROAD's grid builder
(PDN-0006). The abstract's unit tests read it in OpenROAD, check each pin's use and direction and
the obstructions, and build a grid of metal4 and metal5 straps over the placed macro.

## Pins

| Pin | Direction | Description | In the layout |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | metal4 trunk at the right edge (LEF: power, inout) |
| VSS | ground | | metal4 trunk beside the VDD trunk (LEF: ground, inout) |
| PWD | input | power-down, high (at VDD) turns the macro off; CMOS input of the VDD domain, no pull resistor | metal2, right edge |
| ISRC0, ISRC1 | output | 1 uA sourced from VDD, for a pin voltage up to VDD - 0.5 V | metal2, right and left edge (LEF: analog output) |
| ISNK0, ISNK1 | output | 1 uA sunk to VSS, for a pin voltage down to 0.4 V | metal2, right and left edge (LEF: analog output) |
| VBG | output | sitter_bias_vbg only: the bandgap voltage, 1.237 V nominal, unbuffered, for a high-impedance load (10 pF, no DC load); at VSS in power-down | not drawn yet |

## Running it

On a fresh machine, from the top of the checkout:

```
make setup check      # the unit tests, the layout from source, then the sign-off of every configuration
make layout           # the four blocks and the macro as GDS, and the macro's LEF, in build/layout
make product-decks    # sitter_bias_vbg's versions of the sitter_bias benches, in build/benches
make wires            # the wire loads between the blocks, from the macro's extraction, on their own rails
make picture          # doc/sitter_bias_layout.png, through KLayout's Python module ($PYTHON_EXE)
make crossings        # the corner crossings, outside CI
make datasheet        # a fresh sign-off, then the datasheet's curves and tables, outside CI
```

`.ci/run` installs the Debian packages the flow calls, checks that the simulator, Icarus, Magic,
Netgen, KLayout, OpenROAD and the kit are there, prints the open items and then runs `make setup
check`. The machine provides ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD, the
SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. A whole CI run on a clean clone
of commit 757c1a1, with an empty HOME, took 30 min 24 s on 8 cores with nothing else running,
18.5 minutes of it in the spec rows of `sitter_bias_vbg`. It passed 381 unit tests and ended with
the verdicts OPEN, PASS, PASS and OPEN for `sitter_bias`, `sitter_bias_blocks`,
`sitter_bias_macro` and `sitter_bias_vbg`. The rows, limits and worst figures of its four tables
were those of the runs on 3796857 above. `make datasheet` takes about 6 minutes more, outside CI,
and `make crossings` about 3 minutes.

`signoff` is the project's sign-off tool, and the project needs it to judge every figure. It runs
the benches in `benches/` at each corner and over the mismatch samples, checks DRC, LVS and the
extraction of the drawn blocks and macro, and holds every figure to the locked limits in
`signoff/*.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The four
configurations are `sitter_bias` (every row of the specification, on the extracted blocks),
`sitter_bias_blocks` (DRC, LVS and one row for each drawn block), `sitter_bias_macro` (the
whole macro extracted flat, and its area) and `sitter_bias_vbg` (every row of the specification
and the VBG rows on the second product). The second product's benches of the specification's rows
are those of sitter_bias, written by `benches/product_decks.py` into `build/benches/sitter_bias_vbg/`
with the macro replaced by sitter_bias_vbg and 10 pF on VBG. Its start-up current bench and the VBG
benches are its own, in `benches/vbg/`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit for each block, `sitter_bias.spice` and `sitter_bias_vbg.spice`, which wire them into the two products, and the wire loads between the blocks |
| `layout/` | one Magic script for each block and one for the macro, the shared drawing steps, the GDS and LEF writer, and the wire-load script |
| `benches/` | one ngspice deck for each bench, the second product's own decks in `vbg/`, `product_decks.py`, which writes its versions of the others, and `measure.py`, which turns their waveforms into figures |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the configuration and the 10 ms ramp of the corner crossings |
| `model/` | the real-number SystemVerilog model, its self-checking testbench, and the harness in which the model bench runs it on the PWD release and the VDD ramp |
| `tests/` | unit tests of the measurements, the model and its bench, the product decks, the wire loads, the datasheet's generator and the LEF abstract, their input cases, and the planted faults |
| `doc/` | the datasheet with its curves and their generator, the design review table, the notes on design failures, the records of the self-start attempts, the corner crossings and the layout picture with its script |
