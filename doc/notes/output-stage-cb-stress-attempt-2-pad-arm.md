# CB stress on the drawn block, attempt 2: a pad-side arm

After the emitter neck (attempt 1) the CB still left both stress rows at the
compression bench's strongest drive (`signoff sim signoff/pa_driver.toml
compression --samples 0`, extracted block, L_out 42 pH, L_series 40 pH): peak
Vce 2.27 V and least collector-base voltage -0.28 V at fast_cold, -0.27 V at
slow_hot, against 2.0 V and 0 V.

The collector load explains most of it. A passive deck of the output network
at tt (the drawn straps and plates, the extracted 31 fF on coll, the pad
network and 50 ohm) gave 14.4 + j13.1 ohm at 60 GHz at the CB collector, where
the schematic's network gave 10.8 + j5.9 ohm, so the swing for the same
current is about 60% larger. The schematic's pad had XCpad (19 fF) and six
cap_rfcmim bottom plates, and the single 13 um series plate brings about
7 fF.

We added XCpad back as a 7.3 um cap_cmim (80 fF) on a pad_arm port with its
plate inductance, and took L_out to 36 pH and L_series to 50 pH, which gave
11.4 + j6.4 ohm in the same deck. The driver then missed its output match:
S22 -3.33 dB and S21 9.66 dB at slow_hot, S22 -6.14 dB at fast_cold
(`signoff sim signoff/pa_driver.toml sparam --samples 0`, extracted). A sweep
of L_out from 30 to 48 pH and L_series from 30 to 50 pH with XCpad kept S22
above -5.1 dB at slow_hot, and the same sweep with XCpad's arm opened gave
-7.6 to -19.0 dB. The pad network alone already matches the pad, so XCpad
was taken out again.
