Bandgap start and restart
=========================

VBG reaches its final value in three steps after a PWD release or a supply ramp: the reference
brings PCORE up, the amplifier's output o1 slews to the level at which xcs conducts, and then VBG
follows the branch current with the time constant of R2 and its load (about 10 to 13 us with
10 pF). The last step alone takes about 50 us to 1%, so the first two must be short and must
not overshoot. This note collects the failures met while repairing the restart after a short
PWD pulse.

Short PWD pulse in the first cut
--------------------------------

At ss_cold a 300 ns PWD pulse on the running macro took VBG to 0.01 V and then to 1.947 V, the
rail, 4.8 us after the pulse, and a release from a settled power-down peaked at 1.305 V. The
sources' gate VG was high impedance and discharged; xpv could not lift it in 300 ns, the
amplifier lost its bias with PCORE, and on release the three branches ran far above nominal into
a discharged VBG. With the diode on VG (note Bandgap supply rejection) the branches carry
exactly the diode's current, and the diode carries only what xcs sinks, so nothing drives the
branches while the amplifier is unbiased.

Slew and overshoot
------------------

The amplifier charges its 7.2 pF compensation capacitor with the tail current, so o1 needs 15
to 20 us to reach xcs's threshold, and the loop only sees a signal once branch current flows.

- An output branch of twice the current halved R2 and the time constant, and settled in 56 us
  at ss_cold, but o1 slewed past its final level while the loop had no signal, xcs in weak
  inversion multiplied that by 2.6, and VBG peaked 17 to 22% high. With the slower output node
  the same current overshoot had been filtered. It also doubled the noise bandwidth (note
  Bandgap noise).
- A boost into o1, enabled while the branches were off, settled in 47 us at ss_cold. Switched
  by an NMOS on VG it leaked at ff_hot (VBG 1.253 V, 18 dB of loop gain); switched by a
  detector of the branch current it needed about 30 nA standing, three times what the start-up
  current row leaves, and at 2 nA it was too slow to help.
- Holding o1 through power-down, with xcs switched off at its source, made the release fast
  after a short pulse, but o1 floats during a long power-down; in one trial its operating point
  came out high and the release peaked 23% high at ss_cold and 58% at ff_cold.

None of these was kept. o1 is pulled to VSS in power-down as before.

Inputs balanced in the dead state
---------------------------------

With the pair's well on its tail node, the tail's rise after a release couples both inputs up to
about 0.46 V through the pair's gate capacitance. At ss process, 1.62 V and -10 C they sat within
5 mV of each other, the amplifier barely moved o1, and the kick did not fire because Q1's emitter
was above its threshold: VBG started 135 us after the release. The five corners did not show
it; the temperature bench did.

Fix: a standing sink of about 30 nA from VG, two long LVT NMOS on the load mirror's gate (xtr1,
xtr2). As soon as the amplifier is biased the branches carry some tens of nA, Q1's emitter then
sits about UT ln 48 above the top of R1, and the amplifier turns the branches on. The diode's
current is set by the loop, so the sink takes a share of it from xcs and costs no supply
current once the bandgap runs. xpv had held VG at VDD in power-down, which left the sink a long
way to pull; without it VG rests where the diode carries no current and the sources still carry
only leakage. The -10 C start came down to 92 us, and the power-down current at ff_hot is
14.0 nA against the 20 nA stretch row.

The figures above come from scratch copies of the cell at the sign-off's corner settings; the
copies were not kept. The committed cell is judged by ``vbg_startup``, ``vbg_startup_mismatch``
and ``vbg_peak`` over the release, both ramps and PWD pulses of 100 ns, 300 ns, 1 us and
10 us, and the temperature bench runs a release at each of its twelve temperatures.
