# CB stress on the drawn block, attempt 3: load, damping and base feed

Scratch copies of the drawn block, each changed in one thing from the plan of
attempt 1 (emitter neck, L_out 42 pH, L_series 40 pH, XRcoll 107 ohm, XRcbb
50 ohm), run through the compression bench (`signoff sim
signoff/pa_driver.toml compression --samples 0`, extracted block). The rows
ask for a peak Vce of at most 2.0 V and a least collector-base voltage of at
least 0 V; the plan itself gave 2.27 V and -0.28 V at fast_cold, 1.74 V and
-0.27 V at slow_hot.

| change | fast_cold peak Vce, least Vcb, OP1dB | slow_hot peak Vce, least Vcb, OP1dB | other |
|---|---|---|---|
| L_out 36 pH, L_series 50 pH | 2.27 V, -0.24 V, 6.72 dBm | 1.76 V, -0.28 V, 4.46 dBm | block row 3.34 dB at slow_cold |
| XRcoll 71 ohm | 2.18 V, -0.16 V, 5.87 dBm | 1.71 V, -0.22 V, 3.69 dBm | S21 11.52 dB at slow_hot |
| XRcbb about 420 ohm (w=1u l=1.6u) | 2.27 V, -0.24 V, 6.71 dBm | 1.77 V, -0.14 V, 4.00 dBm | |
| L_trap on the collector side of the bar's strap | 2.33 V, -0.28 V, 7.07 dBm | | |
| emitter strap 14 pH instead of 8.9 pH | 2.13 V, -0.09 V, 5.12 dBm | | S21 11.19 dB at slow_hot |

None of them meets either row, and each costs OP1dB, the block row or S21.

Cause: the drawn network steps the collector swing down to the pad, where
the schematic's pi stepped it up 1.25 to 1.3 times. The schematic had about
60 fF at the pad (XCpad and six cap_rfcmim bottom plates with their
substrate network), the collector right at the inductors, and a 3 pF series
cap. The drawn block has 7 fF at the pad, the 7.1 pH collector bar strap in
front of the inductors and a 0.26 pF plate whose reactance L_series takes
up. At 60 GHz the collector sees 14.4 + j13.1 ohm against 10.8 + j5.9 ohm on
the schematic (passive deck of the output network at tt), and restoring the
pad's capacitance breaks the output match (attempt 2). The rows stand in
`signoff/pending` with these figures.
