* bias_core: delta-Vgs/R beta multiplier with low-voltage cascode mirrors

.subckt bias_core VDD VSS PWD PWDB PWDD PWDBD PCORE PBIAS NBIAS VCASP VCASN

* PWD squaring chain
xi1p PWDB PWD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ l = 0.5 keeps the off leakage low
xi1n PWDB PWD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi2p PWDD PWDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2n PWDD PWDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xi3p PWDBD PWDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi3n PWDBD PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* PMOS mirror and cascodes, LVT for headroom at 1.62 V
xmp1 p1 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VSG 0.67 V at 1 uA, 0.76 V at ss cold
xmp2 p2 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmp1
xmpc1 PCORE VCASP p1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VSG near 0.55 V leaves xmp1 0.35 V
xmpc2 NBIAS VCASP p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmpc1

* NMOS cascode on the K side only
xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ l = 2 for low DIBL, PCORE swings with VDD

* weak-inversion pair, K = 8
xm1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ plain diode, so NBIAS is held down while the loop is dead
xm2a n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ eight units of xm1 for K = 8
xm2b n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2c n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2d n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2e n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2f n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2g n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2h n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* core resistor, about 70 kOhm in unit segments, trimmed for 1 uA at tt
xr1 nr r1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ end dummy
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ end dummy

* cascode bias branches, about 0.5 uA each
xmvp1 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ l = 8 balances the loop cascodes (124 mV at ff hot) against xmp1 (207 mV at ss cold)
xmvp2 VCASP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half of xm1
xmvn1 VCASN PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of xmp1
xmvn2 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ VCASN near 0.83 V, room for the replica cascode at ss cold

* PBIAS replica, 2 uA
xmrc PBIAS VCASN nrep VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ cascode, since PBIAS follows VDD; wide for headroom
xmr1 nrep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ two units of xm1
xmr2 nrep NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmrp1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ four units of the output array's unit, since w = 3 and w = 6 fall in different model bins
xmrp2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmrp3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmrp4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* cascode gate decoupling against supply ripple above 1 MHz
xcvp VDD VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=7.4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 0.5 pF, all that the end of the PMOS row holds, and most of what 10 pF gives at 10 MHz
xcvn VSS VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=5 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 0.75 pF, all that the room beside the replica holds, and 1.2 us more on the keeper's start at ss cold with both

* power-down clamps
xsp1 PCORE PWDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, only leakage while running
xsp2 PBIAS PWDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsp3 VCASP PWDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsn1 NBIAS PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsn2 VCASN PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends bias_core
