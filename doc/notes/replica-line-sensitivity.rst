Replica current moved with the supply
=====================================

The first cut fed the PBIAS replica diode from a plain NMOS mirror of NBIAS. PBIAS sits one VSG
below VDD, so the drain of that mirror moves one to one with the supply. In weak inversion its
output conductance is large, and an operating point of bias_core at 1.62, 1.8 and 1.98 V (tt,
schematic, before the fix) showed the replica current rising by 4.2% over the 0.36 V, about
12 %/V. The limit is 3 %/V for the whole macro. A longer channel did not help much: at L = 8 um the
same run still gave 6.4 %/V, because the drain conductance here is not a short-channel effect.

We cascoded the replica sink from VCASN (``xmrc``). That needs headroom below PBIAS, which is only
0.37 V at ss_cold and 1.62 V, so VCASN was raised from 0.71 V to about 0.83 V (the VCASN diode went
from w = 2, l = 10 to w = 1, l = 15). This also lifts the drain voltage of the K side from 0.13 V to
0.22 V, which had been making the loop itself move by 1.9 %/V. After the fix the same operating
points gave 0.3 %/V for the replica at tt, and the line row of the sign-off gives 1.4 %/V at worst
(ss_cold).
