Bandgap offset from the input pair's headroom at ff_hot
=======================================================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

With the tail raised to 0.2 uA, the amplifier's inputs were about 12 mV apart at ff_hot, and VBG
read 1.333 V against about 1.22 V at the other corners. The mirror load was then four
``nfet_01v8`` of 1/20 um in series a side, in strong inversion at 0.1 uA, so its gate sat near
0.58 V. At ff_hot the input level is Q1's VEB, 0.47 V, and the LVT pair's sources sat only about
0.12 V above the load, so the pair left saturation and the first stage lost its gain.

Cause
-----

The pair's source follows VEB, which is lowest at 125 C, while a strongly inverted NMOS load keeps
its gate high. The two meet at the fast and hot corner.

Fix
---

The mirror load is four ``nfet_01v8_lvt`` of 4/20 um a side, nearer weak inversion, and the second
stage's NMOS (``xcs``, 2.5/20 um LVT) runs at the load's current density, so that the first stage's
output sits at the load's gate and the systematic offset stays near 0.1 mV at every corner.

The figures come from transients of the macro with trial copies of the bandgap on the schematic,
at the sign-off's corner settings with no mismatch, before the first cut was committed.
