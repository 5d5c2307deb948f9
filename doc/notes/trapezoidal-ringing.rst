Ringing hold currents at the ff corners
=======================================

In the first runs of the PWD release at ff_hot and ff_cold, the output currents never settled
within 1%. Over the whole run they swung by about 0.4 uA, and the final values of the 10 ns and the
1 us release differed by 0.5%. The samples alternated at every time step (200 ns) between two
values, so this was the trapezoidal integrator ringing in the current of the ideal hold sources,
not an oscillation of the circuit. Trapezoidal integration does not damp that mode once an edge
has excited it.

Every simulation of the sign-off now uses Gear integration (``method=gear`` in the configuration).
The same release then settles in 30 us at both ff corners.
