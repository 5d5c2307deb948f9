* bias_outputs, written for the wire-load tests
C0 VCASP VSS 10e-15
C1 VCASP VDD 4e-15
C2 VCASN VSS 10e-15
C3 VCASN VDD 4e-15
C4 PBIAS_F VSS 10e-15
C5 PBIAS_F VDD 4e-15
C6 PWDD VSS 10e-15
C7 PWDD VDD 4e-15
