* flat macro, written for the wire-load tests
Cw0 pcore VSS 100e-15
Cw1 nbias VSS 100e-15
Cw2 vcasp VSS 100e-15
Cw3 vcasn VSS 100e-15
Cw4 xpath_pbias VSS 100e-15
Cw5 xpath_pbias_f VSS 100e-15
Cw6 pwdd VSS 100e-15
Cw7 pwdbd VSS 100e-15
Cw8 pcore VDD 40e-15
Cw9 nbias VDD 40e-15
Cw10 vcasp VDD 40e-15
Cw11 vcasn VDD 40e-15
Cw12 xpath_pbias VDD 40e-15
Cw13 xpath_pbias_f VDD 500e-15
Cw14 pwdd VDD 40e-15
Cw15 pwdbd VDD 40e-15
Cw16 pcore nbias 20e-15
Cw17 vcasp vcasn 0.04e-15
Cw18 xpath_pbias PWD 6e-15
Cw19 nbias xpath_xcore_nr 12e-15
X1 pcore nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=1
