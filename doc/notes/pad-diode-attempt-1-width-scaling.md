# Pad diodes, attempt 1: scaling the drain width

## The model's junction network

We first sized D_P and D_N by their drain junction alone, using the on-resistance times capacitance of the kit's 2 kV ESD diodes (186 fs for p+ in n-well, 143 fs for n+ in p-substrate). At the pad's 1.0 V bias that gives 139 fF and 106 fF of junction for 1.34 ohm each, enough for a 3.0 V peak at 1.33 A with 0.2 ohm of wiring. We expected the model's forward resistance to come only from the linear continuation of the junction above IMAX, about 5.3/N and 6.4/N ohm for N instances, and no series resistance on the reverse-biased junction at 60 GHz.

The kit's hv MOS cards carry a junction and bulk resistance network in the plain devices (`rjundo` and `rjunso` of 5000 l/w, `rbulko` and `rwello` of 0.001 to 0.002 ng/w). This network sets both the forward drop and the junction's series loss at 60 GHz. The forward resistance therefore falls with total gate width and grows with gate length, and does not depend on the instance count. For one-finger pmos at l = 0.45 um, sixteen instances of 31 um gave 4.5 ohm between 0.7 A and 1.33 A, and 32 instances of 15.5 um gave 4.4 ohm. In a scratch copy of the cards with that network set to zero, sixteen instances gave 0.44 ohm (pmos) and 0.63 ohm (nmos) for widths of 6 um and 31 um alike, which is close to the IMAX figures that we had assumed.

For the drain widths that the junction rule gives (960 um of pmos, 704 um of nmos), the model drops 6.9 V and 6.8 V at 1.33 A. In the network the same resistance makes the junctions far lossier at 60 GHz than the ESD diode's tau implies. A well or substrate resistor on the bulk would only add to this, so we placed none.

The gate overlap of the hv nmos is also larger than we had allowed for: 0.35 fF/um for a single finger, more than its 0.28 fF/um of junction. With shared drains (ng=10) the nmos has 0.25 fF/um of overlap beside 0.15 fF/um of junction, and the pmos 0.17 fF/um beside 0.15 fF/um, so the two diodes carry 334 fF of overlap on top of 245 fF of junction. `sizing/diode_cj.py` prints both parts and the model's forward drop.

## What was tried

We scaled both diodes together (16 instances at k = 1, pmos l = 0.4 um, nmos l = 0.45 um, ng = 10) and retuned L_N at typical for each case (network and hbm testbenches, tt, schematic, ideal MIM capacitors):

| width scale k | tuned L_N | network loss, tt | PD peak, tt | NS peak, tt |
|---|---|---|---|---|
| 0.25 | 50 pH | 2.32 dB | 11.3 V | 12.5 V |
| 0.5 | 26 pH | 4.17 dB | 9.6 V | 9.6 V |
| 1 | 15 pH | 7.45 dB | 7.1 V | 6.9 V |
| 2 | 9 pH | 11.3 dB | 4.5 V | 4.4 V |
| 3 | 6 pH | 14.0 dB | 3.5 V | 3.3 V |

## Why it fails

Loss and peak move in opposite directions with width, because the model's resistance falls with width as the junction capacitance grows. Even at three times the planned width the peaks stay above 3.0 V, while the loss is more than five times the 2.5 dB of the network row. No width meets both the network row and the two discharge rows. We kept k = 1 for the first cut, the junction that the ESD diode's tau calls for.
