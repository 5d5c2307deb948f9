Output units in another model bin than the replica
==================================================

For the common-centroid rows, each 1 uA source was split into two units of w = 3 um, and the
reference into four. The replica diode in bias_core was still two devices of w = 6 um. The kit
bins pfet_01v8 by width, and w = 3 and w = 6 fall in different bins with different thresholds, so
the mirror from PBIAS to the outputs was no longer 1:1. ``startup_pwd`` on the schematic gave
1.696 uA at ff_hot and 1.354 uA at ff, 27 C, where the same macro with w = 6 units gave 1.463 and
1.145 uA.

The replica is now four units of the same w = 3, l = 7.5 um device, and the same runs gave
1.472 uA at ff_hot and 1.157 uA at ff, 27 C. Every mirror pair in the macro now uses one unit
device on both sides.
