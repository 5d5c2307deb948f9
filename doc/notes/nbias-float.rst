Dead after the 1 ms ramp at ss_cold
===================================

The first whole sign-off run on the schematic found the macro dead at the end of the 1 ms VDD
ramp at ss_cold, with 2.4 pA on the sources. The noise operating point at the same corner also
came out dead (4.8 nA), after ngspice had fallen back to its transient operating point.

The saved nodes of that ramp showed NBIAS at 0.81 V with no current in any branch. M1 had been
given an NMOS cascode of its own on VCASN, so that NBIAS was the top of a low-voltage cascode
diode. VCASN is generated from the loop and is zero while the loop is dead, so that cascode was
off and nothing held NBIAS down. The keeper's 100 gates were on NBIAS, and their channels
(about 8.5 pF) follow VDD during the ramp, so NBIAS rose with the supply. The threshold device saw a
high NBIAS and held CTRL low, the kick never fired, and this dead state was a DC solution.

M1 is now a plain diode, as the loop's headroom budget assumes, so NBIAS is pulled down whenever no
current flows and a high NBIAS does mean loop current. The keeper's gates were moved to VCASN,
which is a diode node as well. A ramp that couples into VCASN only turns the cascodes on early. In
the next sign-off run the 1 ms ramp settled before the 1.62 V crossing at every corner, the noise
operating point converged directly, and the start-up current was 2.1 nA at worst (ff_hot).
