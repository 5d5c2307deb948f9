Bandgap spread over mismatch
============================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

With one LVT unit of 30/20 um a side in the input pair, the sigma of VBG over 30 mismatch samples
at tt was 10.6 mV (0.85%), against at most 1% of the nominal. The inputs' offset was about 1 mV
sigma, and VBG carries it multiplied by 1 + R2/R1, about 11.

Cause
-----

The kit's LVT PMOS has the largest threshold mismatch of the thin-oxide devices, and the input pair
must be LVT, because at ss and -40 C the input level is 0.79 V and a standard-threshold pair would
leave its tail no headroom at 1.62 V.

Fix
---

The pair has two units of 30/20 um a side (1,200 um2 a side), which a later layout can place in
common centroid, and the sigma over the same 30 samples fell to 6.74 mV (0.54%). The larger input
capacitance brought the phase margin at ff_hot down to 43.7 degrees, and the Miller capacitor went
from 22 x 22 to 25 x 25 um, which restored 62 degrees.

The figures come from transients of the macro at tt with mismatch, seeds 1 to 30, with trial copies
of the bandgap on the schematic, before the first cut was committed.
