* bias_outputs, written for the wire-load tests
C0 VCASP VSS 10e-15
C1 VCASN VSS 10e-15
C2 PBIAS_F VSS 10e-15
C3 PWDD VSS 10e-15
