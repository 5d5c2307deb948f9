Design review
=============

The plan of sitter_bias was reviewed before any design work. Each finding below comes with a
failing case, and the plan was changed for all of them. Findings 13 and 14 were met later, during
the first cut, and they changed the architecture, so they are kept here with the same weight.
Findings 15 to 18 come from a review of the first cut, with probes on the schematic, and findings
19 to 21 from a review of the drawn macro. Finding 20a was met while covering finding 20. Findings
22 to 26 come from a review of the plan of the second product, sitter_bias_vbg, before its design
work, and findings 27 to 30 from a review of the released macro. Findings 31 to 37 were met during
the first cut of the second product's bandgap, and findings 38 to 44 come from a review of that
first cut, with probes on the extracted blocks and the bandgap's schematic. The last column names the bench, row or test of
this project that covers the case, and from finding 22 on the run that covered it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A ``pfet_01v8`` diode needs 1.29 V at ss, -40 C. At 1.62 V the VCASP generator is left about
       0.1 V, the PMOS cascodes collapse and line regulation fails at ss_cold.
     - The loop mirror, every PMOS cascode and the VCASP diode are ``pfet_01v8_lvt``.
     - ``line_regulation`` and ``iout_corners`` at ss_cold
   * - 2
     - high
     - The kick pulls only PCORE. The VCASP diode is fed from the dead loop, so VCASP stays near VDD,
       the PMOS cascodes stay off and the loop does not start.
     - Two kick devices pull PCORE and VCASP down together.
     - ``startup_pwd``, ``startup_ramp_fast`` and ``startup_ramp_slow`` at every corner, and their
       30-sample rows
   * - 3
     - high
     - On the 1 ms ramp at ff, -40 C the outputs settle before VDD reaches 1.62 V, so the last instant
       outside 1% lies before the event and the figure is negative. The final value was read before
       the ramp had ended.
     - The settling time is never below zero. The final value is the mean of the last 10 us of a run
       that lasts 150 us past the event and past the ramp's end.
     - unit tests of the settling measurement (settled waveform, short run, ramp end);
       ``startup_ramp_slow``
   * - 4
     - high
     - A model that moves the output current along a bare exponential reaches 1% after 4.6 time
       constants, where the transistors need 7 to 8, and its start-up is 30 to 45% short.
     - The model moves PBIAS_F as a voltage and maps it to current through the output devices'
       characteristic.
     - ``model_startup``, met at every corner within 0.91%; the model's testbench
   * - 5
     - high
     - A keeper rated at ff, -40 C carries 13 to 18 nA at ff, 125 C once the loop runs, and a
       full-size threshold device leaks 3.5 nA there.
     - The keeper is judged at both ff corners. The threshold device is a tenth of the loop's NMOS
       diode. Findings 14 and 15 moved the keeper's gate, which is now on VSS.
     - ``startup_current`` at every corner, ``keeper_start``
   * - 6
     - medium
     - On a slow PWD fall the CTRL reset still conducts after PWDB has risen and drains the charge of
       the coupling edge, and the keeper needs 100 us or more to raise CTRL.
     - A chain of three inverters. The reset takes PWDD from the second stage and the coupling
       capacitor PWDBD from the third, so the reset lets go first.
     - ``startup_pwd`` with a 10 ns and a 1 us fall, both judged
   * - 7
     - medium
     - ``noise``, ``line`` and ``match`` read whatever operating point ngspice found, and a dead one
       passes all three.
     - Every bench prints its output currents, and its own figure is not measured when any output
       lies outside 0.5 to 2 uA.
     - unit tests of the guard; the ``noise``, ``line_regulation`` and ``match_*`` rows
   * - 8
     - medium
     - Start-up was shown at nominal only, without the mismatch run.
     - Three rows run the start-up benches over 30 samples at tt, and every sample must hold.
     - ``startup_pwd_mismatch``, ``startup_ramp_fast_mismatch``, ``startup_ramp_slow_mismatch``
   * - 9
     - medium
     - The start-up budget assumed a 0.6 V filter step and a 6.3 us time constant. The step is a full
       VSG, and the largest time constant is near 7.3 us at ss, 125 C.
     - Budget redone. The replica runs at 2 uA so that the filter does not slew, and the start-up
       benches print the loop's delay and the filter's settling apart.
     - start-up rows at ss_cold and ss_hot; ``loop_delay_us`` and ``filter_settle_us``
   * - 10
     - medium
     - With the pair's body on VSS the resistor sees UT ln K, and the planned 80 kOhm gives 0.57 to
       0.67 uA at tt.
     - The resistor is set from the model's equation and trimmed at tt.
     - ``iout_typical``
   * - 11
     - medium
     - Without the start-up, leakage of the loop's NMOS stack pulls PCORE down at ff, 125 C and the
       loop starts by itself.
     - No device is added only to hold the dead state. The stuck bench reports the self-start, and
       the row stays unmet at 125 C with its analysis.
     - ``stuck_without_startup`` (unmet at ff_hot and ss_hot, listed as open)
   * - 12
     - low
     - A second configuration of kind analog cannot include the limits of kind models, so its lock
       check fails without a locked file of its own.
     - The drawn macro's configuration gets its own locked limits when the layout work starts.
     - the lock checks of ``sitter_bias_blocks`` and ``sitter_bias_macro``
   * - 13
     - high
     - The PBIAS replica's NMOS sink was not cascoded. In weak inversion its output conductance moves
       the replica current by 4% from 1.62 to 1.98 V at tt, about 12 %/V against the 3 %/V of the
       specification, and still 6 %/V at L = 8 um.
     - The replica sink is cascoded from VCASN. VCASN was raised to about 0.83 V so that the K side
       keeps 0.22 V of drain voltage and the replica cascode keeps 0.15 V at ss_cold, 1.62 V.
     - ``line_regulation`` at every corner
   * - 14
     - high
     - NBIAS could float high with the loop dead. M1 sat below an NMOS cascode on VCASN, which is
       off while the loop is dead, and the keeper's gates on NBIAS (about 8.5 pF of channel that
       follows VDD) pulled NBIAS up with the supply. The threshold device then held CTRL low, the
       macro stayed dead after the 1 ms ramp at ss_cold, and the dead state was a DC solution.
     - M1 is a plain diode, as the loop's headroom budget assumes, so NBIAS is held down whenever no current
       flows. The keeper's gates go to VCASN, which is also a diode node. VCASN sits about 0.3 V above
       NBIAS, so the keeper carries less running current than with its gates on NBIAS. Finding 15
       moved the keeper's gates again, to VSS.
     - ``startup_ramp_slow`` and ``noise`` at ss_cold; ``startup_current`` at the ff corners;
       ``keeper_start``
   * - 15
     - medium
     - The keeper's 8.5 pF of gates on VCASN pump VCASN to near VDD on the 1 ms ramp and turn the
       keeper off. The slow ramp starts through that coupling, not through CTRL, and from a dead
       loop at a steady supply the keeper alone takes 175 us at ss_cold. The old keeper row forced
       NBIAS and VCASN from the bench and saw none of it.
     - Keeper gates on VSS, 140 devices of 0.5/20 um, never cut off. Coupling capacitor 0.07 pF, so
       CTRL is small. The keeper row is a transient from a dead loop with no net driven by the
       bench, held to 100 us.
     - ``keeper_start`` at every corner; ``ramp_slow`` prints ``ctrl_peak_v``; the 10 ms ramp
       among the crossings
   * - 16
     - low
     - The loop cascode ``xmpc1`` has 90 mV of source-drain voltage at ff_hot.
     - VCASP raised: the VCASP diode went from l = 10 to l = 8 um, for 124 mV at ff_hot, with
       ``xmp1`` at 207 mV at ss_cold.
     - ``loop_cascode_headroom`` and ``loop_mirror_headroom`` (``headroom`` bench) at every corner;
       ``line_regulation``
   * - 17
     - low
     - At the PWD release the VCASP kick turns the output cascodes on in nanoseconds, and both
       sources pass -7.8 uA into their pins at ff_hot.
     - The VCASP kick device is weak (w = 0.5, l = 4 um) and spreads the charge over a few hundred
       nanoseconds: -0.61 uA on the sources.
     - ``release_reverse`` (``startup_pwd`` prints ``reverse_ua``) at every corner
   * - 18
     - low
     - The output current at ff, 27 C is 0.44% inside the 15% of the process-spread row.
     - The ss figure at 27 C left room, so the core resistor was raised by about 2.5%
       (segments of 7.9 um), which centres ss and ff at 27 C.
     - ``process_spread`` (stretch), which prints every process corner at 27 C
   * - 19
     - low
     - The model's filter time constant and slew were fitted on the same four-block chain and the
       same PWD release as the macro deck that the model is compared with, so the agreement was
       partly built in.
     - Each parameter comes from its own block: loop delay, slew and the replica's resistance from
       bias_core with bias_startup, the time constant from bias_filter loaded by bias_outputs and
       driven through the replica's resistance, the mirror fits from bias_outputs. The model is
       compared with the whole macro on the PWD release and on the 10 us ramp, which no fit uses.
     - ``model_startup`` and ``model_ramp`` at every corner; unit tests of the fits
   * - 20
     - low
     - The keeper is said to fire the kick on slow ramps, but on ramps of 1 to 100 ms the coupling
       capacitor fires it, and at the end of a 1 ms ramp the keeper stack has not charged yet. The
       keeper bench starts with the stack already charged.
     - The keeper note and the README say which path fires on which event, from runs with either
       path taken out. The keeper bench also starts a second macro with every node of the keeper
       stack at VSS, and the row holds the slower of the two.
     - ``keeper_start`` at every corner; ``ramp_slow`` prints ``ctrl_peak_v``
   * - 21
     - low
     - The wire loads between the blocks are lumped to VSS, which drops the coupling between the
       channel's nets (PWDD runs beside VCASP for about 80 um).
     - None needed. The flat extraction of the whole macro keeps that coupling and gives the same
       start-up time.
     - ``macro_startup_pwd`` (whole macro extracted flat) against ``startup_pwd``
   * - 20a
     - medium
     - With every node of the keeper stack at VSS, the keeper alone takes 866 us at ss_cold and
       608 us at tt to start the loop, since CTRL sits at the far end of the stack's RC line.
     - A small PMOS from the end of the first row to CTRL, its gate on the end of the second,
       conducts while the stack charges and is off once it has (note Keeper too slow while its
       stack is not charged).
     - ``keeper_start`` at every corner, its second case
   * - 22
     - high
     - A release of CTRL only when both cores run lets the bandgap hold or fire the loop's kick
       again. With the PNPs drawn 1:1 there is no running state, so CTRL never lets go, and at
       ss_cold a PMOS-input bandgap needs about 1.55 V while the loop runs from about 1.1 V, so
       PCORE is pulled on a slow ramp. The current outputs would then depend on the bandgap.
     - The loop's kick is released by NBIAS alone, as released. The bandgap is kicked by a current
       mirrored from PCORE and cut off by a threshold device on Q1's VEB.
     - every locked row on sitter_bias_vbg, and the planted fault ``pnp_ratio_one``, which fails
       ``vbg_typical`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a); with that fault applied to a copy, ``signoff sim`` of startup_pwd,
       startup_current, noise and supply at tt, ff_hot and ss_cold gave the same current figures as
       without it
   * - 23
     - high
     - An AND release needs new ports or devices in bias_startup, which would change the released
       block, and start-up devices placed in bias_bandgap escape the start-up current row, which
       reads bias_startup's own ammeters.
     - bias_startup is unchanged. The kick in bias_bandgap returns through its own port VSSK, and a
       row of the second product adds its current to bias_startup's.
     - ``startup_current_summed`` (7.50 nA at ff_hot) and the three configurations of sitter_bias
       in CI
   * - 24
     - medium
     - A current-mode core at zero coefficient carries about 1.16 times its PTAT current in each
       branch, 3.0 uA with an amplifier, which takes the macro over the 12 uA supply row.
     - The bandgap is voltage mode, three branches of about 0.52 uA and an amplifier of 0.45 uA.
     - ``supply_current`` on sitter_bias_vbg, 11.16 uA at tt (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 25
     - medium
     - With bias_startup removed the reference is dead and so is the bandgap's amplifier, so a
       stuck bench always shows a zero state; a detector on a branch current would also pass a
       state in which only the resistors conduct.
     - The zero-state bench leaves only the kick's rail VSSK open, keeps bias_startup, and reads
       Q1's emitter current.
     - ``vbg_stuck``, run by ``signoff sim`` at the five corners on commit d95902a: without its
       kick the bandgap starts at every corner, on the 10 us ramp and after a PWD release, because
       the amplifier, biased from the running reference, sees Q1's VEB above R1's top by about
       UT ln 8 at any current below the running one and drives the branches on; no zero state was reached
   * - 26
     - medium
     - A box coefficient needs several temperatures in one figure, while each corner fixes one, and
       an operating point may land in the zero state.
     - One deck steps the temperature from -40 to 125 C, each point a transient from a PWD release
       read once settled. Two rows, at most 30 ppm/C at tt and at most 60 ppm/C at ss_cold and
       ff_hot.
     - ``vbg_tc_typical`` (22.96 ppm/C) and ``vbg_tc_corners`` (23.68 ppm/C at ss_cold) (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 27
     - high
     - The LEF abstract is not safe for place and route. No pin has a use or a direction, so VDD and
       VSS read as signal inputs. The obstructions are only the drawn shapes, which leave routing
       room over the core and the start-up. Metal5 is free over the filter's top plates on PBIAS_F,
       and VSS has a pwell rectangle outside the outline.
     - Each pin has its use and direction from the layout's port helper. The abstract hides the
       drawing, so that each of metal1 to metal4 is one obstruction with the pins cut out, and
       leaves the wells out. Metal5 is obstructed over the filter block and left open over the
       supply trunks, so that the chip's grid can still reach them.
     - the macro configuration's ``lef`` (release runs on commit 7226802), and the abstract's unit
       tests, which read it in OpenROAD after the kit's technology LEF and build a power grid over it
   * - 28
     - medium
     - After a 10 us power-up from 0 V, the start-up block draws 13.1 nA at ff_hot 165 to 175 us
       after the 1.62 V crossing, and above 10 nA until 288 us, while the keeper stack's 12 pF of
       channel refills from VDD. The row read only the PWD release, from a charged stack.
     - The start-up current bench reads a power-up case too, in the same window after the crossing.
       The keeper became ten rows of thick-oxide devices, with a third of the charge per um2, and
       the coupling capacitor 4 x 4 um so that the weaker keeper still fires the kick in time
       (note Start-up current after a power-up). Finding 45 replaced that keeper.
     - ``startup_current`` at every corner, both cases, and ``keeper_start`` (release runs on commit 7226802)
   * - 29
     - low
     - The wire loads between the blocks are lumped to VSS, but the MIM array's lower plate over the
       blocks is VDD, so the supply rejection above 1 MHz on the blocks is lower than on the flat
       macro.
     - Each wire load keeps the rail it was extracted to, and coupling between two channel nets stays
       between them. The datasheet draws the supply rejection on the blocks with their wire loads and
       on the flat macro, naming each. A 0.5 pF capacitor from VCASP to VDD and a 0.75 pF one from
       VCASN to VSS in bias_core lower the rise above 1 MHz (note Supply rejection above the
       filter's corner).
     - ``supply_rejection`` on the macro configuration and on the blocks, drawn by ``make datasheet``;
       every other row held with the capacitors in the release runs on commit 7226802
   * - 30
     - low
     - The keeper row's second case, a stack at VSS at a steady supply, is started by the bypass
       ``xkf``, not by the keeper, and the README said the keeper alone starts it.
     - The bench, the row's text and the README name the second case as the bypass's. A stack not
       charged at the end of a fast ramp is the power-up case of finding 28.
     - ``keeper_start``, with its cases named ``keeper`` and ``bypass`` (release runs on commit 7226802)
   * - 31
     - high
     - A kick through a PMOS switch from VG, its gate on Q1's emitter, stalls at ss_hot with VG near
       0.94 V, above where the branch sources conduct, and VBG settles 131.5 us after the release.
     - An NMOS kick on VG whose gate is pulled up by a 12-device PCORE mirror and pulled down by
       ``xmd`` on Q1's VEB (note Bandgap kick cut off through VG).
     - ``vbg_startup`` (78.9 us worst, at ss_hot) and ``startup_current_summed`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 32
     - medium
     - A 25 nA amplifier tail with a 1.8 pF Miller capacitor slews VG at about 14 mV/us, and VBG
       settles about 100 us after the release at tt.
     - A 0.2 uA tail and about 1.25 pF with a zero resistor of about 1 MOhm (note Bandgap start-up
       limited by the amplifier's slew rate).
     - ``vbg_startup`` and ``vbg_startup_mismatch`` (60.8 us worst) (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 33
     - high
     - At ff_hot a strongly inverted mirror load leaves the LVT pair 0.12 V, the first stage loses
       its gain and VBG reads 1.333 V.
     - An LVT mirror load nearer weak inversion, and the second stage at the load's current density
       (note Bandgap offset from the input pair's headroom at ff_hot).
     - ``vbg_process`` and ``vbg_tc_corners`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 34
     - medium
     - With 8/20 um branch sources the output branch's source leaves saturation at 1.62 V and
       125 C, and the line regulation at ff_hot is 0.48 %/V.
     - Branch sources of 16/20 um (note Bandgap line regulation at ff_hot).
     - ``vbg_line_regulation`` (0.34 %/V at ff_hot) (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 35
     - medium
     - One LVT unit of 30/20 um a side in the input pair gives a sigma of VBG of 0.85% over 30
       samples.
     - Two units a side, and a larger Miller capacitor for the phase margin (note Bandgap spread
       over mismatch).
     - ``vbg_sigma`` (7.04 mV, 0.57%) (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 36
     - low
     - Split into unit segments, the resistors' ratio moves by the segments' end resistance and the
       box coefficient rises from 20 to 40 ppm/C at tt.
     - 54 units of R2 against 5 of R1 (note Bandgap temperature coefficient after splitting the
       resistors into units).
     - ``vbg_tc_typical`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 37
     - medium
     - The loop's phase margin is above 60 degrees, but the phase falls to -180 degrees within a
       factor of 1.6 above the unity-gain frequency, with only 4.1 dB of gain margin at ff_hot, and
       a step into VGM rings.
     - About 3 pF from the amplifier's tail node to VSS (note Bandgap gain margin).
     - ``vbg_gain_margin`` (11.7 dB at ff_hot) and ``vbg_phase_margin`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit d95902a)
   * - 38
     - high
     - VBG follows the supply above 1 kHz: VBG/VDD is 0.039 at 1 kHz, 0.32 at 10 kHz and 0.64 at
       100 kHz at tt, and a 10 us step from 1.98 to 1.62 V moves VBG by 164 to 259 mV at ss_cold.
     - VG on a diode to VDD fed by ``xcs``, the dominant pole on o1 with MIM to VSS, and the input
       pair's n-well on its tail node (note Bandgap supply rejection).
     - ``vbg_supply_rejection`` (largest VBG/VDD from 10 Hz to 1 MHz, 0.017 at ss_cold) and
       ``vbg_supply_step`` (2.9 mV at ss_cold) at every corner (the run of ``signoff/sitter_bias_vbg.toml`` on commit 5b1d416)
   * - 39
     - medium
     - A 300 ns PWD pulse on the running macro at ss_cold takes VBG to 0.01 V, then to the rail
       4.8 us later, and it settles only after 63 us; a release peaks at 1.305 V.
     - The diode on VG carries only what ``xcs`` sinks, so no branch runs while the amplifier is
       unbiased; a standing sink from the load mirror for a deterministic start (note Bandgap start
       and restart).
     - ``vbg_startup`` and ``vbg_peak`` over the release, both ramps and PWD pulses of 100 ns to
       10 us (87.6 us at ss_cold, at most 0.019%), and ``vbg_startup_mismatch`` (the run of ``signoff/sitter_bias_vbg.toml`` on commit 5b1d416)
   * - 40
     - medium
     - None of the bandgap's MOS lines gives junction areas, while the margins rest on them.
     - ``as``, ``ad``, ``ps`` and ``pd`` on every MOS of ``bias_bandgap``.
     - ``vbg_phase_margin``, ``vbg_gain_margin``, ``vbg_startup`` and ``vbg_stuck`` at five corners,
       the margins in the README (the run of ``signoff/sitter_bias_vbg.toml`` on commit 5b1d416)
   * - 41
     - medium
     - The noise row is read behind the output pole, and nothing holds the band: about 347 uVrms
       from 10 Hz to 100 kHz at tt in the first cut.
     - PNPs 1:48 for R2/R1 of 5.75, higher branch currents and a low-gm mirror load (note Bandgap
       noise over a band, with the three largest contributors).
     - ``vbg_noise_band`` (198.0 uVrms at ss_hot) at every corner, the 1 kHz density printed (the run of ``signoff/sitter_bias_vbg.toml`` on commit 5b1d416)
   * - 42
     - medium
     - The bandgap's devices alone are about 6,000 um^2 before the PNP array and spacing, against a
       plan of 4,000.
     - An area plan: bias_bandgap about 7,600 um^2 against 8,000, the second macro about 19,700 um^2
       against 20,000 (README, section Area plan).
     - the key ``sitter_bias_vbg_area`` in ``signoff/pending`` until the second macro is drawn
   * - 43
     - low
     - With VG forced to VDD, leakage holds Q1's VEB at 0.113 V at ff_hot against a firing
       threshold near 0.19 V. Measured on the repaired bandgap, the margin was 36.5 mV at ss_hot,
       42 mV at ff_hot and -5.5 mV at ff_cold, where leakage holds Q1's VEB at 0.41 V.
     - The threshold device ``xmd`` is 0.42/8 um in place of 4/1 um, which raises the firing level
       at every temperature and leaves it about 0.11 V below the running VEB at ff_hot.
     - ``vbg_kick_margin`` (86 mV at ff_cold) (the run of ``signoff/sitter_bias_vbg.toml`` on commit 5b1d416)
   * - 44
     - low
     - ``vbg_temperature`` measures inside its control loop, where a failed transient leaves each
       measure with its old value.
     - Each point writes its own waveform, and ``measure.py`` takes the mean and slope and fails on
       a missing, short or garbled point.
     - ``vbg_temperature``, and the unit tests with a missing point and a point that ends early
   * - 45
     - low
     - The keeper's 100 thick-oxide PMOS depart from the specification's 1.8 V devices.
     - 150 ``pfet_01v8_hvt``; start-up current read 2 ms after each event.
     - ``test_device_class``, ``startup_current`` and ``keeper_start`` (release runs on commit 3796857)
   * - 46
     - low
     - The datasheet allowed PWD high at 0.7 VDD, where the first PWD inverter conducts.
     - PWD high level is VDD; the start-up current's conditions name the 10 us power-up.
     - ``power_down_current``, with PWD at VDD (release runs on commit 3796857)
