Attempt 4: K-side cascode at a fifth of its width
=================================================

A record of one attempt on the row ``stuck_without_startup`` (largest output current within
100 us of the 1.62 V crossing with bias_startup left out, at most 1% of 1 uA). The analysis is in
the note Self-start without the start-up at 125 C.

Change
------

The K-side cascode ``xmnc1`` goes from w = 10 to w = 2 um, to cut its off leakage five times.

The change as a unified diff against the cells at commit 210efd6 (the cells are the same at
ae8007d):

.. code-block:: diff

   --- a/cells/bias_core.spice
   +++ b/cells/bias_core.spice
   @@ -17,7 +17,7 @@
    xmpc2 NBIAS VCASP p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmpc1
    
    * NMOS cascode on the K side only
   -xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ l = 2 for low DIBL, PCORE swings with VDD
   +xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ l = 2 for low DIBL, PCORE swings with VDD
    
    * weak-inversion pair, K = 8
    xm1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ plain diode, so NBIAS is held down while the loop is dead

Command
-------

The stuck bench on the schematic netlists with no mismatch, at each corner, in a copy of the
project at commit ae8007d with the diff above saved as its patch:

.. code-block:: sh

   mkdir copy && git archive ae8007d | tar -x -C copy && cd copy
   patch -p1 < attempt-4.patch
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
     - 0.052267
   * - ss_cold
     - 0.041103
   * - ff_hot
     - 141.57
   * - ss_hot
     - 0.077347
   * - ff_cold
     - 0.041705

As printed:

.. code-block:: text

   patching file cells/bias_core.spice
   stuck tt: iout_pct=0.052267, iout_ua=1.045e-06..2.5156e-06
   row stuck_without_startup, met on the schematic: 0.0522665 % (at most 1) at tt
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_cold: iout_pct=0.041103, iout_ua=8.0095e-07..1.326e-06
   row stuck_without_startup, met on the schematic: 0.0411033 % (at most 1) at ss_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_hot: iout_pct=141.57, iout_ua=1.4154..1.4157
   row stuck_without_startup, missed on the schematic: 141.567 % (at most 1) at ff_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_hot: iout_pct=0.077347, iout_ua=0.96893..0.9704
   row stuck_without_startup, met on the schematic: 0.0773469 % (at most 1) at ss_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_cold: iout_pct=0.041705, iout_ua=8.678e-07..1.0527e-06
   row stuck_without_startup, met on the schematic: 0.0417048 % (at most 1) at ff_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
