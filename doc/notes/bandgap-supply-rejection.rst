Bandgap supply rejection
========================

In the first cut VBG followed the supply above 1 kHz: VBG/VDD was 0.039 at 1 kHz, 0.32 at 10 kHz
and 0.64 at 100 kHz at tt, with a peak of 0.90 near 63 kHz, and a supply step from 1.98 to
1.62 V in 10 us moved VBG by 164 to 259 mV at ss_cold. The sources' gate VG was a
high-impedance node driven by an NMOS common-source stage on VSS and held by the Miller
capacitor to o1, which the NMOS mirror load references to VSS. Above the loop's bandwidth the
supply therefore landed on the sources' VSG, and the output branch turned it into current
into VBG's 1 MOhm.

Cause
-----

There were two paths, and each one alone was enough to fail the row:

- VG held towards VSS, as above.
- The input pair's n-well on VDD. The pair's threshold follows VDD through the body effect,
  so the tail node moved about 0.17 V per volt of VDD even at DC, and the tail node's
  capacitance turned that into a supply-dependent current in the pair at high frequency.

Trials on copies of the cell at tt, with a small signal on VDD after a transient start
(figures are the largest VBG/VDD from 10 Hz to 1 MHz):

.. list-table::
   :header-rows: 1

   * - Change
     - Largest VBG/VDD
   * - first cut
     - 0.90 at 63 kHz
   * - the pair's well on its own source only
     - 0.92
   * - VG on a PMOS diode to VDD, fed by xcs, the dominant pole on o1 with a MIM capacitor to VSS
     - 0.31
   * - both
     - 0.015

Fix
---

VG is now the gate of a diode-connected PMOS (xml) that xcs feeds, so VG is referenced to VDD at
every frequency, and the pair sits in its own n-well tied to the tail node. The Miller capacitor
and its zero resistor are gone; the dominant pole is a MIM capacitor from o1 to VSS, which is the
right reference for xcs.

Two more cases came up on the way:

- At ss_cold the tail source had only 0.25 V across it, so its output conductance (27 nS, 10 %/V
  of its current) reached o1 through the slow pole of the mirror load, and the peak was 0.031. A
  load of the same W/L with a quarter of the gate area moved that pole up and brought the peak
  to 0.023.
- At ss_hot the output source xm3 (8/20 um) was close to triode at 1.62 V, and VBG/VDD was
  0.022 already at 10 Hz. Sources with a W/L of 1.25 keep it saturated.

The figures in the trials come from scratch copies of the cell, run with the sign-off's corner
headers; the copies were not kept. The committed cell is judged by the rows
``vbg_supply_rejection`` (largest VBG/VDD from 10 Hz to 1 MHz, at most 0.03) and
``vbg_supply_step`` (at most 12.4 mV) at every corner, whose figures the README gives with the
run that made them.
