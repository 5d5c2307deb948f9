* bias_startup, written for the wire-load tests
C0 PCORE VSS 10e-15
C1 PCORE VDD 4e-15
C2 NBIAS VSS 10e-15
C3 NBIAS VDD 4e-15
C4 VCASP VSS 10e-15
C5 VCASP VDD 4e-15
C6 PWDD VSS 10e-15
C7 PWDD VDD 4e-15
C8 PWDBD VSS 10e-15
C9 PWDBD VDD 4e-15
