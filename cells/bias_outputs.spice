* bias_outputs: two cascoded 1 uA sources and two cascoded 1 uA sinks

.subckt bias_outputs VDD VSS PWDD PBIAS_F VCASP VCASN ISRC0 ISRC1 ISNK0 ISNK1

* PMOS array, common-centroid row D F A B F F B A F D of equal units
xmf1 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 45 um2 for each 1 uA at Vov near 0.2 V, for 1.5% matching and low 1/f
xms0a s0 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ two units a source
xms1a s1 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmf2 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ four units for the 2 uA reference
xmf3 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xms1b s1 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xms0b s0 PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmf4 sf PBIAS_F VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ end dummies
xmpd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* PMOS cascodes, LVT
xmsc0 ISRC0 VCASP s0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the loop cascodes, leaves xms0 about 0.35 V
xmsc1 ISRC1 VCASP s1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmfc NBIAS_F VCASP sf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ double width at double current

* NMOS array, common-centroid row D G A B G G B A G D of equal units
xmd1 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ 20 um2 for each 1 uA at Vov near 0.2 V
xmk0a k0 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ two units a sink
xmk1a k1 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xmd2 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ four units for the 2 uA diode
xmd3 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xmk1b k1 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xmk0b k0 NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xmd4 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xmnd1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ end dummies
xmnd2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08

* NMOS cascodes; the diode side closes at NBIAS_F
xmdc NBIAS_F VCASN kd VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ double width at double current
xmkc0 ISNK0 VCASN k0 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ leaves the sinks about 0.3 V of drain voltage
xmkc1 ISNK1 VCASN k1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* NBIAS_F clamp in power-down
xsn NBIAS_F PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, only leakage while running

.ends bias_outputs
