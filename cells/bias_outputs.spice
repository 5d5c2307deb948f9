* bias_outputs: two cascoded 1 uA sources and two cascoded 1 uA sinks

.subckt bias_outputs VDD VSS PWDD PBIAS_F VCASP VCASN ISRC0 ISRC1 ISNK0 ISNK1

* PMOS array: two sources, the 2 uA sink reference, dummies at the ends
xms0 s0 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 45 um2 at Vov near 0.2 V for 1.5% matching and low 1/f
xms1 s1 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmf1 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ two units for the 2 uA reference
xmf2 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmpd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmpd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=7.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* PMOS cascodes, LVT
xmsc0 ISRC0 VCASP s0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the loop cascodes, leaves xms0 about 0.35 V
xmsc1 ISRC1 VCASP s1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmfc NBIAS_F VCASP sf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ double width at double current

* NMOS array: sink diode, two sinks, dummies at the ends
xmd1 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 20 um2 at Vov near 0.2 V
xmd2 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmk0 k0 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmk1 k1 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmnd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmnd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 as=0.725 ad=0.725 ps=5.58 pd=5.58

* NMOS cascodes; the diode side closes at NBIAS_F
xmdc NBIAS_F VCASN kd VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ double width at double current
xmkc0 ISNK0 VCASN k0 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ leaves the sinks about 0.3 V of drain voltage
xmkc1 ISNK1 VCASN k1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* NBIAS_F clamp in power-down
xsn NBIAS_F PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, only leakage while running

.ends bias_outputs
