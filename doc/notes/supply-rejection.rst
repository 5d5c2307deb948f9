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

Nothing was changed, since the specification sets no limit on supply rejection and the worst figure
at 100 kHz is 0.07% of 1 uA for 10 mV of ripple. Should a product need more, the plateau falls in
proportion to the ratio of PBIAS_F's parasitic capacitance to the filter capacitor, so a larger
capacitor or PBIAS_F routed over a VDD shield would lower it. Decoupling capacitors on VCASP and
VCASN would lower the rise above 1 MHz.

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
