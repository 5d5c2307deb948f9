* a kit inductor, a kind the check does not know
.subckt coil A B
x1 A B sky130_fd_pr__ind_05_220
.ends coil
