* flat macro, written for the wire-load tests
Cw0 pcore VSS 100e-15
Cw1 nbias VSS 100e-15
Cw2 vcasp VSS 100e-15
Cw3 vcasn VSS 1O0f
Cw4 xpath_pbias VSS 100e-15
Cw5 xpath_pbias_f VSS 100e-15
Cw6 pwdd VSS 100e-15
Cw7 pwdbd VSS 100e-15
Cw9 pcore nbias 20e-15
X1 pcore nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=1
