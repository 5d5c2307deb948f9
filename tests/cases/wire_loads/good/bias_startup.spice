* bias_startup, written for the wire-load tests
C0 PCORE VSS 10e-15
C1 NBIAS VSS 10e-15
C2 VCASP VSS 10e-15
C3 PWDD VSS 10e-15
C4 PWDBD VSS 10e-15
