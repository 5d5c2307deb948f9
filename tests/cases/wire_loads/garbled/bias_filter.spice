* bias_filter, written for the wire-load tests
C0 PBIAS VSS 10e-15
C1 PBIAS VDD 4e-15
C2 PBIAS_F VSS 10e-15
C3 PBIAS_F VDD 4e-15
