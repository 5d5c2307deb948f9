Bandgap line regulation at ff_hot
=================================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

With branch sources of 8/20 um, VBG moved by 2.1 mV between 1.62 and 1.98 V at ff_hot, 0.48 %/V
against at most 0.5 %/V, while the amplifier's inputs stayed within 0.03 mV of each other.

Cause
-----

At 1.62 V the output branch's source ``xm3`` has only VDD - VBG, about 0.38 V, across it, and at
ff_hot its gate drive of about 1.15 V left it at the edge of saturation. Its current then followed
the supply more than those of ``xm1`` and ``xm2``, which have VDD - VEB across them.

Fix
---

The three branch sources are 16/20 um. The overdrive falls by about the square root of two, and
the doubled area keeps the current matching as it was. The line regulation at ff_hot fell to
0.29 %/V. The larger gate capacitance on VG cost phase margin, which the zero resistor recovered
(note Bandgap start-up limited by the amplifier's slew rate).

The figures come from transients of the macro with trial copies of the bandgap on the schematic,
at the sign-off's corner settings with no mismatch, before the first cut was committed.
