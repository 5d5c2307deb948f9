* bias_core, written for the wire-load tests
C0 PCORE VSS 10e-15
C1 NBIAS VSS 10e-15
C2 VCASP VSS 10e-15
C3 VCASN VSS 10e-15
C4 PBIAS VSS 10e-15
C5 PWDD VSS 10e-15
C6 PWDBD VSS 10e-15
