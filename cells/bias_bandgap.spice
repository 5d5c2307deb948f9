* bias_bandgap: voltage-mode bandgap, PNPs 1:8, amplifier and kick taken from the running reference
* DRAFT of the first cut: ports and node names are fixed, sizes are still being chosen.

.subckt bias_bandgap VDD VSS VSSK PWDD PWDBD PCORE NBIAS VBG

* three matched PMOS branches, gates on VGM
xm1 ve1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20
xm2 ve2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20
xm3 VBG VGM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=20

* PNPs 1:8, and the output branch's own unit
xq1 VSS VSS ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS VSS e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 ve2 e2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2 VBG e3 VSS sky130_fd_pr__res_high_po w=0.35 l=1040

* amplifier: LVT PMOS pair, NMOS mirror load, NMOS common source, Miller capacitor
xmt s PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20
xpa da ve1 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20
xpb o1 ve2 s VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20
xna1 da da na1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xna2 na1 da na2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xna3 na2 da na3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xna4 na3 da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xnb1 o1 da nb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xnb2 nb1 da nb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xnb3 nb2 da nb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xnb4 nb3 da VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20
xcs VG o1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20
xml VG PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xcc VG cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz cz o1 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* loop-gain probe: 0 V between the amplifier's output and the branch gates
vlg VG VGM 0

* power-down: branches off, VBG at VSS
xpv VG PWDBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
xpo o1 PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xpz VBG PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5

* kick: a current mirrored from NBIAS pulls VG down while the threshold device xmc, gate on
* Q1's emitter, conducts; VSSK is the kick's own rail
xmc kx ve1 VG VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=1
xmk kx NBIAS VSSK VSS sky130_fd_pr__nfet_01v8 w=5 l=4

.ends bias_bandgap
