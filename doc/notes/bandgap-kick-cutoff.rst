Bandgap kick cut off through VG
===============================

The first kick of the bandgap was a current mirrored from NBIAS (``nfet_01v8``, 5/4 um, about
0.5 uA) that pulled VG down through a PMOS switch whose gate sat on Q1's emitter and whose source
sat on VG. The switch was meant to open once VEB rose above VG less its threshold. At ss_hot the
kick stalled: VG came down only to about 0.94 V, which is Q1's dead-state VEB (0.06 V) plus the
switch's VSG at the current of the second stage's load. The branch sources (``pfet_01v8``) need VG
below about 0.77 V at 1.62 V to conduct, so the kick let go before the bandgap had any current, and
VBG settled 131.5 us after the PWD release. With the switch in its own well, source and body on VG,
it settled in 100.1 us, still at the limit. A low-threshold switch was no way out, because in the
running state VG sits only 0.37 V above VEB at ff_hot, and such a switch would leak there.

Cause
-----

A switch between VG and the kick compares VEB with VG, whose level follows the branch sources'
threshold and the supply. The margin between the dead and the running state then depends on two
thresholds of different devices and is lost at the slow and hot corner.

Fix
---

The kick is now an NMOS (``xmk``, 0.5/2 um) from VG to the kick's own rail, whose gate node is
pulled up by twelve long LVT PMOS in series with their gates on PCORE (1 to 3 nA), and pulled down
by the threshold device ``xmd`` (``nfet_01v8``, 4/1 um) with its gate on Q1's emitter. The gate of
the kick can rise to VDD, so the kick is strong at every corner, and ``xmd`` compares VEB with a
fixed NMOS threshold, well below the running VEB at every corner. Its price is the stack's steady
current, which the summed start-up current row holds.

On the first cut the bandgap also starts with its kick left open, at every corner, on the 10 us
ramp and after a PWD release (bench ``vbg_stuck``). The amplifier takes its bias from the running
reference, and at any current below the running one it sees Q1's emitter above the top of R1 by
about UT ln 8, so it drives the branches on by itself. The kick stays as the guard against a zero
state that these runs do not reach.

The figures above come from transients of the macro with trial copies of the bandgap on the
schematic, at the sign-off's corner settings with no mismatch, before the first cut was committed.
