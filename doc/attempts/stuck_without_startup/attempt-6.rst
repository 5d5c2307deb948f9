Attempt 6: Attempts 1 and 2 together, resistor restored to 1 uA
===============================================================

A record of one attempt on the row ``stuck_without_startup`` (largest output current within
100 us of the 1.62 V crossing with bias_startup left out, at most 1% of 1 uA). The analysis is in
the note Self-start without the start-up at 125 C.

Change
------

The K-side cascode of attempt 1 and the larger pair of attempt 2 together, with the core resistor
cut from eight to six segments to bring the output current back towards 1 uA.

The change as a unified diff against the cells at commit 210efd6 (the cells are the same at
ae8007d):

.. code-block:: diff

   --- a/cells/bias_core.spice
   +++ b/cells/bias_core.spice
   @@ -17,18 +17,18 @@
    xmpc2 NBIAS VCASP p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmpc1
    
    * NMOS cascode on the K side only
   -xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ l = 2 for low DIBL, PCORE swings with VDD
   +xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ l = 2 for low DIBL, PCORE swings with VDD
    
    * weak-inversion pair, K = 8
   -xm1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ plain diode, so NBIAS is held down while the loop is dead
   -xm2a n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ eight units of xm1 for K = 8
   -xm2b n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2c n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2d n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2e n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2f n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2g n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   -xm2h n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
   +xm1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ plain diode, so NBIAS is held down while the loop is dead
   +xm2a n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ eight units of xm1 for K = 8
   +xm2b n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2c n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2d n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2e n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2f n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2g n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
   +xm2h n2 NBIAS nr VSS sky130_fd_pr__nfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
    
    * core resistor, about 70 kOhm in unit segments, trimmed for 1 uA at tt
    xr1 nr r1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
   @@ -36,9 +36,7 @@
    xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
    xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
    xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
   -xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
   -xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
   -xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
   +xr6 r5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9
    xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ end dummy
    xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ end dummy
    

Command
-------

The stuck bench on the schematic netlists with no mismatch, at each corner, in a copy of the
project at commit ae8007d with the diff above saved as its patch:

.. code-block:: sh

   mkdir copy && git archive ae8007d | tar -x -C copy && cd copy
   patch -p1 < attempt-6.patch
   for corner in tt ss_cold ff_hot ss_hot ff_cold; do
     signoff sim signoff/sitter_bias.toml stuck --schematic --samples 0 --corner $corner
   done

Figure at each corner
---------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - ``stuck.iout_pct`` (%)
   * - tt
     - 0.052115
   * - ss_cold
     - 0.041076
   * - ff_hot
     - 166.42
   * - ss_hot
     - 0.076665
   * - ff_cold
     - 0.041661

As printed:

.. code-block:: text

   patching file cells/bias_core.spice
   stuck tt: iout_pct=0.052115, iout_ua=1.0448e-06..2.6136e-06
   row stuck_without_startup, met on the schematic: 0.0521148 % (at most 1) at tt
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_cold: iout_pct=0.041076, iout_ua=7.9831e-07..1.3256e-06
   row stuck_without_startup, met on the schematic: 0.041076 % (at most 1) at ss_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_hot: iout_pct=166.42, iout_ua=1.678..1.6786
   row stuck_without_startup, missed on the schematic: 166.424 % (at most 1) at ff_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_hot: iout_pct=0.076665, iout_ua=0.48882..0.49171
   row stuck_without_startup, met on the schematic: 0.0766647 % (at most 1) at ss_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_cold: iout_pct=0.041661, iout_ua=8.863e-07..1.0527e-06
   row stuck_without_startup, met on the schematic: 0.0416606 % (at most 1) at ff_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
