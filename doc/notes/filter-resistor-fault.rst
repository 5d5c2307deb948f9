The filter resistor fault and the model
=======================================

The planted fault ``filter_resistor_10x`` draws and netlists every segment of the filter resistor
240 um long instead of 24 um, so the filter is 5 MOhm instead of 500 kOhm. The sign-off plants it
in a copy of the project, rebuilds the filter's layout and runs the start-up bench. The outputs are
then still settling when that bench ends, 170 us after the release: at tt, ff_hot and ff_cold the
start-up time reads 170 us, and at ss_cold and ss_hot the outputs are still below 0.5 uA, so no
time is measured. Both fail the row, and the fault is caught.

The model takes its time constant from the faulty filter, so its start-up time moves with the
transistors'. The tables compare the model bench's figures on commit 8d61729, from
``signoff run signoff/sitter_bias.toml -j 2 --only spec``, with the same bench on a copy of that
commit with the patch applied, from ``signoff sim signoff/sitter_bias.toml model --corner
tt,ss_cold,ff_hot,ss_hot,ff_cold -j 2``. The model bench lengthens its own runs until the filter's
tail holds 20 time constants, so it measures the slow start-up in full, where the start-up bench
stops at 170 us.

After the PWD release:

========  =========  ========  ========  ===========  =========  ========  ========  ===========
Corner    Without the fault                            With the resistor ten times too large
--------  ------------------------------------------  ------------------------------------------
..        Tau (us)   Model     Macro     Error (%)    Tau (us)   Model     Macro     Error (%)
========  =========  ========  ========  ===========  =========  ========  ========  ===========
tt        6.34       44.6 us   44.5 us   0.18         55.97      393.4 us  390.9 us  0.63
ss_cold   7.54       55.9 us   55.8 us   0.15         66.53      488.8 us  485.9 us  0.58
ff_hot    5.30       35.3 us   35.1 us   0.47         46.91      312.0 us  310.1 us  0.64
ss_hot    8.13       54.7 us   54.5 us   0.35         72.35      486.4 us  484.0 us  0.50
ff_cold   4.91       36.0 us   35.9 us   0.24         43.14      313.5 us  311.2 us  0.74
========  =========  ========  ========  ===========  =========  ========  ========  ===========

After VDD crosses 1.62 V on the 10 us ramp:

========  ========  ========  ===========  =========  =========  ===============
Corner    Without the fault                With the resistor ten times too large
--------  -------------------------------  -------------------------------------
..        Model     Macro     Error (%)    Model      Macro      Error (%)
========  ========  ========  ===========  =========  =========  ===============
tt        39.8 us   40.8 us   2.47         388.7 us   386.2 us   0.64
ss_cold   51.7 us   52.4 us   1.44         484.5 us   481.4 us   0.65
ff_hot    30.2 us   31.2 us   3.20         306.9 us   305.1 us   0.60
ss_hot    48.7 us   49.8 us   2.28         480.4 us   477.8 us   0.55
ff_cold   32.3 us   32.9 us   1.94         309.8 us   307.5 us   0.77
========  ========  ========  ===========  =========  =========  ===============

The slew rate hardly moves with the fault (0.183 to 0.181 V/us at tt), since it is the replica's
current over the filter's capacitance and the resistor is not in that path. The time constant
grows by 8.8 times rather than 10. The replica's resistance, 55.0 kOhm at tt as the model bench
measures it, does not grow with the filter, and neither do the resistor's contacts. A 24 um
segment is 24.9 kOhm, of which 24 kOhm is body at about 1 kOhm/um, so the faulty filter is about
20 x 240.9 kOhm. That gives (4818 + 55.0) / (498 + 55.0) = 8.81 at tt, close to the simulated 8.83,
with the capacitance unchanged. This is a hand estimate from the netlist's own figures, not a
simulation of the contacts alone.
