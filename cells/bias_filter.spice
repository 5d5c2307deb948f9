* bias_filter: 500 kOhm and 10 pF on PBIAS, corner near 32 kHz

.subckt bias_filter VDD VSS PBIAS PBIAS_F

* 20 segments of 24.9 kOhm, a dummy at each end
xr1 PBIAS f1 VSS sky130_fd_pr__res_high_po w=0.35 l=24 $ narrowest body, 1 kOhm/um
xr2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr4 f3 f4 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr5 f4 f5 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr6 f5 f6 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr7 f6 f7 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr8 f7 f8 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr9 f8 f9 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr10 f9 f10 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr11 f10 f11 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr12 f11 f12 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr13 f12 f13 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr14 f13 f14 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr15 f14 f15 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr16 f15 f16 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr17 f16 f17 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr18 f17 f18 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr19 f18 f19 VSS sky130_fd_pr__res_high_po w=0.35 l=24
xr20 f19 PBIAS_F VSS sky130_fd_pr__res_high_po w=0.35 l=24
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24

* 8 x 1.25 pF to VDD; top plate on PBIAS_F, bottom plate on the quiet supply
xc1 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 2 fF/um2
xc2 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc3 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc4 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc5 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc6 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc7 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc8 PBIAS_F VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias_filter
