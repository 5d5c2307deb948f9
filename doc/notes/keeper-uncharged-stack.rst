Keeper too slow while its stack is not charged
==============================================

The keeper row started the macro from a dead loop with the keeper stack already charged, since the
operating point solved the stack with VDD up. A stack that has not charged yet is the state at the
end of a ramp that is fast against the stack's own charging. We started the keeper case with every
node of the 14 rows at VSS (a 1.5 ms run of the keeper deck on the extracted blocks of commit
10da947), and the keeper alone was far too slow:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop delay
     - Outputs within 1%
   * - tt
     - 564 us
     - 608 us
   * - ss_cold
     - 810 us
     - 866 us
   * - ff_hot
     - 41 us
     - 76 us
   * - ss_hot
     - 239 us
     - 293 us
   * - ff_cold
     - 356 us
     - 393 us

Cause
-----

The stack is a distributed RC line. Each device's channel is a resistor along the line and a
capacitor to its gate on VSS, about 12 pF in all. CTRL sits at the far end, so it sees no current
until the charge has spread down the whole line, which takes about as long as the line's RC.
Scaling the devices does not help at a fixed keeper current. For a fixed width and current the
needed length grows with the overdrive, and the charging time grows as the square of the length.

Trials
------

These ran on the schematic netlists with no mismatch (``signoff sim ... --schematic --samples 0``),
each in a copy of the project with only the keeper changed. The figures are the keeper case with
the stack at VSS, at ss_cold, and the start-up current at ff_cold, which is 7.5 nA as released.

.. list-table::
   :header-rows: 1

   * - Keeper
     - Outputs within 1%, ss_cold
     - Start-up current, ff_cold
   * - as released, 14 rows of ``pfet_01v8``
     - 859 us
     - 7.5 nA
   * - ``pfet_01v8_hvt``, 14 rows
     - 1,152 us
     - 6.6 nA
   * - ``pfet_g5v0d10v5``, 6 rows
     - 193 us
     - 8.1 nA
   * - ``pfet_g5v0d10v5``, 4 rows
     - 124 us
     - 12.1 nA
   * - current sensed below the first row by an LVT diode and mirrored three times into CTRL
     - 76 us
     - 7.8 nA, but 18.7 nA at ff_hot, and only 0.3 nA at ss_cold

The thick-oxide stacks charge faster because their channel charge is lower, but not by enough
within the current row. The sensed mirror is fast, since the charge only has to spread through one
row before the diode sees current. Its diode takes part of the headroom of the stack, though, so
the stack starves at 1.62 V and -40 C and a charged keeper becomes far too weak, while the current
at ff_hot doubles.

Fix
---

The stack stays as released and a small PMOS ``xkf`` (w = 0.5, l = 1 um) is added, with its source
on k1 (the end of the first row), its gate on k2 (the end of the second) and its drain on CTRL.
While the stack charges, k1 comes up within a few microseconds and k2 lags, so ``xkf`` conducts
from the first row into CTRL. Once the stack is charged, k1 sits a few millivolts above k2 and
``xkf`` is off. On the schematic, the start-up current (7.51 nA at ff_cold, 7.78 nA at ff_hot,
2.44 nA at ss_cold), the power-down current (15.07 nA at ff_hot) and the release spike were
unchanged to three digits. The keeper case with the stack at VSS took 64, 48, 37, 61 and 38 us at
ss_cold, tt, ff_hot, ss_hot and ff_cold, and with the stack charged 81 us at ss_cold.

On the extracted blocks, in the release run of ``signoff/sitter_bias.toml`` on commit 6c2064a, the
keeper row reads as follows. The charged case is the slower one at every corner, and the
start-up current (7.51 nA at ff_cold) and the power-down current (14.18 nA at ff_hot) are the
released figures to within 0.03 nA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stack charged
     - Stack at VSS
   * - tt
     - 59.0 us
     - 50.0 us
   * - ss_cold
     - 87.3 us
     - 66.4 us
   * - ff_hot
     - 42.2 us
     - 39.0 us
   * - ss_hot
     - 74.0 us
     - 62.8 us
   * - ff_cold
     - 44.3 us
     - 39.1 us

The keeper bench now runs both cases in one transient, as two copies of the macro with their own
supplies, and the keeper row holds the slower of the two. The second copy's stack nodes are set by
``.ic`` under the extracted netlist's flat names (``xkr1_n1``), because the sign-off does not map the
schematic's names at that depth. The deck therefore runs on the extracted bias_startup only.

The stack was later changed to ten rows of thick-oxide devices, with a 4 x 4 um coupling
capacitor, to cut the charge it draws after a power-up (note Start-up current after a power-up).
The bypass stays, and in the sign-off run of commit d3fbbb2 its case took 63.8 us at ss_cold against
88.6 us for the keeper with its stack charged. The thick oxide departed from the specification's
1.8 V devices, and the stack is now fifteen rows of ``pfet_01v8_hvt`` (records of the attempts
at a keeper of 1.8 V devices).
