Bandgap temperature coefficient after splitting the resistors into units
========================================================================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

The ratio of R2 to R1 was first chosen with each resistor drawn as one long ``res_high_po``, where
a ratio of 10.6 gave 20 ppm/C at tt. Split into 20 um unit segments, 5 for R1 and 53 for R2, the
same ratio gave 40 ppm/C at tt, ss_cold and ff_hot, against at most 30 ppm/C at tt.

Cause
-----

Each segment adds its own end resistance, so a long resistor and its units in series differ by
an amount that is not in proportion to their lengths, and the ratio moved.

Fix
---

R2 has 54 units against R1's 5. The box coefficient is 23.0 ppm/C at tt, 23.8 at ss_cold and 23.2
at ff_hot, and the nominal VBG rose from about 1.225 V to 1.237 V.

The figures come from the temperature deck stepping -40 to 125 C in 15 C steps, with copies of the
first cut on the schematic, before it was committed.
