Keeper turned off by its own gate capacitance
=============================================

The first cut put the keeper's 100 gates on VCASN. Those gates are about 8.5 pF, and on the 1 ms
ramp their channels pumped VCASN to within 0.1 V of VDD, so the keeper was off and CTRL stayed near
0.05 V at ss_cold. The slow ramp still started, but through that coupling into the NMOS cascode, not
through CTRL. From a dead loop at a steady supply the keeper alone needed 175 us at ss_cold, and
the old keeper row, which forced NBIAS and VCASN to VSS from the bench, saw none of this.

The gates are now on VSS, which no ramp can move. A gate on VSS makes the keeper as strong with the
loop running as with it dead, so its running current sets its size. With ten devices of 0.5/20 um
the start-up block took 93 nA at ff_hot, and with 100 it took 10.1 nA, over the 10 nA of the
specification. The keeper is now 14 rows of ten (2.8 mm of channel). The PMOS switch that cut the
keeper off in power-down is gone. With it, the stack drained into CTRL during power-down and took
milliseconds to fill again after a release, which showed up as charging current in the start-up
current bench. Without it the keeper's few nanoamps flow through the CTRL reset in power-down.

The keeper's speed now comes from a small CTRL. The keeper bench starts the macro from a dead loop
at a steady supply: its operating point holds PCORE, VCASP, PBIAS and PBIAS_F at VDD and NBIAS,
VCASN and CTRL at VSS, and the transient lets every net go, with no source of the bench on any of
them. On the schematic with 15 rows, the outputs settled 121 us after that at ss_cold with a
0.2 pF coupling capacitor and 91 us with 0.1 pF. The first run on the extracted blocks gave 97 us
with 0.1 pF, so the capacitor went to 0.07 pF (6 x 6 um), which still lifts CTRL to about 60% of
the PWDBD edge, and the keeper to 14 rows. With the devices' nets also started at 0 V (``uic``), a
stack on VCASN had not lifted CTRL by 1 mV after 300 us.

The whole sign-off on the extracted blocks now gives 86 us at ss_cold and 42 us at ff_hot for the
keeper row ``keeper_start``, 7.5 nA of start-up current at ff_cold and 2.4 nA at ss_cold, and
14.2 nA of power-down current at ff_hot, against the 20 nA of the stretch row. The row holds the
keeper's start to 100 us at every corner, because the keeper is the only start path for a loop that
stops at a steady supply, and on ramps too slow for the coupling capacitor.

Which path fires the kick
-------------------------

The PWD release and the 10 us ramp lift CTRL through the coupling capacitor, since PWDBD steps up
with the release or follows VDD up the ramp. On slower ramps we ran ``ramp_slow`` (1 ms) and the
10 ms ramp of the corner crossings on the schematic at ss_cold and tt, once as drawn, once with the
coupling capacitor taken out and once with the keeper stack and its bypass taken out:

.. list-table::
   :header-rows: 1

   * - Ramp, corner
     - As drawn
     - Capacitor only
     - Keeper only
   * - 1 ms, ss_cold
     - CTRL 0.65 V, settled at 1.62 V
     - CTRL 0.65 V, settled at 1.62 V
     - no start within the run
   * - 1 ms, tt
     - CTRL 0.52 V, settled at 1.62 V
     - CTRL 0.52 V, settled at 1.62 V
     - CTRL 0.36 V, settled 210 us after
   * - 10 ms, ss_cold
     - CTRL 0.56 V, settled at 1.62 V
     - CTRL 0.56 V, settled at 1.62 V
     - CTRL 0.46 V, settled at 1.62 V
   * - 10 ms, tt
     - CTRL 0.43 V, settled at 1.62 V
     - CTRL 0.42 V, settled at 1.62 V
     - CTRL 0.29 V, settled at 1.62 V

So the coupling capacitor fires the kick on ramps up to 1 ms, and the keeper is not needed there.
Alone, it starts the loop 210 us after the crossing at tt and not at all within the run at
ss_cold. At 10 ms either path alone starts
the loop before VDD reaches 1.62 V, and the capacitor still leads. Slower ramps were not run. The
capacitor's current falls with the slope of the ramp while the keeper stack charges in about a
millisecond, so on those the keeper takes over. A loop that stops while the supply stays up is
started by the keeper alone, and the keeper row covers that case with the stack charged and with
the stack not charged yet (note Keeper too slow while its stack is not charged).

The 14 rows of thin-oxide devices were later replaced by ten rows of thick oxide and the coupling
capacitor by a 4 x 4 um one (note Start-up current after a power-up), and the thick oxide then by
fifteen rows of ``pfet_01v8_hvt``. Both keep the gates on VSS and the reasoning above.
