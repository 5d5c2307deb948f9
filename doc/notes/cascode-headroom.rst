Loop cascode near triode at ff_hot
==================================

The VCASP diode (w = 1, l = 10 um, LVT) left the loop's cascode ``xmpc1`` only 90 mV of
source-drain voltage at ff_hot, 2.6 thermal voltages at 125 C, while the mirror device ``xmp1``
below it had 414 mV. VCASP sets the split: raising it gives the cascode more and the mirror less.
The diode's VSG tracks the loop's two VSGs only partly over the corners (1.00 V at ss_cold against
0.86 V at ff_hot, where the sum of the mirror's and the cascode's VSG moves by 0.6 V), so the split
cannot be right at both ends.

``headroom`` prints the drain-source voltage of each stacked device after a PWD release. Single
runs at ss_cold and ff_hot on the schematic gave:

.. list-table::
   :header-rows: 1

   * - VCASP diode
     - xmp1 at ss_cold
     - xmpc1 at ff_hot
     - line at ss_cold
   * - w = 1, l = 10
     - 234 mV
     - 90 mV
     - 1.40 %/V
   * - w = 1, l = 8
     - 207 mV
     - 124 mV
     - 1.95 %/V
   * - w = 1, l = 7
     - 190 mV
     - 148 mV
     - 2.51 %/V
   * - w = 1, l = 5
     - 150 mV
     - 217 mV
     -

We chose l = 8 um, which keeps the cascode above three thermal voltages at 125 C and leaves xmp1
more than 200 mV at 1.62 V and -40 C. The line sensitivity at ss_cold grows with every step, so a
larger VCASP was not taken. The project's rows ``loop_cascode_headroom`` (100 mV) and
``loop_mirror_headroom`` (150 mV) hold both at every corner.
