Attempt 1: Stack of pfet_01v8_hvt, 14 rows, start-up current read as released
=============================================================================

A record of one attempt at a keeper of 1.8 V devices only in bias_startup, in place of the ten
rows of ten thick-oxide ``pfet_g5v0d10v5`` (0.5/20 um) of commit e7eb9e4. Each attempt reads, on
the schematics with no mismatch, the start-up current after the PWD release and after the
power-up at ff_hot and ff_cold on both products, and the keeper row and the start-up rows at
ss_cold. The limits are the specification's start-up circuit current (10 nA), which
sitter_bias_vbg also holds with the bandgap's kick added, and its start-up time (100 us).

Change
------

The keeper's 100 thick-oxide devices become 140 ``pfet_01v8_hvt`` devices of 0.5/20 um, 14 rows of
ten. The high threshold gives the least current for a given length among the 1.8 V PMOS, and 14
rows is about what fits the block's outline at the thin-oxide row pitch. The coupling capacitor
(4 x 4 um) and the bypass ``xkf`` stay as they are. The start-up current bench is the released
one, which reads both cases 160 to 170 us after their event.

The keeper bench sets the second stack's nodes to VSS under the extracted netlist's flat names;
for these runs on the schematic the diff gives them the schematic's names. The change as a
unified diff against commit e7eb9e4:

.. code-block:: diff

   diff --git a/benches/keeper.sp b/benches/keeper.sp
   index edf1faa..0b42f3d 100644
   --- a/benches/keeper.sp
   +++ b/benches/keeper.sp
   @@ -30,21 +30,22 @@ vmf1 half_bypass esnk1 0
    .ic v(xbypass.pcore)={vdd} v(xbypass.vcasp)={vdd} v(xbypass.nbias)=0 v(xbypass.vcasn)=0 v(xbypass.xstart.ctrl)=0
    .ic v(xbypass.xpath.pbias)={vdd} v(xbypass.xpath.pbias_f)={vdd}
    
   -* Every node of the second keeper stack starts at VSS. The row nodes carry the extracted
   -* netlist's flat names (xkr1/n1 is xkr1_n1), which the sign-off does not map from the
   -* schematic's at this depth, so this deck runs on the extracted bias_startup only.
   -.ic v(xbypass.xstart.k1)=0 v(xbypass.xstart.k2)=0 v(xbypass.xstart.k3)=0 v(xbypass.xstart.k4)=0 v(xbypass.xstart.k5)=0 v(xbypass.xstart.k6)=0 v(xbypass.xstart.k7)=0
   -.ic v(xbypass.xstart.k8)=0 v(xbypass.xstart.k9)=0
   -.ic v(xbypass.xstart.xkr1_n1)=0 v(xbypass.xstart.xkr1_n2)=0 v(xbypass.xstart.xkr1_n3)=0 v(xbypass.xstart.xkr1_n4)=0 v(xbypass.xstart.xkr1_n5)=0 v(xbypass.xstart.xkr1_n6)=0 v(xbypass.xstart.xkr1_n7)=0 v(xbypass.xstart.xkr1_n8)=0 v(xbypass.xstart.xkr1_n9)=0
   -.ic v(xbypass.xstart.xkr2_n1)=0 v(xbypass.xstart.xkr2_n2)=0 v(xbypass.xstart.xkr2_n3)=0 v(xbypass.xstart.xkr2_n4)=0 v(xbypass.xstart.xkr2_n5)=0 v(xbypass.xstart.xkr2_n6)=0 v(xbypass.xstart.xkr2_n7)=0 v(xbypass.xstart.xkr2_n8)=0 v(xbypass.xstart.xkr2_n9)=0
   -.ic v(xbypass.xstart.xkr3_n1)=0 v(xbypass.xstart.xkr3_n2)=0 v(xbypass.xstart.xkr3_n3)=0 v(xbypass.xstart.xkr3_n4)=0 v(xbypass.xstart.xkr3_n5)=0 v(xbypass.xstart.xkr3_n6)=0 v(xbypass.xstart.xkr3_n7)=0 v(xbypass.xstart.xkr3_n8)=0 v(xbypass.xstart.xkr3_n9)=0
   -.ic v(xbypass.xstart.xkr4_n1)=0 v(xbypass.xstart.xkr4_n2)=0 v(xbypass.xstart.xkr4_n3)=0 v(xbypass.xstart.xkr4_n4)=0 v(xbypass.xstart.xkr4_n5)=0 v(xbypass.xstart.xkr4_n6)=0 v(xbypass.xstart.xkr4_n7)=0 v(xbypass.xstart.xkr4_n8)=0 v(xbypass.xstart.xkr4_n9)=0
   -.ic v(xbypass.xstart.xkr5_n1)=0 v(xbypass.xstart.xkr5_n2)=0 v(xbypass.xstart.xkr5_n3)=0 v(xbypass.xstart.xkr5_n4)=0 v(xbypass.xstart.xkr5_n5)=0 v(xbypass.xstart.xkr5_n6)=0 v(xbypass.xstart.xkr5_n7)=0 v(xbypass.xstart.xkr5_n8)=0 v(xbypass.xstart.xkr5_n9)=0
   -.ic v(xbypass.xstart.xkr6_n1)=0 v(xbypass.xstart.xkr6_n2)=0 v(xbypass.xstart.xkr6_n3)=0 v(xbypass.xstart.xkr6_n4)=0 v(xbypass.xstart.xkr6_n5)=0 v(xbypass.xstart.xkr6_n6)=0 v(xbypass.xstart.xkr6_n7)=0 v(xbypass.xstart.xkr6_n8)=0 v(xbypass.xstart.xkr6_n9)=0
   -.ic v(xbypass.xstart.xkr7_n1)=0 v(xbypass.xstart.xkr7_n2)=0 v(xbypass.xstart.xkr7_n3)=0 v(xbypass.xstart.xkr7_n4)=0 v(xbypass.xstart.xkr7_n5)=0 v(xbypass.xstart.xkr7_n6)=0 v(xbypass.xstart.xkr7_n7)=0 v(xbypass.xstart.xkr7_n8)=0 v(xbypass.xstart.xkr7_n9)=0
   -.ic v(xbypass.xstart.xkr8_n1)=0 v(xbypass.xstart.xkr8_n2)=0 v(xbypass.xstart.xkr8_n3)=0 v(xbypass.xstart.xkr8_n4)=0 v(xbypass.xstart.xkr8_n5)=0 v(xbypass.xstart.xkr8_n6)=0 v(xbypass.xstart.xkr8_n7)=0 v(xbypass.xstart.xkr8_n8)=0 v(xbypass.xstart.xkr8_n9)=0
   -.ic v(xbypass.xstart.xkr9_n1)=0 v(xbypass.xstart.xkr9_n2)=0 v(xbypass.xstart.xkr9_n3)=0 v(xbypass.xstart.xkr9_n4)=0 v(xbypass.xstart.xkr9_n5)=0 v(xbypass.xstart.xkr9_n6)=0 v(xbypass.xstart.xkr9_n7)=0 v(xbypass.xstart.xkr9_n8)=0 v(xbypass.xstart.xkr9_n9)=0
   -.ic v(xbypass.xstart.xkr10_n1)=0 v(xbypass.xstart.xkr10_n2)=0 v(xbypass.xstart.xkr10_n3)=0 v(xbypass.xstart.xkr10_n4)=0 v(xbypass.xstart.xkr10_n5)=0 v(xbypass.xstart.xkr10_n6)=0 v(xbypass.xstart.xkr10_n7)=0 v(xbypass.xstart.xkr10_n8)=0 v(xbypass.xstart.xkr10_n9)=0
   +* Every node of the second keeper stack starts at VSS, under the schematic's names.
   +.ic v(xbypass.xstart.k1)=0 v(xbypass.xstart.k2)=0 v(xbypass.xstart.k3)=0 v(xbypass.xstart.k4)=0 v(xbypass.xstart.k5)=0 v(xbypass.xstart.k6)=0 v(xbypass.xstart.k7)=0 v(xbypass.xstart.k8)=0 v(xbypass.xstart.k9)=0 v(xbypass.xstart.k10)=0 v(xbypass.xstart.k11)=0 v(xbypass.xstart.k12)=0 v(xbypass.xstart.k13)=0
   +.ic v(xbypass.xstart.xkr1.n1)=0 v(xbypass.xstart.xkr1.n2)=0 v(xbypass.xstart.xkr1.n3)=0 v(xbypass.xstart.xkr1.n4)=0 v(xbypass.xstart.xkr1.n5)=0 v(xbypass.xstart.xkr1.n6)=0 v(xbypass.xstart.xkr1.n7)=0 v(xbypass.xstart.xkr1.n8)=0 v(xbypass.xstart.xkr1.n9)=0
   +.ic v(xbypass.xstart.xkr2.n1)=0 v(xbypass.xstart.xkr2.n2)=0 v(xbypass.xstart.xkr2.n3)=0 v(xbypass.xstart.xkr2.n4)=0 v(xbypass.xstart.xkr2.n5)=0 v(xbypass.xstart.xkr2.n6)=0 v(xbypass.xstart.xkr2.n7)=0 v(xbypass.xstart.xkr2.n8)=0 v(xbypass.xstart.xkr2.n9)=0
   +.ic v(xbypass.xstart.xkr3.n1)=0 v(xbypass.xstart.xkr3.n2)=0 v(xbypass.xstart.xkr3.n3)=0 v(xbypass.xstart.xkr3.n4)=0 v(xbypass.xstart.xkr3.n5)=0 v(xbypass.xstart.xkr3.n6)=0 v(xbypass.xstart.xkr3.n7)=0 v(xbypass.xstart.xkr3.n8)=0 v(xbypass.xstart.xkr3.n9)=0
   +.ic v(xbypass.xstart.xkr4.n1)=0 v(xbypass.xstart.xkr4.n2)=0 v(xbypass.xstart.xkr4.n3)=0 v(xbypass.xstart.xkr4.n4)=0 v(xbypass.xstart.xkr4.n5)=0 v(xbypass.xstart.xkr4.n6)=0 v(xbypass.xstart.xkr4.n7)=0 v(xbypass.xstart.xkr4.n8)=0 v(xbypass.xstart.xkr4.n9)=0
   +.ic v(xbypass.xstart.xkr5.n1)=0 v(xbypass.xstart.xkr5.n2)=0 v(xbypass.xstart.xkr5.n3)=0 v(xbypass.xstart.xkr5.n4)=0 v(xbypass.xstart.xkr5.n5)=0 v(xbypass.xstart.xkr5.n6)=0 v(xbypass.xstart.xkr5.n7)=0 v(xbypass.xstart.xkr5.n8)=0 v(xbypass.xstart.xkr5.n9)=0
   +.ic v(xbypass.xstart.xkr6.n1)=0 v(xbypass.xstart.xkr6.n2)=0 v(xbypass.xstart.xkr6.n3)=0 v(xbypass.xstart.xkr6.n4)=0 v(xbypass.xstart.xkr6.n5)=0 v(xbypass.xstart.xkr6.n6)=0 v(xbypass.xstart.xkr6.n7)=0 v(xbypass.xstart.xkr6.n8)=0 v(xbypass.xstart.xkr6.n9)=0
   +.ic v(xbypass.xstart.xkr7.n1)=0 v(xbypass.xstart.xkr7.n2)=0 v(xbypass.xstart.xkr7.n3)=0 v(xbypass.xstart.xkr7.n4)=0 v(xbypass.xstart.xkr7.n5)=0 v(xbypass.xstart.xkr7.n6)=0 v(xbypass.xstart.xkr7.n7)=0 v(xbypass.xstart.xkr7.n8)=0 v(xbypass.xstart.xkr7.n9)=0
   +.ic v(xbypass.xstart.xkr8.n1)=0 v(xbypass.xstart.xkr8.n2)=0 v(xbypass.xstart.xkr8.n3)=0 v(xbypass.xstart.xkr8.n4)=0 v(xbypass.xstart.xkr8.n5)=0 v(xbypass.xstart.xkr8.n6)=0 v(xbypass.xstart.xkr8.n7)=0 v(xbypass.xstart.xkr8.n8)=0 v(xbypass.xstart.xkr8.n9)=0
   +.ic v(xbypass.xstart.xkr9.n1)=0 v(xbypass.xstart.xkr9.n2)=0 v(xbypass.xstart.xkr9.n3)=0 v(xbypass.xstart.xkr9.n4)=0 v(xbypass.xstart.xkr9.n5)=0 v(xbypass.xstart.xkr9.n6)=0 v(xbypass.xstart.xkr9.n7)=0 v(xbypass.xstart.xkr9.n8)=0 v(xbypass.xstart.xkr9.n9)=0
   +.ic v(xbypass.xstart.xkr10.n1)=0 v(xbypass.xstart.xkr10.n2)=0 v(xbypass.xstart.xkr10.n3)=0 v(xbypass.xstart.xkr10.n4)=0 v(xbypass.xstart.xkr10.n5)=0 v(xbypass.xstart.xkr10.n6)=0 v(xbypass.xstart.xkr10.n7)=0 v(xbypass.xstart.xkr10.n8)=0 v(xbypass.xstart.xkr10.n9)=0
   +.ic v(xbypass.xstart.xkr11.n1)=0 v(xbypass.xstart.xkr11.n2)=0 v(xbypass.xstart.xkr11.n3)=0 v(xbypass.xstart.xkr11.n4)=0 v(xbypass.xstart.xkr11.n5)=0 v(xbypass.xstart.xkr11.n6)=0 v(xbypass.xstart.xkr11.n7)=0 v(xbypass.xstart.xkr11.n8)=0 v(xbypass.xstart.xkr11.n9)=0
   +.ic v(xbypass.xstart.xkr12.n1)=0 v(xbypass.xstart.xkr12.n2)=0 v(xbypass.xstart.xkr12.n3)=0 v(xbypass.xstart.xkr12.n4)=0 v(xbypass.xstart.xkr12.n5)=0 v(xbypass.xstart.xkr12.n6)=0 v(xbypass.xstart.xkr12.n7)=0 v(xbypass.xstart.xkr12.n8)=0 v(xbypass.xstart.xkr12.n9)=0
   +.ic v(xbypass.xstart.xkr13.n1)=0 v(xbypass.xstart.xkr13.n2)=0 v(xbypass.xstart.xkr13.n3)=0 v(xbypass.xstart.xkr13.n4)=0 v(xbypass.xstart.xkr13.n5)=0 v(xbypass.xstart.xkr13.n6)=0 v(xbypass.xstart.xkr13.n7)=0 v(xbypass.xstart.xkr13.n8)=0 v(xbypass.xstart.xkr13.n9)=0
   +.ic v(xbypass.xstart.xkr14.n1)=0 v(xbypass.xstart.xkr14.n2)=0 v(xbypass.xstart.xkr14.n3)=0 v(xbypass.xstart.xkr14.n4)=0 v(xbypass.xstart.xkr14.n5)=0 v(xbypass.xstart.xkr14.n6)=0 v(xbypass.xstart.xkr14.n7)=0 v(xbypass.xstart.xkr14.n8)=0 v(xbypass.xstart.xkr14.n9)=0
    
    .control
    set num_threads=1
   diff --git a/cells/bias_startup.spice b/cells/bias_startup.spice
   index 8d96d4e..d5c71ae 100644
   --- a/cells/bias_startup.spice
   +++ b/cells/bias_startup.spice
   @@ -1,17 +1,17 @@
    * bias_startup: kick on PCORE and VCASP, shut off from NBIAS, with coupling cap and keeper
    
   -* ten keeper devices in series, thick oxide; L = 20 um is the last model bin
   +* ten keeper devices in series; L = 20 um is the last model bin
    .subckt bias_keeper_row TOP BOT G VDD
   -xk1 n1 G TOP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ a third of the thin oxide's channel charge per um2
   -xk2 n2 G n1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk3 n3 G n2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk4 n4 G n3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk5 n5 G n4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk6 n6 G n5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk7 n7 G n6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk8 n8 G n7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk9 n9 G n8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   -xk10 BOT G n9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk1 n1 G TOP VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ w = 0.42 has no working ss model at l = 20
   +xk2 n2 G n1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk3 n3 G n2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk4 n4 G n3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk5 n5 G n4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk6 n6 G n5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk7 n7 G n6 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk8 n8 G n7 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk9 n9 G n8 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
   +xk10 BOT G n9 VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
    .ends bias_keeper_row
    
    .subckt bias_startup VDD VSS PWDD PWDBD PCORE VCASP NBIAS
   @@ -35,13 +35,11 @@ xme2 nk2 PWDBD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58
    * coupling from the PWD release and fast VDD ramps; top plate on CTRL
    xcc CTRL PWDBD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, about 60% of the PWDBD edge against CTRL's own 20 fF
    
   -* keeper, 100 x 20 um long, gates on VSS
   +* keeper, 140 x 20 um long, gates on VSS
    * A gate on VSS cannot be pulled along a supply ramp, so the keeper is as strong with the loop
    * dead as running. Its speed from a dead loop comes from the small CTRL capacitance, and it is
   -* never cut off, so the stack stays charged through power-down. After a power-up the stack's
   -* channel charge comes from VDD, and thick oxide keeps that charge small enough to be refilled
   -* well before the start-up current is read.
   -xkr1 VDD k1 VSS VDD bias_keeper_row $ 1.3 nA at ss cold fires the kick in 27 us; the block takes 5.2 nA at ff cold
   +* never cut off, so the stack stays charged through power-down.
   +xkr1 VDD k1 VSS VDD bias_keeper_row
    xkr2 k1 k2 VSS VDD bias_keeper_row
    xkr3 k2 k3 VSS VDD bias_keeper_row
    xkr4 k3 k4 VSS VDD bias_keeper_row
   @@ -50,7 +48,11 @@ xkr6 k5 k6 VSS VDD bias_keeper_row
    xkr7 k6 k7 VSS VDD bias_keeper_row
    xkr8 k7 k8 VSS VDD bias_keeper_row
    xkr9 k8 k9 VSS VDD bias_keeper_row
   -xkr10 k9 CTRL VSS VDD bias_keeper_row
   +xkr10 k9 k10 VSS VDD bias_keeper_row
   +xkr11 k10 k11 VSS VDD bias_keeper_row
   +xkr12 k11 k12 VSS VDD bias_keeper_row
   +xkr13 k12 k13 VSS VDD bias_keeper_row
   +xkr14 k13 CTRL VSS VDD bias_keeper_row
    
    * bypass from the first row to CTRL while the stack charges
    * A stack that is not charged yet passes no current to CTRL for hundreds of microseconds. k1

Command
-------

In a copy of the project at commit e7eb9e4 with the diff above saved as its patch:

.. code-block:: sh

   mkdir copy && git archive e7eb9e4 | tar -x -C copy && cd copy
   patch -p1 < attempt-1.patch
   make product-decks
   signoff sim signoff/sitter_bias.toml startup_current --schematic --samples 0 --corner ff_hot,ff_cold -j 2
   signoff sim signoff/sitter_bias_vbg.toml startup_current --schematic --samples 0 --corner ff_hot,ff_cold -j 2
   signoff sim signoff/sitter_bias.toml keeper startup_pwd ramp_fast ramp_slow --schematic --samples 0 --corner ss_cold -j 2

Figures
-------

The start-up current, read 160 to 170 us after each event (nA, limit 10):

.. list-table::
   :header-rows: 1

   * - Corner
     - sitter_bias, release
     - sitter_bias, power-up
     - sitter_bias_vbg, release
     - sitter_bias_vbg, power-up
     - sitter_bias_vbg with the kick, release
     - sitter_bias_vbg with the kick, power-up
   * - ff_hot
     - 6.94
     - 12.86
     - 6.94
     - 12.86
     - 9.75
     - 15.67
   * - ff_cold
     - 6.64
     - 11.27
     - 6.64
     - 11.26
     - 8.56
     - 13.19

At ss_cold (us, limit 100): the keeper with its stack charged 77.4, the bypass with the stack
at VSS 63.3, the PWD release 54.4, the 10 us ramp 50.5, and the 1 ms ramp 0 (settled before the crossing).

Outcome
-------

Rejected. The stack settles at 6.94 nA at ff_hot, but after the power-up its channel charge is
still flowing 160 us after the crossing: 12.86 nA at ff_hot and 11.27 nA at ff_cold, against 10 nA,
and 15.67 nA with the bandgap's kick. The keeper row and the start-up rows hold at ss_cold.

As printed:

.. code-block:: text

   patching file benches/keeper.sp
   patching file cells/bias_startup.spice
   startup_current ff_hot: i_start_na=6.9364..12.856, iout_ua=1.4336..1.4339
   startup_current ff_cold: i_start_na=6.6365..11.267, iout_ua=0.91327..0.91395
   row startup_current, missed on the schematic: 12.8564 nA (at most 10) at ff_hot; 4 values from 6.6365 to 12.856, 2 outside
   Not a sign-off. Schematic of bias_startup, bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.startup_current/spec
   startup_current ff_hot: i_start_na=6.9359..12.857, i_start_sum_na=9.7492..15.671, iout_ua=1.4336..1.4339
   startup_current ff_cold: i_start_na=6.6361..11.264, i_start_sum_na=8.561..13.189, iout_ua=0.91327..0.91395
   row startup_current, missed on the schematic: 12.8575 nA (at most 10) at ff_hot; 4 values from 6.6361 to 12.857, 2 outside
   row startup_current_summed, missed on the schematic: 15.6708 nA (at most 10) at ff_hot; 4 values from 8.561 to 15.671, 2 outside
   Not a sign-off. Schematic of bias_startup, bias_core, bias_filter, bias_outputs, bias_bandgap; runs in build/signoff/sitter_bias_vbg.sim.startup_current/spec
   startup_pwd ss_cold: t_settle_us=53.738..54.384, reverse_ua=0.05675..0.056828, iout_ua=0.70631..0.70846, filter_settle_us=52.352..52.999, loop_delay_us=0.15617..0.80869
   ramp_fast ss_cold: t_settle_us=50.515, reverse_ua=0.00075048, iout_ua=0.70631..0.70846, filter_settle_us=49.13, loop_delay_us=0
   ramp_slow ss_cold: t_settle_us=0, reverse_ua=0, iout_ua=0.70631..0.70846, filter_settle_us=0, loop_delay_us=0, ctrl_peak_v=0.62106
   startup_pwd ss_cold temp=27: t_settle_us=52.466..53.048, reverse_ua=0.04424..0.052546, iout_ua=0.87829..0.8802, filter_settle_us=52.735..53.317, loop_delay_us=0.16831..0.75343
   keeper ss_cold: t_settle_us=63.338..77.354, reverse_ua=0.0017351..0.003055, iout_ua=0.70631..0.70846, filter_settle_us=61.957..75.972, loop_delay_us=9.7587..23.692, ctrl_peak_v=0.69916..0.84065
   row iout_typical, missed on the schematic: 0.706307 uA (at least 0.95, at most 1.05) at ss_cold; 2 values from 0.70631 to 0.70846, 2 outside
   row iout_corners, met on the schematic: 0.706307 uA (at least 0.5, at most 2) at ss_cold; 2 values from 0.70631 to 0.70846
   row startup_pwd, met on the schematic: 54.384 us (at most 100) at ss_cold; 2 values from 53.738 to 54.384
   row startup_ramp_fast, met on the schematic: 50.5151 us (at most 100) at ss_cold
   row startup_ramp_slow, met on the schematic: 0 us (at most 100) at ss_cold
   row process_spread, met on the schematic: 0.878289 uA (at least 0.85, at most 1.15) at ss_cold temp=27; 2 values from 0.87829 to 0.8802
   row keeper_start, met on the schematic: 77.3539 us (at most 100) at ss_cold; 2 values from 63.338 to 77.354
   row release_reverse, met on the schematic: 0.0568284 uA (at most 1.5) at ss_cold; 2 values from 0.05675 to 0.056828
   Not a sign-off. Schematic of bias_startup, bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.keeper+startup_pwd+ramp_fast+ramp_slow/spec
