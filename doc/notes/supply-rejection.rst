Supply rejection above the filter's corner
==========================================

The first runs of the supply rejection bench (``signoff sim doc/datasheet.toml supply_rejection``
on commit 8b2fc46, extracted blocks) gave a flat 7 to 14 nA/V per volt of VDD below 1 kHz, but four to nine times that
above the filter's 32 kHz corner, 48 to 68 nA/V at 100 kHz over the corners. One might expect the
filter's 10 pF to VDD to improve the rejection there, so we looked for the cause at tt with probe
copies of the bench's deck.

The sources mirror the drive VDD - PBIAS_F. Its AC change per volt of VDD was 0.73 mV/V at 10 Hz
and 5.9 mV/V at 160 kHz, while the sources moved by 8.1 and 56 nA/V, so the outputs follow the drive
with 9 to 11 uS of transconductance. At low frequency the replica diode sets PBIAS_F through the
500 kOhm resistor. Above the corner the capacitor takes over, and any capacitance from PBIAS_F to a
node that does not follow VDD forms a divider with the 10 pF, here of about 0.6%. Taking out the
33 fF of extracted wiring from PBIAS_F to VSS lowered the plateau from 56 to 38 nA/V. The rest is
the other capacitance on the node, the filter resistor's body and the mirror devices among it. The
sinks follow through their reference branch, which PBIAS_F drives too.

Above 1 MHz the figure rises again with frequency, to 280 nA/V on the sources and 480 nA/V on the
sinks at 10 MHz. The gates of the output cascodes have no capacitor of their own: VCASP moved by
0.12 V/V against VDD at 630 kHz and 0.32 V/V at 10 MHz. With 10 pF added from VCASP to VDD and from
VCASN to VSS in a probe copy, the 10 MHz figures fell to 31 nA/V on the sources and 190 nA/V on the
sinks.

At first nothing was changed, since the specification sets no limit on supply rejection and the
worst figure at 100 kHz is 0.07% of 1 uA for 10 mV of ripple. Should a product need more, the
plateau falls in proportion to the ratio of PBIAS_F's parasitic capacitance to the filter capacitor,
so a larger capacitor or PBIAS_F routed over a VDD shield would lower it. The rise above 1 MHz was
later lowered with small capacitors on VCASP and VCASN, as the last section describes.

The bench's low-frequency end was also checked against the line bench
(``signoff sim signoff/sitter_bias.toml line``). The AC figure is the slope at the corner's supply,
and the line regulation is the chord from 1.62 to 1.98 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sources at 10 Hz (nA/V)
     - Sources, line bench (nA/V)
     - Sinks at 10 Hz (nA/V)
     - Sinks, line bench (nA/V)
   * - tt (1.8 V)
     - 8.13
     - 8.23
     - 9.47
     - 9.57
   * - ss_cold (1.62 V)
     - 11.9
     - 10.3
     - 13.5
     - 11.7
   * - ff_hot (1.98 V)
     - 6.83
     - 7.69
     - 8.12
     - 9.06
   * - ss_hot (1.62 V)
     - 7.68
     - 6.56
     - 8.97
     - 7.72
   * - ff_cold (1.98 V)
     - 9.36
     - 10.5
     - 10.9
     - 12.2

The slope falls as VDD rises, so the ss corners, at the bottom of the step, lie about 16% above the
chord and the ff corners, at its top, about 11% below it. At tt the bench was also run at 1.62 and
1.98 V (``--at vdd=1.62,1.98``), which gave 9.54 and 7.36 nA/V on the sources and 11.0 and
8.60 nA/V on the sinks. Simpson's rule over the three supplies gives 8.24 and 9.59 nA/V, within
0.2% of the line bench's chord.

Wire loads on their own rails
-----------------------------

Until commit c9d5169 the wire-load script lumped the capacitance of each wire between the blocks to
VSS. The filter's capacitor array lies over the core and the output mirrors with its lower plate on
VDD, so much of it is to VDD. In the macro's flat extraction NBIAS, VCASP, PBIAS, VCASN and PCORE
see 10 to 21 fF to VDD, and the nets nr, n2 and NBIAS_F inside the blocks 11 to 14 fF. Since commit
de438ab the script keeps each wire's part to VDD on VDD and its part to VSS on VSS. Coupling between
two nets of the channel stays a capacitor between them. Coupling to a pin or to a net inside a block
goes to VSS, since the wires subcircuit reaches neither. The wire loads of commit f0d53dd, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - To VDD
     - To VSS
     - To the other nets of the channel
     - Lumped to VSS on c9d5169
   * - PCORE
     - 2.2
     - 3.1
     - 10.5
     - 15.6
   * - NBIAS
     - 18.8
     - 2.4
     - 12.0
     - 33.0
   * - VCASP
     - 9.9
     - 3.4
     - 18.4
     - 31.8
   * - VCASN
     - 15.4
     - 4.1
     - 12.2
     - 30.0
   * - PBIAS
     - 5.0
     - 6.3
     - 5.3
     - 16.6
   * - PBIAS_F
     - 13.2
     - 7.7
     - 2.6
     - 23.3
   * - PWDD
     - 9.4
     - 5.6
     - 16.4
     - 31.4
   * - PWDBD
     - 1.6
     - 3.9
     - 6.6
     - 12.0

Each net's total is the old one within rounding, except VCASN, whose decoupling capacitor beside
the replica lies under the array and adds 1.6 fF to VDD. No wire load can reach nr, n2 or NBIAS_F,
so the blocks still miss the array's coupling into them. The supply rejection bench therefore also
runs in the macro's configuration, on the whole macro extracted flat, and the datasheet draws both.
The figures below are in nA/V, each the range over the five corners and over both outputs of a
kind. The blocks come from ``signoff sim doc/datasheet.toml supply_rejection --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0`` and the flat macro from ``signoff sim
signoff/sitter_bias_macro.toml supply_rejection`` with the same corners, each on the commit named.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Commit
     - Sources, 1 kHz
     - Sources, 100 kHz
     - Sources, 10 MHz
     - Sinks, 1 kHz
     - Sinks, 100 kHz
     - Sinks, 10 MHz
   * - Blocks, wire loads to VSS
     - c9d5169
     - 7.18 to 12.1
     - 48.5 to 66.8
     - 237 to 443
     - 8.43 to 13.8
     - 50.3 to 69
     - 438 to 597
   * - Blocks, wire loads on their rails
     - de438ab
     - 7.11 to 12.1
     - 43.7 to 60.5
     - 176 to 335
     - 8.38 to 13.7
     - 45.3 to 62.5
     - 500 to 643
   * - Flat macro
     - de438ab
     - 7.04 to 12.0
     - 38.5 to 52.4
     - 314 to 501
     - 8.31 to 13.7
     - 40.7 to 55.0
     - 644 to 780
   * - Blocks, with the decoupling capacitors
     - f0d53dd
     - 7.11 to 12.1
     - 44.0 to 61.0
     - 36.7 to 98.6
     - 8.38 to 13.7
     - 45.7 to 63.0
     - 273 to 328
   * - Flat macro, with the decoupling capacitors
     - f0d53dd
     - 7.04 to 12.0
     - 38.8 to 52.8
     - 95.7 to 201
     - 8.32 to 13.7
     - 41.0 to 55.3
     - 445 to 495

Below 1 kHz the netlists agree within 1%. Around 100 kHz the blocks remain the higher figure, now by
about 15% rather than 25%, mostly since 13 fF of PBIAS_F's wire now counts to VDD rather than to
VSS. At 10 MHz the flat macro is higher, by a quarter on the sinks and by half or more on the
sources, and by more still once the cascode gates are decoupled. Only the flat extraction has the
array's coupling into NBIAS_F, the gate of the sinks' reference, which the decoupling capacitors do
not reach. In a copy of the schematic of commit f0d53dd, the flat macro's 10.6 fF from NBIAS_F to
VDD alone raised the sinks at 10 MHz from 197 to 246 nA/V to 410 to 433 nA/V over the corners. A
capacitor on NBIAS_F, or the array kept off the output mirrors' reference, would be the next step
for the sinks.

Decoupling the cascode gates
----------------------------

We tried capacitors of equal size from VCASP to VDD and from VCASN to VSS, ideal ones in copies of
the schematic of bias_core on commit de438ab, and ran every bench of the start-up rows, the
release's reverse current and the noise at the five corners on the schematic (``signoff sim
signoff/sitter_bias.toml BENCH --schematic --samples 0 --corner tt,ss_cold,ff_hot,ss_hot,ff_cold``,
and ``power_cycle`` and ``supply_rejection`` from ``doc/datasheet.toml``). The keeper deck sets the
nodes of its stack by the extracted netlist's flat names, so in its copy we gave them the
schematic's. Supply rejection at 10 MHz, over the five corners:

.. list-table::
   :header-rows: 1

   * - Each capacitor
     - Sources (nA/V)
     - Sinks (nA/V)
   * - none
     - 131 to 259
     - 365 to 506
   * - 0.3 pF
     - 73 to 114
     - 229 to 292
   * - 0.5 pF
     - 65 to 95
     - 204 to 255
   * - 1 pF
     - 58 to 78
     - 178 to 216
   * - 3 pF
     - 51 to 64
     - 156 to 181
   * - 10 pF
     - 47 to 61
     - 145 to 171

Half a picofarad gives most of what 10 pF gives. The worst figure of each row over the five corners,
on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - None
     - 1 pF
     - 3 pF
     - 10 pF
   * - Start-up after the PWD release (us)
     - 100
     - 54.2
     - 54.4
     - 54.7
     - 55.7
   * - Start-up on the 10 us ramp (us)
     - 100
     - 50.1
     - 50.7
     - 51.5
     - 52.9
   * - Keeper alone, ss_cold (us)
     - 100
     - 81.4
     - 86.0
     - 89.1
     - 93.9
   * - Power cycle, slowest restart (us)
     - none
     - 53.6
     - 53.8
     - 54.1
     - 55.1
   * - Reverse current after the release (uA)
     - 1.5
     - 1.04
     - 0.30
     - 0.12
     - 0.04
   * - Noise at 100 kHz (pA/rtHz)
     - 2
     - 1.268
     - 1.271
     - 1.274
     - 1.270

The 1 ms ramp stayed at 0 us and the start-up circuit's current at 7.78 nA in every case. Only the
keeper spends real margin. Its start from an uncharged stack at ss_cold takes 87.3 us on the
extracted blocks of the release (commit 2df494b), and 10 pF would add about 12.6 us to that.

Ten picofarads of MIM would take 5,000 um^2, as much again as the filter's own array, and the
outline has no room for it. MOS capacitors fit in room the core already had. Commit f0d53dd draws a
pfet_01v8_lvt of two 4 um by 7.4 um fingers (59 um^2 of gate, about 0.5 pF) at the end of the core's
PMOS row on VCASP, and an nfet_01v8 of two 9 um by 5 um fingers (90 um^2, about 0.75 pF) between the
replica cascode and the PWD row on VCASN. The outline stays 125.3 um by 94.1 um. Both blocks and the
macro are clean in DRC and LVS (``signoff run signoff/sitter_bias_blocks.toml --only drc,lvs`` and
``signoff run signoff/sitter_bias_macro.toml --only drc,lvs,lef``). The sign-off of commit f0d53dd
(``signoff run signoff/sitter_bias.toml -j 2``) moved these rows against the release:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - 2df494b
     - f0d53dd
   * - Start-up after the PWD release (us)
     - 100
     - 56.53
     - 56.58
   * - Start-up on the 10 us ramp (us)
     - 100
     - 52.44
     - 52.58
   * - Keeper alone (us)
     - 100
     - 87.26
     - 88.46
   * - Reverse current after the release (uA)
     - 1.5
     - 0.815
     - 0.445
   * - Noise at 100 kHz (pA/rtHz)
     - 2
     - 1.249
     - 1.250
   * - Model against the transistors on the 10 us ramp (%)
     - 20
     - 3.28
     - 3.68
   * - Sigma of the difference between the two sinks (%)
     - 3
     - 1.52
     - 1.68

Every row met that was met before, and the verdict stayed SIGNOFF OPEN on the one row without the
start-up. The sinks' mismatch cannot move with a capacitor at DC. We take the change to
come from the two new devices' own mismatch draws, which change the set of samples. The sources
moved the other way, from 1.39 to 1.38%.

In the schematic copies the capacitors also held the dead loop of the row without the start-up. With
1 pF ideal capacitors it fell from 111% to 0.09% at ss_hot, and with 3 pF from 143% to 0.17% at
ff_hot, since VCASP follows VDD up and keeps the cascodes off. The MOS capacitors as built have
little capacitance in the dead state, where VCASP sits at VDD and VCASN at VSS, and the row stays at
143.9% at ff_hot and 109.0% at ss_hot.
