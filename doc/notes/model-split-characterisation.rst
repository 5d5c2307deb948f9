Failures in the model's block-by-block characterisation
=======================================================

The model bench takes each parameter of the model from one block alone. The loop's delay, the
replica's settled drive, its small-signal resistance and its slew come from bias_core with
bias_startup, with the replica loaded by the filter's capacitance (the filter's resistor shorted).
The filter's time constant comes from bias_filter loaded by bias_outputs, driven through the
replica's Thevenin equivalent (its settled drive behind its measured resistance). The output fits
come from bias_outputs. Three faults in the slew fit showed up while this was brought up. The
first two were seen in runs of ``signoff sim signoff/sitter_bias.toml model`` on the working tree
before commit ec64f5c, and the third in ``signoff run signoff/sitter_bias.toml -j 2 --only spec``
on commit 7a37f50. None reached a committed figure.

Slew read from the kick's surge
-------------------------------

The first version took the slew as the fastest rise of the drive over 0.5 us, as the fit on the
whole chain had done, and read 0.81 V/us at tt. That is four times the replica's 2 uA over the
filter's capacitance. At the release the kick lifts NBIAS to 0.85 V for about 0.2 us, and the
replica's surge pulls the bare capacitance to a quarter of the settled drive within that time. In
the macro the filter's resistor limits the same surge to a few microamps, so PBIAS_F never sees
it. The slew is now the slope of a straight line fitted to the drive between 50 and 70% of its
settled value, after the surge and before the replica diode turns on.

Fit span inside the surge at ff_hot
-----------------------------------

The fitted span first began at 40% of the settled drive. At ff_hot the surge carries the drive to
about 38%, and at 40% the drive still rose at 0.39 V/us against 0.30 V/us on the straight part.
The span now begins at 50%. From 50 to 70% the local slope stays within 3% of the fitted one at
every corner.

Too few samples in the span at ff_hot
-------------------------------------

With the span narrowed, the sign-off's run stopped the bench at ff_hot: only 7 samples lay between
50 and 70% of the drive, against the 10 that the fit asks for. The drive crosses that span in
0.75 us there, and the loop's release ran with a maximum step of 100 ns. That run now takes a
maximum step of 20 ns, which gives about 37 samples in the span at ff_hot.

One harness for both events
---------------------------

The release and the ramp first had a harness each, which repeated the model's parameter list. They
were merged into one module that takes the event as a parameter. A string parameter compared with
``"pwd"`` made Icarus 13 abort while elaborating (an assertion in its expression evaluator on
strings of unequal length), so the event is a bit (``RAMP``). The model bench gave the same
figures to the last digit at all five corners before and after the merge.

The model on the fast ramp
--------------------------

This is not a failure, since the row holds at every corner, but it is the cause of most of the
model's error on the 10 us ramp. The model settles 0.6 to 1.1 us before the transistors there,
while it agrees within 0.5% on the PWD release. VDD_ON comes from a 100 us ramp of the core, on
which NBIAS reaches 90% of its final value as VDD passes 0.61 to 0.93 V over the corners. On the
10 us ramp the macro's NBIAS gets there about 1 us later, at 0.81 to 1.09 V, because near its start
level the loop is far slower than the 32 to 73 ns that LOOP_DELAY measures at the full supply. The
model waits only LOOP_DELAY, so its drive runs about 1 us ahead of the macro's over the whole
approach. The equation was kept, since the error is small against the 20% of the row. A loop
delay that grows as the supply falls would remove it.
