Corner crossings
================

The sign-off runs every bench at five corners: tt, ss at 1.62 V with resistors and capacitors high
(-40 C and 125 C), and ff at 1.98 V with resistors and capacitors low (-40 C and 125 C). The
specification allows 1.62 to 1.98 V and -40 to 125 C, so slow and cold at the high supply, fast
and hot at the low supply, and passives at the opposite extreme to the transistors are never run
there, and neither is a supply ramp slower than 1 ms.

These crossings were run once, outside CI, by ``make crossings``, which runs
``signoff run crossings/sitter_bias_crossings.toml --only spec`` on the drawn and extracted
blocks with the wire loads of the macro's extraction, with Gear integration and without mismatch.
The last run was on commit 3796857, after the keeper became a stack of ``pfet_01v8_hvt`` and the
start-up current came to be read 2 ms after each event. The verdict was SIGNOFF PARTIAL, as expected when only the spec group runs, and all seven
rows were met.

Each block was judged on its shortest benches against the limits of the specification's rows:
bias_core and bias_filter on the PWD release, bias_startup on the start-up current and the keeper,
and bias_outputs on noise and line regulation. Each figure is the worst over the four outputs and,
for the PWD release, over the 10 ns and 1 us falls. The keeper's figure is the worse of its two
cases, the keeper with its stack charged and the bypass with every node of the stack at VSS. The
start-up current is the larger of its two cases, after the PWD release and after a power-up.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_passives_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_passives_high
     - ff
     - 1.8 V
     - 27 C
     - high

.. list-table:: Results at the crossings (all rows met)
   :header-rows: 1

   * - Row (limit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_passives_low
     - ff_passives_high
   * - ``startup_pwd`` (at most 100 us)
     - 56.5 us
     - 35.9 us
     - 33.8 us
     - 58.9 us
   * - ``iout_corners`` (0.5 to 2 uA)
     - 0.718 uA
     - 1.436 uA
     - 1.218 uA
     - 0.826 uA
   * - ``startup_current`` (at most 10 nA)
     - 4.48 nA
     - 3.14 nA
     - 2.87 nA
     - 3.82 nA
   * - ``keeper_start`` (at most 100 us)
     - 67.0 us
     - 44.8 us
     - 46.3 us
     - 69.0 us
   * - ``noise`` (at most 2 pA/rtHz)
     - 0.79 pA/rtHz
     - 1.25 pA/rtHz
     - 1.15 pA/rtHz
     - 0.87 pA/rtHz
   * - ``line_regulation`` (at most 3 %/V)
     - 1.63 %/V
     - 0.63 %/V
     - 0.91 %/V
     - 1.02 %/V

The slowest starts are those with high-resistance passives on fast transistors, both from the PWD
release (58.9 us) and from the keeper (69.0 us).

The 10 ms ramp (``crossings/ramp_10ms.sp``) is the 1 ms ramp bench with a ramp ten times slower,
run to 163 us after the ramp's end, at the five sign-off corners. At every corner the outputs were
within 1% of their final values before VDD reached 1.62 V, so the start-up time counts as zero and
the row ``startup_ramp_10ms`` (at most 100 us) is met everywhere.
