Bandgap gain margin
===================

This note records a failure of the bandgap's first cut. The circuit was changed since (notes
Bandgap supply rejection, Bandgap start and restart and Bandgap noise over a band), so its sizes
and figures are those of the first cut.

With the pair doubled and the Miller capacitor at 25 x 25 um, the phase margin of the bandgap's
loop was 62 to 82 degrees, but the phase fell from about -106 degrees at the unity-gain frequency
(63 kHz at tt) to -180 degrees by 100 kHz, where the gain was only 4 to 6 dB below unity (4.1 dB
at ff_hot). A step of 20 nA into VGM after settling rang at about 100 kHz, with an undershoot of
more than half the first peak at ff_hot.

Cause
-----

The three branch sources share VGM, so they move Q1's emitter and the top of R1 mostly together,
and the amplifier sees a common-mode signal about twice its differential one. The tail node
follows that common mode through the input pair's gate capacitance, about 5 pF for the four LVT
units, and with only the tail source's output resistance to hold it, the common-mode current that
it returns reaches the output through the mirror load near the unity-gain frequency. Moving the
zero resistor, the Miller capacitor, the second stage's current or the mirror load's size each
changed the gain margin by 1 or 2 dB at most.

Fix
---

Two ``nfet_01v8`` gates of 10/18 um (about 3 pF) hold the tail node to VSS. The gain margin is
now 11.7 dB at ff_hot and 13.5 to 16.5 dB at the other corners, the phase margin 83 to 92 degrees,
and the start-up times did not change. A row of the second product holds the gain margin to at
least 10 dB at every corner.

The figures before the fix come from loop-gain and step runs of the macro with trial copies of the
bandgap on the schematic; those after it from ``signoff sim`` of the loop bench at each corner on
the commit that added the capacitors.
