# Long records on the model

A 60 GHz transient of the whole driver on transistors takes about 9 minutes a
corner, so power sweeps, two-tone tests and band sweeps are run on the
Verilog-A model (`model/pa_driver.va`, module `pa_driver_model`) instead. Each
record places the model between a 50 ohm source and a 50 ohm load in ngspice
and reads the fundamental, or each tone, from the transient by a Fourier sum
over a whole number of cycles. Input levels are available power from the
source, and output levels are power in the load.

Every figure below comes from the model, not from transistors, and only
holds as far as the model's card holds.

## Targets

| target | what it runs | results |
|---|---|---|
| `make model-amam` | 60 GHz, 1 dB steps from -30 to +15 dBm | gain, OP1dB, IP1dB, saturated power, AM-PM |
| `make model-ip3` | tones at 59.95 and 60.05 GHz, four levels from 35 to 20 dB below IP1dB a tone | OIP3 of each side, slopes of the tones and the third-order products |
| `make model-band` | 15 points from 57 to 64 GHz at -30 dBm and at the 60 GHz IP1dB, and an `.ac` of the model | output power, gain and compression over the band |
| `make model-records` | all three | |

The targets take `CORNER` (tt, slow_hot, slow_cold, fast_cold or fast_hot,
default tt) and read the model testbench's card for that corner, the
`model_card.sp` under `MODEL_RUN` (default `build/model-card/CORNER`) whose
path names the corner. They fail when no card or more than one is found.
`make model-card` runs the model testbench into that folder, and
`MODEL_CARD=FILE` points the targets at a card file instead. Results go to
`build/model-records/CORNER/` as `amam.txt`, `ip3.txt` and `band.txt`
(`name = value`), a JSON file with every level, and one plot each.
`FIGURES=doc` puts the plots here. The model has no temperature or supply of
its own, so the corner enters only through the card.

A target fails when ngspice fails, when its log holds a warning that is not on
the short list of known notes in `model/records.py`, when a record stops
short, when the last window of a single-tone run differs from the one before
it by more than 0.01 dB or 0.1 deg, when the sweep does not reach 10 dB past
IP1dB, and (`model-ip3`) when the slope of a side's third-order products is
more than 0.2 away from three times the slope of the tones.

### Measurement details

- The single-tone runs settle for 60 periods and are read over the last 30,
  with steps of at most 1/64 period.
- The two tones and their third-order products at 59.85 and 60.15 GHz are whole
  cycles only over 20 ns, two beat periods, so the two-tone window is 20 ns
  after 1 ns of settling. Steps are at most 1/256 period of the highest product
  (doc/notes/model-two-tone-floor.md).
- The intercept is taken from lines of slope 1 and 3 fitted to the four levels,
  on each side, and the lower of the two sides is reported.
- The small-signal gain and phase of the transient are compared with the
  `.ac` across the band (`gain_tran_ac_error_db`, `phase_tran_ac_error_deg`).
- AM-PM is the phase of the load voltage against the source voltage, less
  its value at -30 dBm.

## Results at tt on the hand-set card

The model testbench's fitted card has not landed yet, so these records come
from the hand-set card `tests/cases/model_card_typical.sp`, not from any
block run. It was set for about 16 dB of gain and 6 dBm OP1dB at 60 GHz with
ports near 50 ohm, and knee sharpness 1 on both stages. The figures show what
the targets measure, not what the driver does. They were made by
`make model-records CORNER=tt MODEL_CARD=tests/cases/model_card_typical.sp FIGURES=doc`
on commit 9bf657c (the model, hand card, tt), in 36 s. Every log was free of
warnings. The other corners were not run, because with the hand card they
would repeat tt.

| figure | value |
|---|---|
| small-signal gain at 60 GHz (transient at -30 dBm) | 15.91 dB |
| small-signal gain at 60 GHz (`.ac`) | 15.93 dB |
| OP1dB | 5.82 dBm |
| IP1dB | -9.09 dBm |
| saturated output power (at +15 dBm in) | 12.92 dBm |
| AM-PM at IP1dB | +0.84 deg |
| AM-PM at +15 dBm in | +6.45 deg |
| OIP3, lower side (59.85 GHz) | 15.59 dBm |
| OIP3, upper side (60.15 GHz) | 15.61 dBm |
| IIP3 | -0.33 dBm |
| slopes of tones, lower and upper products | 0.998, 2.994, 2.994 dB/dB |
| OIP3 above OP1dB | 9.77 dB |
| small-signal gain over 57 to 64 GHz (`.ac`) | 14.94 to 16.28 dB |
| worst input match over 57 to 64 GHz (`.ac`) | -14.3 dB |
| output power at the 60 GHz IP1dB over 57 to 64 GHz | 5.01 to 6.06 dBm |
| compression at the 60 GHz IP1dB, at 60 GHz and worst in band | 1.00 and 1.11 dB |
| transient against `.ac`, worst over the band | 0.014 dB, 0.11 deg |

The 0.014 dB between the transient and the `.ac` gain is the Rapp law's soft
knee, which already compresses the gain by that much at -30 dBm. OIP3 lies
9.8 dB above OP1dB, near the 9.6 dB of a pure cubic, as a knee sharpness of 1
should give.

![AM-AM and AM-PM at 60 GHz, model, hand card, tt](model_amam.png)

![Two tones at 60 GHz, model, hand card, tt](model_ip3.png)

![Output power and gain over 57 to 64 GHz, model, hand card, tt](model_band.png)

The plots are drawn by `model/records.py` through the same make command.

### Band table

Output power from the transient, model, hand card, tt.

| GHz | out at -30 dBm | gain | out at -9.09 dBm | gain |
|---|---|---|---|---|
| 57.0 | -13.74 dBm | 16.26 dB | 6.06 dBm | 15.15 dB |
| 58.0 | -13.80 dBm | 16.20 dB | 6.03 dBm | 15.12 dB |
| 59.0 | -13.92 dBm | 16.08 dB | 5.94 dBm | 15.04 dB |
| 60.0 | -14.09 dBm | 15.91 dB | 5.82 dBm | 14.91 dB |
| 61.0 | -14.29 dBm | 15.71 dB | 5.66 dBm | 14.75 dB |
| 62.0 | -14.53 dBm | 15.47 dB | 5.47 dBm | 14.56 dB |
| 63.0 | -14.79 dBm | 15.21 dB | 5.25 dBm | 14.34 dB |
| 64.0 | -15.08 dBm | 14.92 dB | 5.01 dBm | 14.10 dB |

The run also holds the half-GHz points between these rows.

## Failures

### Third-order slope with a sharp knee

With knee sharpness 2 on both stages (the model's default, card
`tests/cases/model_card_sharp_knee.sp`, otherwise the hand card),
`make model-ip3 CORNER=tt MODEL_CARD=tests/cases/model_card_sharp_knee.sp
RECORDS=build/model-records/sharp_knee` on commit 9bf657c (the model, tt)
fails its slope check. The third-order products rise about 5 dB per dB.

| tone in | tone out | lower product | upper product |
|---|---|---|---|
| -38.97 dBm | -23.04 dBm | -173.4 dBm | -160.5 dBm |
| -33.97 dBm | -18.04 dBm | -139.9 dBm | -139.9 dBm |
| -28.97 dBm | -13.04 dBm | -115.3 dBm | -115.2 dBm |
| -23.97 dBm | -8.04 dBm | -90.2 dBm | -90.3 dBm |

The fitted slopes are 5.48 (lower) and 4.71 (upper). The lowest level sits
near the integration floor and is unreliable. The Rapp law
x / (1 + |x/L|^2p)^(1/2p) has no cubic term for p above 1, and its first
term past the linear one is of order 2p + 1, so for p = 2 the products are of fifth order in
the small-signal region and a third-order intercept is not defined there.
The "OIP3" that the target prints for this card (39.9 dBm, 29 dB above its
OP1dB of 10.95 dBm) is meaningless, which is why the target fails. When the
fitted card has a knee sharpness above 1 on either stage, `model-ip3` will
fail the same way, and the record must then be read as a failure of the
model's law at small signal, not of the driver.
