* every MOS device of the 1.8 V family, with the other kit devices the blocks use
.subckt pair A B VDD VSS
xn A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ a comment after the device
xnl B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xp A A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
xpl B B VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=1
xph B A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20
.ends pair

.subckt top VDD VSS OUT
x1 OUT mid VDD VSS pair
xr mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
xc OUT VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xq VSS VSS OUT sky130_fd_pr__pnp_05v5_W3p40L3p40
c1 OUT VSS 1f
.ends top
