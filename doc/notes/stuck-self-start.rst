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
unmet at ff_hot and ss_hot, with 143% as the design's figure and 120% as the best attempt's.

.. list-table::
   :header-rows: 1

   * - #
     - Change
     - ff_hot
     - ss_hot
     - Other effects seen
   * - 1
     - K-side cascode ``xmnc1`` w = 10 to w = 5 um (half its leakage)
     - 142.9%
     - 18.2%
     - leakage from PCORE 0.15 nA at ff_hot; less drain voltage for the K side
   * - 2
     - the nine pair units from w = 10, l = 4 to w = 20, l = 8 um (same W/L, NBIAS 3.4 pF)
     - 120.0%
     - 0.08%
     - output current 16% lower at ff_hot and 30% lower at ss_hot, so iout_typical needs a new
       resistor; 1,080 um^2 more area
   * - 3
     - K-side cascode ``xmnc1`` l = 2 to l = 4 um
     - 143.0%
     - 5.6%
     - leakage from PCORE 0.20 nA at ff_hot
   * - 4
     - K-side cascode ``xmnc1`` w = 10 to w = 2 um
     - 141.6%
     - 0.08%
     - K-side drain voltage 58 mV at ss_cold, below four thermal voltages
   * - 5
     - regular-threshold PMOS cascodes and VCASP diode (``pfet_01v8`` for ``xmpc1``, ``xmpc2``,
       ``xmvp1``, ``xmsc0``, ``xmsc1``, ``xmfc``)
     - 139.9%
     - 0.08%
     - leakage into NBIAS 0.036 nA at ff_hot; xmp1 keeps 154 mV at ss_cold; line 2.1 %/V at ss_cold
   * - 6
     - attempts 1 and 2 together, with the core resistor cut to six segments to restore 1 uA
     - 166.1%
     - 0.08%
     - 1.08 uA at tt, process spread 1.26 uA at ff, 27 C

Attempts 2, 4, 5 and 6 hold the row at ss_hot, but each costs another row or margin (the output
current, the K side's headroom or xmp1's), and none helps where the row is worst. Attempt 6 shows
that the larger NBIAS capacitance of attempt 2 gains nothing once the resistor is set back to
1 uA. The estimate above does not predict that, and the runs made here do not show why.
