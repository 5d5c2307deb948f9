Bandgap noise over a band
=========================

The noise row of VBG is read at 100 kHz, above the pole of R2 with the 10 pF load, so it said
little about the noise a sensor chip sees. Integrated from 10 Hz to 100 kHz the first cut gave
347 uVrms at tt and 367 uVrms at ff_hot, against the 200 uVrms that ``vbg_noise_band`` now
allows. ngspice's per-device totals over that band named Q1 first (153 uVrms at tt, almost all
of it the kit's PNP flicker noise), then the input pair (172 uVrms over its four units) and the
Q2 array.

Where it comes from
-------------------

Nearly everything inside the loop reaches VBG through the gain R2/R1, which was 10.8 with PNPs
1:8. Most of the noise above a few hundred hertz is white, from the thermal noise of the
amplifier and the sources at a few hundred nanoamps, and it is integrated up to the pole of R2
with the load. That pole is also the time constant of VBG's start, so the noise bandwidth and
the start-up time are tied together, and the supply row limits the currents.

What the design does
--------------------

- PNPs 1:48 in place of 1:8, so R2/R1 is 5.75 and every contributor inside the loop, Q1's
  flicker noise included, is divided by about 1.9. The array is a 7 x 7 core in the area plan.
- Branch currents raised from 0.52 to 0.62 uA at 27 C, which lowers the noise and shortens the
  start; the supply current is 11.73 uA at tt against 12.
- A mirror load of three long LVT NMOS a side, for a low gm against the pair's, with its gate
  area small enough for the supply rejection at ss_cold.

At tt the three largest contributors are now the source xm2 (72 uVrms, 17% of the band's noise
power), Q1 (65 uVrms, 14%) and the output source xm3 (60 uVrms, 12%). xm2 feeds the node with
the larger impedance, R1 and the array, so its current noise appears at the input about four
times more strongly than xm1's. Q1's flicker noise grows only with the 0.3 power of the number of
units in the kit's model (AF = 1.3), so a larger Q1 would buy little. xm3's noise goes straight
into R2. The band noise is highest at the hot corners, where thermal noise is higher.

Trials that failed
------------------

- An output branch of twice the current shortened the start, but doubled the noise bandwidth:
  229 to 249 uVrms over the corners.
- A low-pass filter from VG to the output source's gate put the filter's own kT/C noise on that
  gate, times gm of xm3 and R2 (about 8): 245 to 271 uVrms.
- With the compensation capacitor on o1 drawn as an NMOS gate, ngspice's .noise gave 208 uVrms
  against 241 uVrms with an ideal capacitor of the same value, with Q1's share a third as large.
  A transient with a 2 nA step into Q1's emitter gave the same 0.374 MOhm to VBG in both
  versions, so the small-signal result of the MOS capacitor was not to be trusted, and the
  compensation capacitor is MIM.

The figures of the first cut come from the noise bench on commit f0c483c; the trials ran on
scratch copies of the cell at the sign-off's corner settings, which were not kept. The contributors
at tt come from the noise bench's note on the committed cell.
