Self-start without the start-up at 125 C
========================================

The stuck bench ramps VDD in 10 us from zero initial conditions with bias_startup left out, and
reports the largest output current within 100 us of the 1.62 V crossing. At tt, ff_cold and
ss_cold the macro stays dead (0.04% of 1 uA at worst). At ff_hot the outputs pass 1% of 1 uA 24 us
after the crossing and reach 146%, and at ss_hot they pass it 73 us after the crossing. These
figures come from the whole sign-off run on the schematic netlists of commit 2158639.

Only the two corners at 125 C start by themselves. There the subthreshold leakage of the K-side
NMOS devices (eight units of w = 10 um, l = 4 um, and their cascode) pulls PCORE down faster than
the off PMOS diode can hold it up. PCORE then mirrors that leakage into M1, and the loop gain of
K = 8 at low current does the rest. This is the expected physics of a beta multiplier whose dead
state is held only by leakage. No device is added only to hold the dead state, because such a
device would have to leak a growing current into PCORE at 125 C while the reference runs.

The row stays unmet at ff_hot and ss_hot and is listed as open with this analysis. The attempts on
it are recorded below as they are made.

Attempts
--------

None yet. The first cut leaves the K side as sized for matching and leakage of the threshold
device.
