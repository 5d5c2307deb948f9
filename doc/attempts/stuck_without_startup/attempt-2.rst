Attempt 2: Pair units four times larger at the same W/L
=======================================================

A record of one attempt on the row ``stuck_without_startup`` (largest output current within
100 us of the 1.62 V crossing with bias_startup left out, at most 1% of 1 uA). The analysis is in
the note Self-start without the start-up at 125 C.

Change
------

The nine units of the weak-inversion pair (``xm1`` and ``xm2a`` to ``xm2h``) go from w = 10, l = 4
to w = 20, l = 8 um. The ratio W/L stays, and the NBIAS capacitance grows from 1.0 to about 3.4 pF,
which slows the growth of the seed. The longer pair also runs at a lower current. At the end of the
stuck bench's 175 us run the outputs carry 1.21 uA at ff_hot and 0.81 uA at ss_hot (``iout_ua``
below, the loop at ss_hot having started after the 100 us window), against 1.43 and 1.11 uA with
the cells as they are.

The change as a unified diff against the cells at commit 210efd6 (the cells are the same at
ae8007d):

.. code-block:: diff

   --- a/cells/bias_core.spice
   +++ b/cells/bias_core.spice
   @@ -20,15 +20,15 @@
    xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ l = 2 for low DIBL, PCORE swings with VDD
    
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

Command
-------

The stuck bench on the schematic netlists with no mismatch, at each corner, in a copy of the
project at commit ae8007d with the diff above saved as its patch:

.. code-block:: sh

   mkdir copy && git archive ae8007d | tar -x -C copy && cd copy
   patch -p1 < attempt-2.patch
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
     - 0.052004
   * - ss_cold
     - 0.041051
   * - ff_hot
     - 120.1
   * - ss_hot
     - 0.076584
   * - ff_cold
     - 0.041619

As printed:

.. code-block:: text

   patching file cells/bias_core.spice
   stuck tt: iout_pct=0.052004, iout_ua=1.0448e-06..2.7736e-06
   row stuck_without_startup, met on the schematic: 0.0520038 % (at most 1) at tt
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_cold: iout_pct=0.041051, iout_ua=7.8108e-07..1.3252e-06
   row stuck_without_startup, met on the schematic: 0.0410511 % (at most 1) at ss_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_hot: iout_pct=120.1, iout_ua=1.2084..1.2088
   row stuck_without_startup, missed on the schematic: 120.104 % (at most 1) at ff_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_hot: iout_pct=0.076584, iout_ua=0.8101..0.81133
   row stuck_without_startup, met on the schematic: 0.0765838 % (at most 1) at ss_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_cold: iout_pct=0.041619, iout_ua=9.2059e-07..1.0527e-06
   row stuck_without_startup, met on the schematic: 0.041619 % (at most 1) at ff_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
