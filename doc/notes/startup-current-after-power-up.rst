Start-up current after a power-up
=================================

The start-up current row was read only after a PWD release, from an operating point that had
already charged the keeper stack. After a real power-up the stack's channel charge comes from VDD
through the start-up block for hundreds of microseconds. The start-up current bench now runs a
second copy of the macro in the same transient: VDD rises from 0 V in 10 us through the bench's
10 Ohm with PWD low, every node starting at zero, and the ramp is placed so that VDD crosses
1.62 V at the instant of the other copy's release. Both copies are read in the same window, 160 to
170 us after their event, and the row takes the larger. With the keeper as released (14 rows of
ten thin-oxide ``pfet_01v8``, 0.5/20 um), the power-up case missed the row on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - After the PWD release
     - After the power-up
   * - ff_hot
     - 7.78 nA
     - 13.71 nA
   * - ff_cold
     - 7.51 nA
     - 11.74 nA
   * - ss_cold
     - 2.44 nA
     - 5.50 nA

Cause
-----

The stack is an RC line of about 12 pF of channel to its gates on VSS, and its resistance is set
by the few nanoamps it must pass. Its slowest mode decays with about a tenth of the line's RC,
which we estimate at 300 us at ff_hot, so the refill was still a few nanoamps 160 us after the
crossing. For a
given current the channel charge of such a stack grows with the square of the oxide capacitance,
so thick oxide, with about a third of the capacitance per um2 and a higher threshold, holds far
less charge and refills many times faster.

Trials
------

Each trial ran in a copy of the project with only the start-up block changed, on the schematic
with no mismatch (``signoff sim signoff/sitter_bias.toml BENCH --corner C --schematic --samples 0``),
with the start-up current bench of commit bacf0aa. The keeper time is the keeper bench's first
case alone, the stack charged, at ss_cold, where the released keeper took 81 us on the schematic.
The start-up current is the larger of the two cases.

.. list-table::
   :header-rows: 1

   * - Keeper, coupling capacitor
     - Start-up current, ff_hot
     - Start-up current, ff_cold
     - Keeper, ss_cold
   * - as released, 6 x 6 um
     - 13.71 nA
     - 11.74 nA
     - 81 us
   * - ``pfet_g5v0d10v5``, 6 rows, 6 x 6 um
     - 6.81 nA
     - 8.07 nA
     - 84.1 us
   * - ``pfet_g5v0d10v5``, 8 rows, 6 x 6 um
     - not run
     - not run
     - 93.3 us
   * - ``pfet_g5v0d10v5``, 8 rows, 4 x 4 um
     - not run
     - not run
     - 76.1 us
   * - ``pfet_g5v0d10v5``, 10 rows, 4 x 4 um
     - 4.74 nA
     - 5.17 nA
     - 81.1 us

Thick oxide alone cured the power-up case (6.79 nA after the release against 6.81 nA after the
power-up at ff_hot), but six rows left the steady current at 8.1 nA at ff_cold, and more rows made
the keeper too slow at ss_cold. The keeper's time is mostly the charging of CTRL up to the kick's
threshold, and CTRL's capacitance was mostly the coupling capacitor. A 4 x 4 um capacitor
(32 fF) still lifts CTRL by about 60% of the PWDBD edge against the 20 fF of the rest of the net,
so the kick still fires on the release and on ramps, and the keeper can be weaker for the same
time.

Fix
---

The keeper became 10 rows of ten ``pfet_g5v0d10v5`` (0.5/20 um) and the coupling capacitor
4 x 4 um. bias_startup was redrawn in its old outline, clean in DRC and LVS, and the wire loads
were rebuilt. On the schematic the PWD release case reads 4.14 nA at ff_hot and the power-up case
4.74 nA. At ss_cold the block takes 1.33 nA, which fires the kick 27 us after the loop stops.

On the extracted blocks, in a sign-off run of ``signoff/sitter_bias.toml`` on commit d3fbbb2, the
two cases read as follows. The keeper row took 88.6 us at ss_cold with the stack charged and
63.8 us in the bypass's case. The power-down current fell from 14.2 to 11.2 nA at ff_hot, since
the keeper's current flows through the CTRL reset in power-down. The largest reverse output current
after the release rose from 0.81 to 0.94 uA at ff_hot, against its limit of 1.5 uA. The start-up
times after the release and on the 10 us ramp moved by less than 0.3 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the PWD release
     - After the power-up
   * - tt
     - 2.64 nA
     - 2.99 nA
   * - ss_cold
     - 1.33 nA
     - 1.65 nA
   * - ff_hot
     - 4.13 nA
     - 4.69 nA
   * - ss_hot
     - 1.60 nA
     - 2.29 nA
   * - ff_cold
     - 4.86 nA
     - 5.18 nA

Which path fires the kick
-------------------------

The weaker keeper and the smaller capacitor change the balance between the two paths on slow
ramps, so the runs of the note Keeper turned off by its own gate capacitance were repeated on the
schematic (``ramp_slow`` and the 10 ms ramp of the corner crossings, ``--schematic --samples 0``),
in copies of commit f44a274 with either path taken out:

.. list-table::
   :header-rows: 1

   * - Ramp, corner
     - Capacitor only
     - Keeper and bypass only
   * - 1 ms, ss_cold
     - CTRL 0.62 V, settled at 1.62 V
     - CTRL 0.69 V, settled 153 us after
   * - 1 ms, tt
     - CTRL 0.47 V, settled at 1.62 V
     - CTRL 0.55 V, settled 127 us after
   * - 10 ms, ss_cold
     - CTRL 0.54 V, settled at 1.62 V
     - CTRL 0.51 V, settled at 1.62 V
   * - 10 ms, tt
     - CTRL 0.38 V, settled at 1.62 V
     - CTRL 0.28 V, settled at 1.62 V

The capacitor still fires the kick on ramps up to 10 ms by itself, and the keeper alone now starts
the 1 ms ramp too, though later than the specification allows, where the old keeper had not
started it within the run at ss_cold. At 10 ms either path alone starts the loop before VDD reaches
1.62 V.

The thick oxide departed from the specification's 1.8 V devices. The keeper is now fifteen rows
of ``pfet_01v8_hvt``, whose channel refills for about a millisecond after a power-up, so the bench
reads both cases 1.99 to 2 ms after their event (records of the attempts at a keeper of 1.8 V
devices).
