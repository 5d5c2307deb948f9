* bias_bandgap: voltage-mode bandgap, PNPs 1:8, amplifier and kick biased from the running reference

.subckt bias_bandgap VDD VSS VSSK PWDD PWDBD PCORE VBG

* branch sources
xm1 ve1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=20 $ strong inversion and 320 um2 for about 0.25% matching; w = 16 keeps xm3 saturated at 1.62 V, 125 C
xm2 ve2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=20
xm3 VBG VGM VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=20

* PNPs
xq1 VSS VSS ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units, each with its own mismatch
xq2b VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS e3 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ output branch, the same unit as xq1

* R1, delta VEB across it
xr1_1 ve2 r1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20.6 kOhm units, R1 near 103 kOhm, 0.52 uA a branch at 27 C
xr1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr1_5 r1_4 e2 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* R2, VBG above xq3
xr2_1 VBG r2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 54 units against R1's 5, the flattest VBG from -40 to 125 C at tt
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
xr2_46 r2_45 r2_46 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_47 r2_46 r2_47 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_48 r2_47 r2_48 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_49 r2_48 r2_49 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_50 r2_49 r2_50 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_51 r2_50 r2_51 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_52 r2_51 r2_52 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_53 r2_52 r2_53 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xr2_54 r2_53 e3 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* amplifier input pair and tail
* The branch sources drive both inputs mostly in common mode, and the tail node follows them
* through the pair's gate capacitance, which left a gain margin of only 4 dB at ff_hot. The
* capacitors hold the tail node above the unity-gain frequency.
xmt s PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=20 $ 0.2 uA; with xcc it sets the slew rate, and so the start-up time
xct1 VSS s VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=18 $ 3 pF on the tail node in two gates
xct2 VSS s VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=18
xpa1 da ve1 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 $ LVT for headroom at ss, -40 C with VEB near 0.79 V; two units a side, 1200 um2, for about 0.45 mV of offset
xpa2 da ve1 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20
xpb1 o1 ve2 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20
xpb2 o1 ve2 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20

* mirror load, four in series a side
xna1 da da na1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20 $ LVT keeps da low enough for the pair at ff, 125 C; long for a low share of the offset
xna2 na1 da na2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xna3 na2 da na3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xna4 na3 da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xnb1 o1 da nb1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xnb2 nb1 da nb2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xnb3 nb2 da nb3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20
xnb4 nb3 da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=20

* second stage and compensation
xcs VG o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=20 $ the load's current density at 0.25 uA, so o1 sits at da and the systematic offset stays near 0.1 mV
xml VG PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 $ a quarter of xmp1, 0.25 uA
xcc VG cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.25 pF, unity gain near 55 kHz at tt
xrz1 cz z1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 1 MOhm in ten pieces, a left-half-plane zero near the unity-gain frequency
xrz2 z1 z2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz3 z2 z3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz4 z3 z4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz5 z4 z5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz6 z5 z6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz7 z6 z7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz8 z7 z8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz9 z8 z9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz10 z9 o1 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* loop-gain probe, 0 V
vlg VG VGM 0

* power-down
xpv VG PWDBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
xpo o1 PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xpz VBG PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 $ l = 1 for low leakage from VBG at 125 C

* kick from the reference, shut off by xq1's VEB
xks1 k1 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 $ twelve in series, 1 to 3 nA, the only steady current of the kick
xks2 k2 PCORE k1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks3 k3 PCORE k2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks4 k4 PCORE k3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks5 k5 PCORE k4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks6 k6 PCORE k5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks7 k7 PCORE k6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks8 k8 PCORE k7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks9 k9 PCORE k8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks10 k10 PCORE k9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks11 k11 PCORE k10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xks12 kick PCORE k11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xmd kick ve1 VSSK VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ takes the stack's current at a VEB well below its running value at every corner
xmk VG kick VSSK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 $ pulls VG down while xmd is off
xkr kick PWDD VSSK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5

.ends bias_bandgap
