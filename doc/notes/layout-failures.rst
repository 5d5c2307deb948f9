Failures met while drawing the layout
=====================================

Each of these failed a check of the sign-off (``signoff run`` on a configuration of kind analog
that lists the block), broke the build or gave a wrong view, and each is mended in the scripts.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - sitter_bias
     - DRC: 51 metal3 areas below 0.24 um^2 (met3.6 and m3.6)
     - The metal3 between a via2 and a via3 on a trunk was only the vias' enclosure. Each stack now
       has a 0.6 x 0.5 um metal3 pad.
   * - sitter_bias
     - The macro's build wrote bias_outputs.gds in place of sitter_bias.gds
     - The macro's script looped over the blocks with the same variable name as the GDS writer's
       top cell. The writer now keeps its own name.
   * - bias_startup
     - LVS: CTRL split in two after the keeper went from 15 to 14 rows
     - The metal2 spine from the keeper's end to the kick gates was drawn up to the keeper's top
       row, which now ends below the kick gates. The spine now reaches whichever is higher.
   * - bias_core
     - DRC: licon.2 where two devices of unequal size shared a guard-ring side
     - The generator spaces ring contacts from each device's centre, so unequal neighbours put
       them out of step. Only equal devices share a ring side, and the others keep 0.5 um apart.
   * - bias_core
     - DRC: metal1 gaps of 0.05 um along abutted rings
     - Each ring's metal stops 0.025 um short of its end. One metal1 strip is painted along the
       whole shared side.
   * - bias_filter
     - DRC: metal3 within 1.2 um of a MIM (capm.2b) and 1.34 um of its plate (capm.11)
     - The via island that takes PBIAS_F to the top plates sat too close. The array moved up, so
       the island keeps its distance.
   * - bias_filter
     - A via missing from the layout with no error in the build
     - The kit's via procedures only print a message when the box is smaller than the via (0.26,
       0.28 and 0.32 um for via1, via2 and via3). Every via box in the scripts is at least that
       size, and LVS shows a via that is still missing as a split net.
   * - bias_filter
     - DRC: mcon.2 (ct.2) and met1.1 at two corners of the resistor's guard ring
     - With the serpentine turned on its side, the ring was given metal1 on three sides, and the
       generator's contact rows of two sides met at the corners. The ring keeps metal1 on the two
       sides where the dummies tie. The VSS pin is on one of them, and the macro joins it to the
       core's VSS rail with a short metal1 strap.
   * - bias_filter
     - LVS of the planted fault filter_resistor_10x: PBIAS and PBIAS_F each lacked a resistor end,
       and the resistor's body was on an untied substrate
     - With segments ten times longer the ends lie right of the pins, and the metal2 stopped at the
       near edge of each end's via. The VSS label also stayed where the ring is at the drawn length.
       The metal2 now spans the whole via on either side, and the VSS pin follows the ring.
   * - sitter_bias
     - LEF: each pin was written as its whole net on every layer (VDD on nwell, li1, metal1 and the
       bottom plates)
     - Magic's ``lef write`` takes a port's connected geometry by default. It now runs with
       ``-pinonly``, so each pin is its labelled area on the layer of the pin table, and the rest
       is obstruction.
   * - sitter_bias
     - LEF: the abstract was 125.34 um wide with its origin 0.04 um left of the GDS's
     - Magic's bounding box holds the generators' pwell, which GDS does not carry and which reaches
       past the left edge. The macro sets its outline (``FIXED_BBOX``) to the drawn 125.3 x 94.1 um.
   * - sitter_bias
     - LEF: no metal5 obstruction over the filter's array, with no error in the build
     - The kit locks Magic's obstruction layers, and Magic paints a locked layer silently not at
       all. The macro's script unlocks ``obsm5`` before it paints it, and the abstract's unit tests
       check that metal5 over the array is obstructed.
