# Pad diodes, attempt 3: a sweep of length, fingers and finger width

## What was tried

As a third attempt we swept single drain diodes over gate length (kit minimum and 0.6 um), fingers (1, 2 and 10) and finger width (2, 6 and 20 um) at tt with `sizing/diode_tau.py` (`make sizing`), and took the forward resistance 2.5 to 3 V past the rail and the series resistance at 60 GHz and 1 V reverse. Both are given as times the whole drain capacitance, junction and overlap.

## Result

The least forward product is 796 fs (sg13_hv_pmos, l = 0.4 um, two 20 um fingers) and 867 fs for the nmos, four to six times the ESD diodes' figures (186 fs and 143 fs). The 60 GHz product lies between 217 and 800 fs.

## Why it fails

With 796 fs, an on-resistance of 1.37 ohm needs about 580 fF for each diode, so 1.2 pF for the pair. The Q = 12 inductor that tunes it adds about 38 mS of shunt loss at 60 GHz, and the diodes at 500 fs add about 85 mS, which is about 12 dB of network loss. A 2.5 dB loss allows only 14 mS in all. No geometry of these devices meets the network row and the two discharge rows together with this model, so the discharge rows are recorded as out of reach. The diodes are sized instead by the network row, as the largest that it allows.
