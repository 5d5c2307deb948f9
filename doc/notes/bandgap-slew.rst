Bandgap start-up limited by the amplifier's slew rate
====================================================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

With a 25 nA tail in the amplifier and a 1.8 pF Miller capacitor, VBG settled about 100 us after
the PWD release at tt, where the start-up row allows 100 us. VG had to travel about 1.2 V, from VDD
to the branch sources' gate voltage, at the first stage's slew rate of about 14 mV/us, and the
reference itself runs only 10 to 20 us after the release.

Cause
-----

The first stage runs in weak inversion, so its slew rate is tied to its unity-gain frequency
(the ratio is about 2 n UT). A low tail current chosen for a low supply current made both small.

Fix
---

The tail is now 0.2 uA (``xmt``, 4/20 um LVT) and the Miller capacitor about 1.25 pF with a zero
resistor of about 1 MOhm in series. The zero keeps the phase margin at 62 degrees or more at every
corner with the unity-gain frequency near 65 kHz at tt, and VBG settles in 63 us at tt. The
remaining time is mostly the output's own RC (R2 and 10 pF, about 11 us), which a larger output
branch would shorten at the cost of supply current.

The figures come from transients of the macro with trial copies of the bandgap on the schematic,
at the sign-off's corner settings with no mismatch, before the first cut was committed, and from
the tt run of the configuration on the first cut.
