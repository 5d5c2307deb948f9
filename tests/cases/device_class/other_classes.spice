* a thick-oxide keeper device, a native high-voltage NMOS and a thick-oxide primitive
.subckt mixed VDD VSS A B
* thick oxide
xk1 A VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20
xn1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1

* the model on a continuation line
X3 B B VSS VSS
+ sky130_fd_pr__nfet_05v0_nvt w=1 l=1
M1 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends mixed
