# Pad diodes, attempt 2: a wide drain stripe

## What was tried

The first attempt showed that the kit's hv MOS cards set the drain diode's resistance through the junction network in series with the drain (`rjundo = 5000*l/w`, with `rbulko` and `rwello`). We then tried a wider drain stripe, 4 um (`z2`) on both diodes, so that each micrometre of gate width carries more drain junction, and retuned L_N at typical (network and hbm testbenches, tt, schematic, ideal MIM capacitors).

## Result

The network loss fell to 5.5 dB, from 7.45 dB with the standard stripe, but the peaks rose to 15 V (PD) and 20 V (NS), from 7.1 V and 6.9 V.

## Why it fails

The model's forward resistance follows gate width and length through the junction network, and not the junction area, so the drain area buys no conduction. Both the network row (2.5 dB) and the discharge rows (3.0 V) stay unmet, and the discharge rows by more than before.
