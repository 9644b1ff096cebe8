# Pad decoupling as four small cap_cmim plates

## What failed

The first drawing of the rows kept the pad decoupling as four 9.1 um plates,
now cap_cmim with their plate and feed inductance in the top netlist. The
four plates in parallel carry 2.38 pH (l_cesd_dec) and their drawn feed to
the dec port 0.48 pH, so the 0.5 pF bank series-resonated near 130 GHz,
where the earlier cap_rfcmim bank on the 6.6 pH floor-plan strap estimate
resonated near 75 GHz. In the whole sign-off run (`signoff run
signoff/pa_driver.toml`, commit a52d490) the doubled-strap K fell to 0.324
at fast_cold and below 1 at four corners.

Sweeping the plate inductance in the doubled-strap testbench at fast_cold
(`signoff sim signoff/pa_driver.toml sparam_straps --corner fast_cold
--samples 0 --at l_cesd_dec=...`) gave K of 0.47, 0.84, 1.21 and 1.43 at 6,
9, 12 and 16 pH. Setting the output stage's four straps back to their
floor-plan estimates alone left K at 0.54, so the pad decoupling was the
cause.

## Fix

The bank is one 18.3 um plate of 0.5 pF, the size of a C_N plate, on a
17.1 um feed. Its plate and feed inductance is 11.36 pH and its drawn feed
0.35 pH, so it resonates near 62 GHz. The doubled-strap K is then 1.09 at tt,
1.61 at slow_hot, 1.18 at slow_cold, 1.09 at fast_cold and 1.08 at fast_hot,
and the plain sparam K is 2.57 at fast_cold (`--samples 0`, extracted pad
protection). The network loss rose by about 0.07 dB to 2.24 dB at slow_hot.
