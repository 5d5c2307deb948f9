* bias_filter, written for the wire-load tests
C0 PBIAS VSS 10e-15
C1 PBIAS_F VSS 10e-15
