Failures in the model's first runs
==================================

Three faults showed up while the real-number model and its bench were brought up. Each was caught
by a check of the project's own, and none reached a committed figure.

Outputs unknown from the first instant
--------------------------------------

In the first run of the model bench the model's table began with NaN on every output, and the
bench stopped on the non-finite number. The harness gives VDD and PWD their values in their
declarations, and a declaration's initial value raises no event in Icarus, so the model's
``always @(pwd, vdd)`` block never ran and the inputs still counted as unknown. The enable is now a
continuous assignment, which is evaluated at time zero, and the integration loop runs from time
zero instead of waiting one step.

Settled drive read across the end of the sweep
----------------------------------------------

The output characterisation first swept the gate drive up to 130 us and then held it at its settled
value, while the settled window ran from 130 to 140 us. The first microsecond of that window still
held the top of the sweep, so the mean drive came out 5 mV high, and the bench's check of the
settled drive against the loop's stopped the run. The sweep now ends at 120 us.

Testbench that never ended
--------------------------

The first version of the model's testbench waited ``2 us - TAU`` between two checks, which is
negative with TAU at 5 us. Icarus takes a negative delay as a huge unsigned one, so the simulation
ran on without reaching ``$finish``. The checks are now ordered by time, so every wait is positive.
