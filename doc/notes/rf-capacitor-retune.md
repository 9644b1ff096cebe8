# Retuning on the RF capacitor models

Three failures came up while the matches were retuned on `cap_rfcmim` and
C_N's plate inductance (sparam and network testbenches, schematic, with the
first strap estimates: tank strap 9.8 pH, pad decoupling strap 6.6 pH).

## L_N could not tune the tank

The tank strap (9.8 pH) and two 45 um C_N plates (about 9.5 pH at 60 GHz)
already gave more inductance than the pad needs, about 12 pH. The least loss
called for a negative L_N, and with L_N at zero the network still lost
10.5 dB. A larger C_C made it worse. C_N is now twelve 18.3 um plates
(0.95 pH in all), and the floor-plan estimate of the tank strap is 1.4 pH, so
L_N (13 pH) tunes the tank again and carries most of its inductance.

## The VCC banks resonated near 40 GHz

The output stage's VCC decoupling and the pad protection's decoupling formed
a parallel resonance through their straps near 38 to 42 GHz, which took K to
-1.1 to -2.2 at every corner. Most of the feedback ran through the bias
mirror's supply pin. A 5.9 ohm rppd in series with the output bank damps it at
no cost in gain.

## The pad decoupling added loss

With 4 pF of pad decoupling, D_P's return to ground was inductive at 60 GHz
and the best network loss was 7.8 dB. A 0.5 pF bank, which series-resonates
with its strap near 75 GHz, gave 6.1 dB in the same run.
