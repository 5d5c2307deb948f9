# sitter_bias

sitter_bias is a 1 uA bias generator macro for a sensor-interface chip on SKY130, built from 1.8 V
devices. A cascoded delta-Vgs/R beta multiplier makes the reference. Its start-up circuit kicks
the loop on a PWD release or a VDD ramp, and then turns itself off from NBIAS through a threshold
device, so that it leaves only a few nanoamps and no noise once the reference runs. An RC filter on
PBIAS (500 kOhm, 10 pF, corner near 32 kHz) sets the output noise, and two cascoded sources and two
cascoded sinks deliver 1 uA each.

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
                       coupling capacitor from PWDBD, keeper                     │
        VSS ─────────────────────────────────────────────────────────────────────┘
```

## Results

All figures below are on the schematic netlists with estimated wire loads, because no block is
drawn yet. They come from the sign-off's own table of the run `signoff run signoff/sitter_bias.toml`
on the circuits of commit 2158639 (verdict SIGNOFF OPEN). Each worst value is over the five
corners (tt; ss, 1.62 V at -40 C and 125 C; ff, 1.98 V at -40 C and 125 C) unless the row names
fewer.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Output current, each output, typical | at least 0.95, at most 1.05 | 0.9951 | uA | tt | met on the schematic |
| Output current, each output, every corner | at least 0.5, at most 2 | 0.71565 | uA | ss_cold | met on the schematic |
| Start-up time after the PWD release, every output within 1% | at most 100 | 53.778 | us | ss_cold | met on the schematic |
| Start-up time after VDD crosses 1.62 V, 10 us ramp | at most 100 | 49.229 | us | ss_cold | met on the schematic |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp | at most 100 | 0 | us | tt | met on the schematic |
| Start-up time after the PWD release, 30 mismatch samples | at most 100 | 43.341 | us | tt sample 6 | met on the schematic |
| Start-up time after VDD crosses 1.62 V, 10 us ramp, 30 mismatch samples | at most 100 | 38.698 | us | tt sample 17 | met on the schematic |
| Start-up time after VDD crosses 1.62 V, 1 ms ramp, 30 mismatch samples | at most 100 | 0 | us | tt sample 1 | met on the schematic |
| Largest output current within 100 us of the 1.62 V crossing, start-up removed, in % of 1 uA | at most 1 | 146.3 | % | ff_hot | missed on the schematic |
| Start-up circuit current once settled | at most 10 | 2.0867 | nA | ff_hot | met on the schematic |
| Output current noise at 100 kHz, each output | at most 2 | 1.2891 | pA/rtHz | ff_hot | met on the schematic |
| Output change from 1.62 to 1.98 V, each output | at most 3 | 1.4028 | %/V | ss_cold | met on the schematic |
| Sigma of the difference between the two sources, in % of their mean | at most 3 | 1.502 | % | ss_cold, sigma of 30 samples | met on the schematic |
| Sigma of the difference between the two sinks, in % of their mean | at most 3 | 1.8528 | % | ss_cold, sigma of 30 samples | met on the schematic |
| Supply current with PWD low | at most 12 | 9.201 | uA | tt | met on the schematic |
| Model start-up time against the transistors' after the PWD release | at most 20 | - | % | - | not measured |
| Supply current with PWD high | at most 20 | 9.0388 | nA | ff_hot | met on the schematic (stretch) |
| Output current, each output, every process corner at 27 C | at least 0.85, at most 1.15 | 1.1449 | uA | ff_hot temp=27 | met on the schematic (stretch) |
| CTRL held up by the keeper with NBIAS and VCASN at VSS, in % of VDD | at least 90 | 99.686 | % | ff_cold | met on the schematic |

Open items, with their reasons, are listed in `signoff/pending`. The row without the start-up is
missed only at 125 C, where leakage starts the loop by itself, as the note Self-start without the
start-up at 125 C explains.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| PWD | input | power-down, high turns the macro off; 1.8 V logic, no pull resistor |
| ISRC0, ISRC1 | output | 1 uA sourced from VDD, for a pin voltage up to VDD - 0.5 V |
| ISNK0, ISNK1 | output | 1 uA sunk to VSS, for a pin voltage down to 0.4 V |

## Running it

On a fresh machine, from the top of the checkout:

```
make setup signoff    # the main job: every bench at every corner, judged against the limits
make setup check      # the tests: the unit tests of the measurements, then the sign-off
```

`.ci/run` installs the Debian packages the flow calls, prints the open items and then runs
`make setup check`. The machine provides ngspice 45, the SKY130 PDK under `$PDK_ROOT` and the
sign-off command `signoff`. A whole CI run on a clean clone took 1 min 40 s on 8 cores (10.5 CPU
minutes, so about 6 minutes on 2 cores), measured on commit e295bb7.

`signoff` is the project's sign-off tool, and the project needs it to judge every figure. It runs
the benches in `benches/` at each corner and over the mismatch samples, and holds every figure to
the locked limits in `signoff/sitter_bias.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit for each block, and `sitter_bias.spice`, which wires them |
| `benches/` | one ngspice deck for each bench, and `measure.py`, which turns their waveforms into figures |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurements, their input cases, and the planted faults |
| `doc/` | the design review table and the notes on design failures |
