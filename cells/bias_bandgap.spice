* bias_bandgap: voltage-mode bandgap, PNPs 1:48, amplifier biased from the running reference

.subckt bias_bandgap VDD VSS VSSK PWDD PCORE VBG

* branch sources
xm1 ve1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ W/L of 1.25 keeps xm3 saturated at 1.62 V, 125 C, ss; 80 um2 each
xm2 ve2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3 VBG VGM VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58

* PNPs
xq1 VSS VSS ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1, one unit
xq2_1 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 48 units, each with its own mismatch: ln 48 cuts R2/R1, and with it the amplifier's noise and offset on VBG, to 5.75
xq2_2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_9 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_25 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_26 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_27 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_28 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_29 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_30 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_34 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_35 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_36 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_37 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_38 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_39 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_40 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_41 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_42 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_43 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_44 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_45 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_46 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_47 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_48 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ output branch, the same unit as Q1

* R1, delta VEB across it
xr1_1 ve2 r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20.6 kOhm units, R1 near 165 kOhm, 0.62 uA a branch at 27 C
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_5 r1_4 r1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_6 r1_5 r1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_7 r1_6 r1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_8 r1_7 e2 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* R2, VBG above xq3
xr2_1 VBG r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 46 units against R1's 8, the flattest VBG from -40 to 125 C at tt
xr2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_4 r2_3 r2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_5 r2_4 r2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_6 r2_5 r2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_7 r2_6 r2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_8 r2_7 r2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_9 r2_8 r2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_10 r2_9 r2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_11 r2_10 r2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_12 r2_11 r2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_13 r2_12 r2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_14 r2_13 r2_14 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_15 r2_14 r2_15 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_16 r2_15 r2_16 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_17 r2_16 r2_17 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_18 r2_17 r2_18 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_19 r2_18 r2_19 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_20 r2_19 r2_20 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_21 r2_20 r2_21 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_22 r2_21 r2_22 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_23 r2_22 r2_23 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_24 r2_23 r2_24 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_25 r2_24 r2_25 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_26 r2_25 r2_26 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_27 r2_26 r2_27 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_28 r2_27 r2_28 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_29 r2_28 r2_29 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_30 r2_29 r2_30 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_31 r2_30 r2_31 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_32 r2_31 r2_32 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_33 r2_32 r2_33 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_34 r2_33 r2_34 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_35 r2_34 r2_35 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_36 r2_35 r2_36 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_37 r2_36 r2_37 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_38 r2_37 r2_38 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_39 r2_38 r2_39 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_40 r2_39 r2_40 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_41 r2_40 r2_41 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_42 r2_41 r2_42 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_43 r2_42 r2_43 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_44 r2_43 r2_44 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_45 r2_44 r2_45 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_46 r2_45 e3 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* amplifier input pair and tail
* The pair's n-well is its own source. With the well on VDD the tail node followed VDD
* through the body effect, about 0.17 V/V, and its capacitance turned that into a
* supply-dependent current in the pair.
xmt s PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 0.36 uA at tt from the reference
xct1 VSS s VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=18 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 3 pF on the tail node in two gates, for phase margin
xct2 VSS s VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=18 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpa1 da ve1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ LVT for the tail's headroom at ss, -40 C with VEB near 0.79 V; L = 5 keeps the gate capacitance on the emitters low
xpa2 da ve1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpb1 o1 ve2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpb2 o1 ve2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* mirror load, three in series a side
xna1 da da na1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ low gm for low noise, yet da low enough for the pair at ff, 125 C
xna2 na1 da na2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xna3 na2 da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnb1 o1 da nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnb2 nb1 da nb2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnb3 nb2 da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58

* output stage: xcs sinks the diode's current, so VG is referenced to VDD at every frequency
xcs VG o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.8 l=20 as=2.262 ad=2.262 ps=16.18 pd=16.18 $ the load's current density, so o1 sits at da
xml VG VG VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=8 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ diode, 0.75 of a source
xcc o1 VSS sky130_fd_pr__cap_mim_m3_1 w=60.0 l=60.0 $ about 7.2 pF, dominant pole on o1, unity gain near 70 kHz at tt

* A standing share of the diode's current, about 30 nA, taken from the load mirror. After a
* release the inputs can sit a few mV apart, charged up by the tail node, and the amplifier
* then barely moves; with some tens of nA in the branches Q1's emitter sits UT ln 48 above
* the top of R1 and the amplifier turns the branches on. The diode's current is set by the
* loop, so this costs no current once the bandgap runs.
xtr1 VG da tr1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtr2 tr1 da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* loop-gain probe, 0 V
vlg VG VGM 0

* power-down: xcs off through o1, and VBG to VSS; VG then rests where the diode carries no current
xpo o1 PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpz VBG PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ l = 1 for low leakage from VBG at 125 C

* kick from the reference, shut off by xq1's VEB
xks1 k1 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ twelve in series, 1 to 3 nA, the only steady current of the kick
xks2 k2 PCORE k1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks3 k3 PCORE k2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks4 k4 PCORE k3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks5 k5 PCORE k4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks6 k6 PCORE k5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks7 k7 PCORE k6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks8 k8 PCORE k7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks9 k9 PCORE k8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks10 k10 PCORE k9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks11 k11 PCORE k10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xks12 kick PCORE k11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmd kick ve1 VSSK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ fires below about 0.36 V of VEB at 125 C and 0.50 V at -40 C, at least 86 mV above the dead-state VEB at every corner
xmk VG kick VSSK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pulls VG down while xmd is off
xkr kick PWDD VSSK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends bias_bandgap
