* bias_startup: kick on PCORE and VCASP, shut off from NBIAS, with coupling cap and keeper

* ten keeper devices in series, high threshold; L = 20 um is the last model bin
.subckt bias_keeper_row TOP BOT G VDD
xk1 n1 G TOP VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ w = 0.42 has no working ss model at l = 20
xk2 n2 G n1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk3 n3 G n2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk4 n4 G n3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk5 n5 G n4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk6 n6 G n5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk7 n7 G n6 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk8 n8 G n7 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk9 n9 G n8 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xk10 BOT G n9 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends bias_keeper_row

.subckt bias_startup VDD VSS PWDD PWDBD PCORE VCASP NBIAS

* threshold device, a tenth of the loop's NMOS diode
xmt CTRL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.1 uA once the loop runs, pA of leakage when dead

* CTRL reset in power-down
xmr CTRL PWDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ l = 1 for low leakage on CTRL

* kick on PCORE and VCASP, enabled by PWDBD
xmk1 PCORE CTRL nk1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tens of uA with CTRL high, the loop starts in under 1 us
xme1 nk1 PWDBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wider than needed, so the kick is set by xmk1
xmk2 VCASP CTRL nk2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ weak on purpose, see below
xme2 nk2 PWDBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* A fast VCASP kick turns the output cascodes on within nanoseconds, and their channel charge
* then flows back out of the source pins (7.8 uA at ff hot with w = 2, l = 1). The weak kick
* spreads it over a few hundred nanoseconds, which costs nothing in start-up time.

* coupling from the PWD release and fast VDD ramps; top plate on CTRL
xcc CTRL PWDBD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, about 60% of the PWDBD edge against CTRL's own 20 fF

* keeper, 150 x 20 um long, gates on VSS
* A gate on VSS cannot be pulled along a supply ramp, so the keeper is as strong with the loop
* dead as running. Its speed from a dead loop comes from the small CTRL capacitance, and it is
* never cut off, so the stack stays charged through power-down. The high threshold gives the
* least current for the length that fits the block. After a power-up from 0 V the stack draws
* its channel charge from VDD for about a millisecond, which adds to the start-up current until
* then.
xkr1 VDD k1 VSS VDD bias_keeper_row $ 1.5 nA at ss cold; 6.7 nA at ff hot on the schematic, under 10 nA with the bandgap's kick
xkr2 k1 k2 VSS VDD bias_keeper_row
xkr3 k2 k3 VSS VDD bias_keeper_row
xkr4 k3 k4 VSS VDD bias_keeper_row
xkr5 k4 k5 VSS VDD bias_keeper_row
xkr6 k5 k6 VSS VDD bias_keeper_row
xkr7 k6 k7 VSS VDD bias_keeper_row
xkr8 k7 k8 VSS VDD bias_keeper_row
xkr9 k8 k9 VSS VDD bias_keeper_row
xkr10 k9 k10 VSS VDD bias_keeper_row
xkr11 k10 k11 VSS VDD bias_keeper_row
xkr12 k11 k12 VSS VDD bias_keeper_row
xkr13 k12 k13 VSS VDD bias_keeper_row
xkr14 k13 k14 VSS VDD bias_keeper_row
xkr15 k14 CTRL VSS VDD bias_keeper_row

* bypass from the first row to CTRL while the stack charges
* A stack that is not charged yet passes no current to CTRL for hundreds of microseconds. k1
* charges within a few, ahead of k2, so this device lifts CTRL meanwhile; once the stack is
* charged k1 sits only millivolts above k2 and it is off.
xkf CTRL k2 k1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ leaks pA once the stack is charged

.ends bias_startup
