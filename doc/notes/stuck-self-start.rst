Self-start without the start-up at 125 C
========================================

The stuck bench ramps VDD in 10 us from zero initial conditions with bias_startup left out, and
reports the largest output current within 100 us of the 1.62 V crossing. At tt, ss_cold and
ff_cold the macro stays dead (below 0.07% of 1 uA). At ff_hot and ss_hot it starts by itself: the
whole sign-off on the extracted blocks gives 143.9% at ff_hot and 108.4% at ss_hot. The figures
below are single-bench runs of ``signoff sim`` on the schematic netlists, with no mismatch
(``--samples 0``); the attempts ran on a copy of the netlists with only the named change.

Analysis
--------

A beta multiplier has no stable zero state of its own. With every device in weak inversion the
loop gain is K = 8 at any current, so the dead state lasts only as long as the currents in the loop
are below the leakage that no gate controls. The leakage that seeds the loop is the K side's, which
pulls PCORE down through the off NMOS cascode. A probe deck holds the loop dead (PCORE and VCASP at
VDD, NBIAS and VCASN at VSS) and reads the current into each held net, and the capacitance of PCORE
and NBIAS from a 1 MHz AC run at that operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - K-side leakage from PCORE
     - Leakage into NBIAS
     - PCORE
     - NBIAS
   * - ff_hot
     - 0.28 nA
     - 3.4 nA
     - 109 fF
     - 1.04 pF
   * - ss_hot
     - 0.20 nA
     - 0.15 nA
     - 107 fF
     - 1.04 pF
   * - tt
     - 2.5 pA
     - 4.3 pA
     - 104 fF
     - 1.03 pF

A seed current I in a weak-inversion loop of gain K grows as dI/dt = (K - 1) I^2 / (C n UT), which
diverges after t = C n UT / ((K - 1) I). With C the NBIAS capacitance, n = 1.3 and the K-side
leakage as I, that gives 23 us at ff_hot and 33 us at ss_hot. The stuck bench shows the outputs
passing 1% of 1 uA 23.5 us after the crossing at ff_hot (22 us after the ramp's end) and 72 us after
it at ss_hot, with peaks of 143% and 103%. The estimate matches at ff_hot and is a factor of two
short at ss_hot, where the cascode's own bias (VCASN, also zero in the dead state) holds the seed
back longer. At tt the same formula gives about 3 ms, far outside the 100 us window.

To meet the row at ff_hot the seed would have to fall, or the NBIAS capacitance grow, by about five
times. No device is added only to hold the dead state: a pull-up on PCORE, or a capacitor on NBIAS
that serves nothing else, would do that and nothing for the running reference.

Attempts
--------

None of the six changes below met the row at ff_hot, so none is kept in the design. The row stays
unmet at ff_hot and ss_hot, with 143.9% (extracted) as the design's figure and 120.1% as the best
attempt's. Each attempt has a record of its own under ``doc/attempts/stuck_without_startup/``, one
file an attempt, with its change as a diff against the cells, the command that ran it and its figure
at each corner as printed. The records are what the sign-off reads (the row's ``out_of_reach``). The
figures below are from those records: the stuck bench on the schematic netlists with no mismatch,
in a copy of the project at commit ae8007d with the change applied. The same command on the cells
as they are gives 0.052, 0.041, 143.4, 106.9 and 0.042% at tt, ss_cold, ff_hot, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - #
     - Change
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - 1
     - K-side cascode ``xmnc1`` w = 10 to w = 5 um (half its leakage)
     - 0.052%
     - 0.041%
     - 142.9%
     - 67.9%
     - 0.042%
   * - 2
     - the nine pair units from w = 10, l = 4 to w = 20, l = 8 um (same W/L, NBIAS 3.4 pF)
     - 0.052%
     - 0.041%
     - 120.1%
     - 0.077%
     - 0.042%
   * - 3
     - K-side cascode ``xmnc1`` l = 2 to l = 4 um
     - 0.052%
     - 0.041%
     - 143.0%
     - 47.1%
     - 0.042%
   * - 4
     - K-side cascode ``xmnc1`` w = 10 to w = 2 um
     - 0.052%
     - 0.041%
     - 141.6%
     - 0.077%
     - 0.042%
   * - 5
     - regular-threshold PMOS cascodes and VCASP diode (``pfet_01v8`` for ``xmpc1``, ``xmpc2``,
       ``xmvp1``, ``xmsc0``, ``xmsc1``, ``xmfc``)
     - 0.052%
     - 0.041%
     - 141.1%
     - 0.090%
     - 0.042%
   * - 6
     - attempts 1 and 2 together, with the core resistor cut to six segments to restore 1 uA
     - 0.052%
     - 0.041%
     - 166.4%
     - 0.077%
     - 0.042%

Other effects were seen in the first runs of these attempts, which left no command or figures at
the other corners. Attempt 1 gave 0.15 nA of leakage from PCORE at ff_hot and less drain voltage
for the K side. Attempt 2 lowered the output current by 16% at ff_hot and 30% at ss_hot, so
iout_typical would need a new resistor, and added 1,080 um^2. Attempt 3 gave 0.20 nA of leakage from
PCORE at ff_hot. Attempt 4 left the K side 58 mV of drain voltage at ss_cold, below four thermal
voltages. Attempt 5 cut the leakage into NBIAS to 0.036 nA at ff_hot, left xmp1 154 mV at ss_cold
and gave 2.1 %/V of line regulation at ss_cold. Attempt 6 gave 1.08 uA at tt and a process spread
of 1.26 uA at ff, 27 C.

Those first runs gave figures that differ from the records in three places: 18.2% for attempt 1
and 5.6% for attempt 3 at ss_hot, and 139.9% for attempt 5 at ff_hot. Their command was not kept,
so the netlists they ran cannot be told apart from the records' now. The records hold the reruns,
and the conclusions do not change, since both rerun figures at ss_hot are still misses.

Attempts 2, 4, 5 and 6 hold the row at ss_hot, but each costs another row or margin (the output
current, the K side's headroom or xmp1's), and none helps where the row is worst. Attempt 6 shows
that the larger NBIAS capacitance of attempt 2 gains nothing once the resistor is set back to
1 uA. The estimate above does not predict that, and the runs made here do not show why.
