Attempt 5: Regular-threshold PMOS cascodes and VCASP diode
==========================================================

A record of one attempt on the row ``stuck_without_startup`` (largest output current within
100 us of the 1.62 V crossing with bias_startup left out, at most 1% of 1 uA). The analysis is in
the note Self-start without the start-up at 125 C.

Change
------

The PMOS cascodes and the VCASP diode (``xmpc1``, ``xmpc2``, ``xmvp1`` in bias_core, ``xmsc0``,
``xmsc1``, ``xmfc`` in bias_outputs) go from ``pfet_01v8_lvt`` to ``pfet_01v8``, to cut the leakage
of the PMOS side into NBIAS.

The change as a unified diff against the cells at commit 210efd6 (the cells are the same at
ae8007d):

.. code-block:: diff

   --- a/cells/bias_core.spice
   +++ b/cells/bias_core.spice
   @@ -13,8 +13,8 @@
    * PMOS mirror and cascodes, LVT for headroom at 1.62 V
    xmp1 p1 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VSG 0.67 V at 1 uA, 0.76 V at ss cold
    xmp2 p2 PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmp1
   -xmpc1 PCORE VCASP p1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VSG near 0.55 V leaves xmp1 0.35 V
   -xmpc2 NBIAS VCASP p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmpc1
   +xmpc1 PCORE VCASP p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ VSG near 0.55 V leaves xmp1 0.35 V
   +xmpc2 NBIAS VCASP p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xmpc1
    
    * NMOS cascode on the K side only
    xmnc1 PCORE VCASN n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ l = 2 for low DIBL, PCORE swings with VDD
   @@ -43,7 +43,7 @@
    xrd2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ end dummy
    
    * cascode bias branches, about 0.5 uA each
   -xmvp1 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ l = 8 balances the loop cascodes (124 mV at ff hot) against xmp1 (207 mV at ss cold)
   +xmvp1 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ l = 8 balances the loop cascodes (124 mV at ff hot) against xmp1 (207 mV at ss cold)
    xmvp2 VCASP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half of xm1
    xmvn1 VCASN PCORE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of xmp1
    xmvn2 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ VCASN near 0.83 V, room for the replica cascode at ss cold
   --- a/cells/bias_outputs.spice
   +++ b/cells/bias_outputs.spice
   @@ -15,9 +15,9 @@
    xmpd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=7.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
    
    * PMOS cascodes, LVT
   -xmsc0 ISRC0 VCASP s0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the loop cascodes, leaves xms0 about 0.35 V
   -xmsc1 ISRC1 VCASP s1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
   -xmfc NBIAS_F VCASP sf VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ double width at double current
   +xmsc0 ISRC0 VCASP s0 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as the loop cascodes, leaves xms0 about 0.35 V
   +xmsc1 ISRC1 VCASP s1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
   +xmfc NBIAS_F VCASP sf VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ double width at double current
    
    * NMOS array, common-centroid row D G A B G G B A G D of equal units
    xmd1 kd NBIAS_F VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ 20 um2 for each 1 uA at Vov near 0.2 V

Command
-------

The stuck bench on the schematic netlists with no mismatch, at each corner, in a copy of the
project at commit ae8007d with the diff above saved as its patch:

.. code-block:: sh

   mkdir copy && git archive ae8007d | tar -x -C copy && cd copy
   patch -p1 < attempt-5.patch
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
     - 0.051991
   * - ss_cold
     - 0.04105
   * - ff_hot
     - 141.07
   * - ss_hot
     - 0.090279
   * - ff_cold
     - 0.041617

As printed:

.. code-block:: text

   patching file cells/bias_core.spice
   patching file cells/bias_outputs.spice
   stuck tt: iout_pct=0.051991, iout_ua=1.516e-06..4.7458e-06
   row stuck_without_startup, met on the schematic: 0.0519911 % (at most 1) at tt
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_cold: iout_pct=0.04105, iout_ua=7.6906e-07..8.0866e-07
   row stuck_without_startup, met on the schematic: 0.0410501 % (at most 1) at ss_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_hot: iout_pct=141.07, iout_ua=1.4075..1.4111
   row stuck_without_startup, missed on the schematic: 141.071 % (at most 1) at ff_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ss_hot: iout_pct=0.090279, iout_ua=0.00011558..0.000191
   row stuck_without_startup, met on the schematic: 0.090279 % (at most 1) at ss_hot
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
   stuck ff_cold: iout_pct=0.041617, iout_ua=9.9004e-07..2.9172e-06
   row stuck_without_startup, met on the schematic: 0.0416173 % (at most 1) at ff_cold
   Not a sign-off. Schematic of bias_core, bias_filter, bias_outputs; runs in build/signoff/sitter_bias.sim.stuck/spec
