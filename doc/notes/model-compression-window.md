# Model compression read before the bias settled

The first model testbench ran each compression level as a transient of its
own and read it over 6 periods after 0.2 ns. The model's OP1dB then came out
5.82 to 8.30 dBm, where the compression testbench gives the driver 4.69 to
7.03 dBm on the same core, 1.41 dB lower at slow_hot (`signoff sim
signoff/pa_driver.toml model --corner C`, extracted core).

## Cause

Under drive the bias of both stages drifts for about a nanosecond. We ran
the driver's 0 dBm level at slow_hot for 1.2 ns in a scratch copy of the
testbench's deck and read its gain over 5 periods ending every 0.1 ns. The
gain fell from 1.49 dB below its small-signal value at 0.2 ns to 2.13 dB at
0.4 ns, 2.65 dB at 0.8 ns and 2.73 dB at 1.2 ns, a time constant near 0.2 ns.
Read at 1.1 to 1.2 ns, the driver's three strongest levels were 0.6 to
0.9 dB further compressed than at 0.2 ns.

## Fix

Longer runs at every level would have tripled the testbench's time. The
levels of each block are now one transient whose source amplitude rises in
a staircase of 0.4 ns steps, made of sine sources in series that each start
at a step. Each step starts from the drift of the level below, so it needs
less time to settle. One level of each block was dropped, and a corner takes
2.7 to 3.3 minutes, about as before. The driver's gain at -3 dBm now reads
2.57 dB down at tt, against 1.99 dB before, and the model's OP1dB is 5.71 to
7.73 dBm, 1.06 dB above the compression testbench at slow_hot. The rest of
that gap is left (the driver's compression load lacks the pad protection,
the output stage is driven from 50 ohm, and the compression testbench reads
its levels over 0.2 to 1.2 ns).
