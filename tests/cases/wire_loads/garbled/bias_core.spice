* bias_core, written for the wire-load tests
C0 PCORE VSS 10e-15
C1 PCORE VDD 4e-15
C2 NBIAS VSS 10e-15
C3 NBIAS VDD 4e-15
C4 VCASP VSS 10e-15
C5 VCASP VDD 4e-15
C6 VCASN VSS 10e-15
C7 VCASN VDD 4e-15
C8 PBIAS VSS 10e-15
C9 PBIAS VDD 4e-15
C10 PWDD VSS 10e-15
C11 PWDD VDD 4e-15
C12 PWDBD VSS 10e-15
C13 PWDBD VDD 4e-15
C14 PCORE NBIAS 5e-15
C15 NBIAS nr 12e-15
