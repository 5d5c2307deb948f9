* bias_startup: kick on PCORE and VCASP, shut off from NBIAS, with coupling cap and keeper

* ten keeper devices in series; L = 20 um is the last model bin
.subckt bias_keeper_row TOP BOT G VDD
xk1 n1 G TOP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ w = 0.42 has no working ss model at l = 20
xk2 n2 G n1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk3 n3 G n2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk4 n4 G n3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk5 n5 G n4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk6 n6 G n5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk7 n7 G n6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk8 n8 G n7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk9 n9 G n8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk10 BOT G n9 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends bias_keeper_row

.subckt bias_startup VDD VSS PWDD PWDBD PCORE VCASP NBIAS VCASN

* threshold device, a tenth of the loop's NMOS diode
xmt CTRL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.1 uA once the loop runs, pA of leakage when dead

* CTRL reset in power-down
xmr CTRL PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ l = 1 for low leakage on CTRL

* kick on PCORE and VCASP, enabled by PWDBD
xmk1 PCORE CTRL nk1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tens of uA with CTRL high, the loop starts in under 1 us
xme1 nk1 PWDBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wider than needed, so the kick is set by xmk1
xmk2 VCASP CTRL nk2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xme2 nk2 PWDBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* coupling from the PWD release and fast VDD ramps; top plate on CTRL
xcc CTRL PWDBD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against about 30 fF on CTRL, so CTRL follows PWDBD

* keeper, 100 x 20 um long, cut off in power-down
* Its gates go to VCASN, not NBIAS: about 8.5 pF of channel follows VDD on a ramp and would
* lift NBIAS, which the threshold device reads as a running loop.
xkc kt PWDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ switch only
xkr1 kt k1 VCASN VDD bias_keeper_row $ a few nA with VCASN low, 2.1 nA at most once the loop runs (ff_hot)
xkr2 k1 k2 VCASN VDD bias_keeper_row
xkr3 k2 k3 VCASN VDD bias_keeper_row
xkr4 k3 k4 VCASN VDD bias_keeper_row
xkr5 k4 k5 VCASN VDD bias_keeper_row
xkr6 k5 k6 VCASN VDD bias_keeper_row
xkr7 k6 k7 VCASN VDD bias_keeper_row
xkr8 k7 k8 VCASN VDD bias_keeper_row
xkr9 k8 k9 VCASN VDD bias_keeper_row
xkr10 k9 CTRL VCASN VDD bias_keeper_row

.ends bias_startup
