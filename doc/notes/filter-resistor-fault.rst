The filter resistor fault and the model
=======================================

The planted fault ``filter_resistor_10x`` draws and netlists every segment of the filter resistor
240 um long instead of 24 um, so the filter is 5 MOhm instead of 500 kOhm. The sign-off plants it
in a copy of the project, rebuilds the filter's layout and runs the start-up bench. The outputs are
then still settling when that bench ends, 170 us after the release: at tt, ff_hot and ff_cold the
start-up time reads 170 us, and at ss_cold and ss_hot the outputs are still below 0.5 uA, so no
time is measured. Both fail the row, and the fault is caught.

The model takes its parameters from the faulty filter, so its start-up time moves with the
transistors'. The table compares the model bench's figures on commit 7e4aff0, from
``signoff run signoff/sitter_bias.toml``, with the same bench on a copy of that commit with the
patch applied, from ``signoff sim signoff/sitter_bias.toml model`` at each corner. The model bench
lengthens its own runs until the filter's tail holds 20 time constants, so it measures the slow
start-up in full, where the start-up bench stops at 170 us.

========  =========  ========  ========  ===========  =========  ========  ========  ===========
Corner    Without the fault                            With the resistor ten times too large
--------  -------------------------------------------  -------------------------------------------
..        Tau (us)   Model     Macro     Error (%)    Tau (us)   Model     Macro     Error (%)
========  =========  ========  ========  ===========  =========  ========  ========  ===========
tt        6.33       44.5 us   44.5 us   0.06         55.95      393.3 us  390.9 us  0.60
ss_cold   7.52       55.3 us   55.8 us   0.91         66.50      488.5 us  485.9 us  0.53
ff_hot    5.30       35.3 us   35.1 us   0.41         46.90      312.0 us  310.1 us  0.62
ss_hot    8.12       54.7 us   54.5 us   0.22         72.33      486.3 us  484.0 us  0.48
ff_cold   4.91       35.7 us   35.9 us   0.48         43.13      313.4 us  311.2 us  0.70
========  =========  ========  ========  ===========  =========  ========  ========  ===========

The time constant grows by 8.8 times rather than 10, and the slew rate falls by about the same
factor. The shortfall was not taken apart. The resistor's contacts, which do not lengthen with
the body, and the replica diode's own resistance in series with the filter both pull the ratio
below ten, but their shares were not simulated.
