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

## Results on the fitted cards

These records come from the model with the cards that the model testbench
fitted from block runs of the extracted core at each corner, made by
`make model-card model-records CORNER=C` on the tree of commit 1754848
(`FIGURES=doc` at tt). Every figure is the model's, not the driver's. Every
log was free of warnings.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| small-signal gain at 60 GHz, transient at -30 dBm (dB) | 15.86 | 13.32 | 15.67 | 17.97 | 16.36 |
| OP1dB (dBm) | 7.14 | 5.70 | 5.62 | 7.42 | 7.56 |
| IP1dB (dBm) | -7.72 | -6.62 | -9.05 | -9.55 | -7.80 |
| output power at +15 dBm in (dBm) | 9.34 | 8.30 | 8.14 | 10.13 | 10.32 |
| AM-PM at IP1dB (deg) | +1.4 | +1.0 | +0.8 | +2.4 | +2.6 |
| AM-PM at +15 dBm in (deg) | +22.9 | +14.6 | +18.0 | +30.7 | +27.8 |
| OIP3, worse side (dBm) | 18.15 | 19.61 | 21.34 | 17.60 | 18.02 |
| IIP3 (dBm) | 2.30 | 6.29 | 5.67 | -0.36 | 1.68 |
| OIP3 above OP1dB (dB) | 11.01 | 13.91 | 15.71 | 10.18 | 10.46 |
| slope of the lower and upper products (dB/dB) | 3.00, 2.99 | 3.01, 3.01 | 3.05, 3.05 | 3.00, 3.00 | 3.00, 3.00 |
| small-signal gain over 57 to 64 GHz, `.ac` (dB) | 12.7 to 16.6 | 11.0 to 13.5 | 12.7 to 16.0 | 12.2 to 19.3 | 10.9 to 17.5 |
| worst input match over 57 to 64 GHz, `.ac` (dB) | -6.2 | -9.0 | -8.2 | -3.4 | -4.0 |
| output power at the 60 GHz IP1dB over 57 to 64 GHz (dBm) | 4.0 to 7.8 | 3.5 to 5.9 | 2.9 to 5.9 | 1.9 to 8.9 | 2.2 to 8.9 |
| compression at the 60 GHz IP1dB, worst in band (dB) | 1.03 | 1.00 | 1.06 | 0.99 | 1.04 |

The model's OP1dB lies 0.6 to 1.05 dB above the whole driver's from the
compression testbench on transistors (doc/model.md), so its saturated power
and intercept should be read with that margin. OIP3 lies 10 to 16 dB above
OP1dB, more than the 9.6 dB of a pure cubic, because each stage's knee is
sharper than its soft law. The AM-PM comes only from the compressed forward
current working into the reactive parts of the stages' admittances.

![AM-AM and AM-PM at 60 GHz, model, fitted card, tt](model_amam.png)

![Two tones at 60 GHz, model, fitted card, tt](model_ip3.png)

![Output power and gain over 57 to 64 GHz, model, fitted card, tt](model_band.png)

The plots are drawn by `model/records.py` through the same make command.

### Band against transistors

The model holds its transfer admittances at their 60 GHz values and each
self admittance as one C and one L, so its band shape is its own. At tt the
small-signal gain departs from the whole driver's S21 on transistors (the
sparam testbench of the clean-clone sign-off run of commit 143047d, extracted
core) by up to 2.6 dB at the band edge.

| GHz | driver S21, transistors | model gain at -30 dBm | model output at -7.72 dBm in |
|---|---|---|---|
| 57 | 15.31 dB | 12.72 dB | 4.05 dBm |
| 58 | 15.70 dB | 13.98 dB | 5.30 dBm |
| 59 | 15.88 dB | 15.05 dB | 6.35 dBm |
| 60 | 15.85 dB | 15.86 dB | 7.15 dBm |
| 61 | 15.71 dB | 16.36 dB | 7.64 dBm |
| 62 | 15.96 dB | 16.56 dB | 7.81 dBm |
| 63 | 16.24 dB | 16.45 dB | 7.72 dBm |
| 64 | 15.65 dB | 16.08 dB | 7.40 dBm |

The band record therefore shows the model's response and not the driver's
beyond about 1 GHz from 60 GHz. A fit of each admittance across the band is
not built.

## Failures

### Third-order slope with a sharp knee

With knee sharpness 2 on both stages (the model's default, card
`tests/cases/model_card_sharp_knee.sp`, otherwise the hand-set test card `tests/cases/model_card_typical.sp`),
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
OP1dB of 10.95 dBm) is meaningless, which is why the target fails. The first
fitted cards had knees of sharpness 1.4 to 2.2 and failed the same way. The
model now puts a soft law of sharpness 1 ahead of each knee, fitted from the
same curve, and the fitted cards pass (doc/notes/model-cubic-term.md).
