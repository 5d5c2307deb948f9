Keeper device at the edge of a model bin
========================================

The keeper was first drawn from ``pfet_01v8`` devices of w = 0.42 um and l = 20 um. At the ss
corner the kit's model for that bin has a negative Pclm, and ngspice stops with a fatal error at
the first operating point. The same device at w = 0.5 um simulates at every corner, so the keeper
uses w = 0.5 um. Each of its devices stays at l = 20 um, the last length bin, and the stack of 140
gives the length.
