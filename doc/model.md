# Behavioural model of the driver

The Verilog-A model `pa_driver_model` (`model/pa_driver.va`, ports `rfin pad
vss`) is the driver as two stages in cascade that share one inner node,
`mid`, which stands for the interstage node `dout` of the top netlist. The
driver stage runs from `rfin` to `mid` and holds the input match and the
driver. The output stage runs from `mid` to `pad` and holds the cascode, its
collector network, its straps and the pad network with the pad protection.
OpenVAF compiles it, and it is continuous-time only.

## Equations

Each stage is its two-port Y matrix at the fit frequency (60 GHz), with port
currents into the stage:

- I1 = Y11 V1 + Y12 V2
- I2 = F(Y21 V1) + Y22 V2

A self admittance (Y11, Y22) is G + jwC + 1/(jwL), where L = 0 leaves the coil
out. A transfer admittance (Y12, Y21) is G + jwC, and its C may be negative.
The two coils at `mid` are one branch of their parallel value, because two
ideal coils in parallel leave the DC solution singular.

The forward current goes through two Rapp laws in turn,

R(x; I, p) = x / (1 + |x / I|^(2p))^(1/(2p))

F(x) = R(R(x; Isoft, 1); Isat, p)

The soft law, of sharpness 1, has a cubic term at small signal (the gain
falls by 3/8 (A/Isoft)^2 for a sine of amplitude A), so it sets the
third-order intermodulation. The knee, with saturation current Isat and
sharpness p, sets the compression point. A Rapp law sharper than 1 has no
cubic term, and the stages' curves need both: their gain falls as the square
of the drive below -1 dB and then turns sharply. At small signal F(x) = x, so
the 60 GHz gain of the model is exactly the cascade of the two fitted Y
matrices between 50 ohm ports.

## Parameters

Each name below carries the prefix `driver_` or `output_`.

| parameter | unit | fitted from |
|---|---|---|
| `input_conductance_s` | S | Re Y11 at 60 GHz |
| `input_capacitance_f`, `input_inductance_h` | F, H | Im Y11 and its slope at 60 GHz |
| `reverse_conductance_s`, `reverse_capacitance_f` | S, F | Y12 at 60 GHz |
| `forward_conductance_s`, `forward_capacitance_f` | S, F | Y21 at 60 GHz |
| `output_conductance_s` | S | Re Y22 at 60 GHz |
| `output_capacitance_f`, `output_inductance_h` | F, H | Im Y22 and its slope at 60 GHz |
| `saturation_current_a` | A | the stage's compression curve |
| `knee_sharpness` | 1 | the stage's compression curve, within 0.5 to 20 |
| `soft_saturation_current_a` | A | the stage's compression curve, within 1 to 30 times its strongest drive (1 kA leaves it out) |

## Fit

The model testbench (`model` in `signoff/pa_driver.toml`, `python3 -m
model.bench`) runs the blocks at the corner, fits the card and simulates the
compiled model. Every block run has the whole bias mirror on the bench
supply and reference of the other testbenches, and both stages present, so
that the mirror and VCC carry their real DC loads. The top netlist is read
without its leaf includes, so the extracted output stage and pad protection
from `$SIGNOFF_NETLIST` are the only copies, and the signal path is cut at
`dout` into a driver side and an output side.

- The output stage's Y comes from an S-parameter sweep of 50 to 70 GHz in
  0.5 GHz steps, from `dout` to the pad, with the driver idle and terminated
  in 50 ohm. The 100 pF DC blocks of the ports are taken out of the measured
  matrix.
- The driver's Y comes from the same sweep from `rfin` to `dout`, with the
  output stage and the pad network on `dout` and the pad into 50 ohm. The
  output stage's input admittance under that load, from its own run, is then
  taken off the driver's Y22. Loaded so, the driver's Y holds the coupling
  of the output stage back into it through VCC and the bias mirror, which
  the interstage node alone does not carry.
- C and L of a self admittance solve B = wC - 1/(wL) and dB/dw = C +
  1/(w^2 L) at 60 GHz, the slope by central difference over 59.5 and 60.5
  GHz. Where one of them comes out negative it is set to zero, and the other
  matches B alone.
- Each stage's compression curve is one 60 GHz transient from a 50 ohm
  source whose amplitude rises in a staircase, 24 periods (0.4 ns) a step,
  each step read over its last 6 periods. Under drive the bias drifts with a
  time constant near 0.2 ns, and each step starts from the drift of the one
  below it (`doc/notes/model-compression-window.md`). The driver is loaded by
  the output stage with its collector network and the pad into 50 ohm, but
  without the pad protection, which makes the transient several times
  longer. The output stage drives the pad network into 50 ohm.
- The drive of a level is |Y21| times the fundamental at the stage's input,
  and its ratio is the stage's voltage gain over that at the weakest level.
  Isat, p and Isoft minimise the dB error between that ratio and the
  describing function of the forward law on a sine, over the levels compressed by at most
  4 dB. A curve that never compresses by 1 dB, or a fit worse than 0.5 dB
  rms, fails the testbench.

The card is written to `model_card.sp` in the run folder as `.model
pa_driver_fit pa_driver_model`. The testbench then compiles the model there,
and prints its 50 ohm gain at 60 GHz (`gain_db`), its OP1dB from a stepped
transient (`op1db_dbm`), the whole driver's S21 from its own sweep
(`driver_s21_db`) and `gain_error_db`, the magnitude of their difference. The
whole driver's sweep is used for that comparison only. The testbench fails
when the compiled model departs from the cascade of its card by more than
0.01 dB.

## What it leaves out

- Coupling between the stages other than through `mid`, except as the
  loaded driver run folds it into the driver's Y. The output stage's 60 GHz
  current on VCC reaches the driver through its collector feed and through
  the bias mirror that feeds its base. With the driver's Y taken with the
  output stage idle instead, the cascade misses the driver's S21 by up to
  0.55 dB (`cascade_alone_db`, `doc/notes/model-supply-coupling.md`). The
  coupling at large signal is left out.
- Frequency dependence away from 60 GHz beyond one C and one L on each self
  admittance. Transfer admittances are fitted at 60 GHz alone.
- AM-PM conversion, harmonics and the compression of the input and output
  admittances. Only the forward current compresses, and the bias drift under
  drive enters only through the stages' measured curves.
- Noise, temperature and supply. A card holds one corner.

## Results

Extracted output stage and pad protection, `make model-card CORNER=C`
(`signoff sim signoff/pa_driver.toml model --corner C`) on the tree of commit
1754848. The compression testbench's OP1dB of the whole driver is from the
clean-clone sign-off run of commit 143047d, on the same core.

| corner | driver S21 | model gain | gain error | model OP1dB | driver OP1dB, compression testbench |
|---|---|---|---|---|---|
| tt | 15.852 dB | 15.852 dB | 0.000 dB | 7.19 dBm | 6.34 dBm |
| slow_hot | 13.328 dB | 13.324 dB | 0.004 dB | 5.74 dBm | 4.69 dBm |
| slow_cold | 15.676 dB | 15.671 dB | 0.005 dB | 5.67 dBm | 4.73 dBm |
| fast_cold | 17.962 dB | 17.962 dB | 0.001 dB | 7.67 dBm | 7.03 dBm |
| fast_hot | 16.348 dB | 16.347 dB | 0.000 dB | 7.78 dBm | 6.75 dBm |

| corner | driver Isat, p, Isoft | fit rms | output Isat, p, Isoft | fit rms |
|---|---|---|---|---|
| tt | 17.5 mA, 5.44, 41.2 mA | 0.030 dB | 39.3 mA, 3.36, 102 mA | 0.003 dB |
| slow_hot | 14.3 mA, 2.59, 35.3 mA | 0.024 dB | 35.2 mA, 2.44, 144 mA | 0.026 dB |
| slow_cold | 12.6 mA, 2.98, 35.1 mA | 0.038 dB | 33.4 mA, 2.15, 191 mA | 0.028 dB |
| fast_cold | 25.9 mA, 10.1, 52.4 mA | 0.068 dB | 51.5 mA, 2.41, 113 mA | 0.021 dB |
| fast_hot | 28.7 mA, 4.71, 56.1 mA | 0.024 dB | 48.5 mA, 2.72, 140 mA | 0.037 dB |

A corner takes about 2.5 minutes on one core, most of it in the two
compression runs (`driver_levels`, `output_levels`). Every run log prints the
HBT thermal NaN message once and, at slow_hot, slow_cold and fast_hot, the
kit's rppd vmax warning, all at operating points, none inside a transient
step. In the release run (tree of 9fafc90) the slow_cold
output-stage transient also printed one "singular matrix" at the node inside
an rppd of the bias feed, during the first Newton attempt of its operating
point, before dynamic gmin stepping converged. It is the same diverged
attempt that doc/notes/operating-point-nan.md describes, and no figure comes
from it. The testbench fails on a warning that stands inside a transient.

The model's OP1dB reads 0.6 to 1.05 dB above the compression testbench's.
Its stages' curves are read 0.4 ns into each step, the output stage's from a
50 ohm source, and the driver's without the pad protection in its load. Only
the forward current compresses. The model should therefore not stand in for
the driver's own compression figures.

With the planted interstage slip (`tests/faults/interstage_cap.patch`, the
interstage plate drawn 4.4 um long), the model's gain reads 8.58 dB at
slow_hot against a driver S21 of 8.59 dB, and 10.67 dB at tt, so the
model_s21 row catches it at slow_hot (`signoff sim` on a patched scratch
copy).
