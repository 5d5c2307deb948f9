Output current centred between ss and ff at 27 C
================================================

The stretch row on process spread asks for every output within 15% of 1 uA at 27 C over the
process corners. After the repairs above, ``startup_pwd`` on the schematic gave 1.157 uA at ff,
27 C (0.6% over 1.15 uA) and 0.903 uA at ss, 27 C, with 1.005 uA at tt. The middle of that range is
1.03 uA, so the core resistor segments went from l = 7.7 to 7.9 um, about 2.5% more resistance. The
same runs then gave 0.878 uA at ss, 1.128 uA at ff and 0.980 uA at tt, so the margins are 3.3%,
1.9% and 3.2% against 0.85, 1.15 and 0.95 uA.
