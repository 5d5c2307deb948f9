Reverse current on the sources at the PWD release
=================================================

At the PWD release the kick pulls VCASP from VDD to about 0.1 V. With a kick device of w = 2,
l = 1 um that took a few nanoseconds at ff_hot. The output cascodes turn on that fast, and the
charge of their new channels is drawn partly from the pins, so both sources passed -7.8 uA into
their hold sources for about 5 ns (``startup_pwd``, ff_hot, schematic).

The VCASP kick device is now w = 0.5, l = 4 um. It spreads the same charge over a few hundred
nanoseconds, and the least source current after the release is -0.61 uA at ff_hot. The loop still
starts within a microsecond, since the PCORE kick is unchanged, and the start-up time at ss_cold
did not move. The sinks show a dip of up to -1.0 uA at ff_hot at the same instant.
``startup_pwd`` now prints ``reverse_ua``, the largest current against an output's own direction
after the release, and the project's row ``release_reverse`` holds it to 1.5 uA. On the extracted
blocks the worst is 0.80 uA, at ff_hot.
