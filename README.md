# paired-tank: 60 GHz PA driver with LC-tank pad protection

A two-stage SiGe power-amplifier driver in IHP SG13G2 for a short-range 60 GHz
transmitter. A degenerated common-emitter driver feeds a CE/CB cascode output
stage, which drives a 50 ohm pad through a pi of shunt L, series L and
series C. The pad is protected by the modified LC-tank network of Lin et
al., "Modified LC-Tank ESD Protection Design for 60-GHz RF Applications"
(Section IV.A, Fig. 5(b)). One
inductor L_N in series with C_N runs from the pad to VSS and resonates the
capacitance of both pad diodes at 60 GHz, while each diode carries a discharge
alone with no inductor in its path. npn13G2 devices carry the gain, and a
beta-helper mirror biases every stage from a 200 uA reference.

The design is on transistors at every corner. The output stage and the pad
protection are drawn, but the driver is still signed off on their schematics
(see Layout).

```
 VCC (2.0 V) ---------------------------------+---------------+
                                              |               |
 iref (200 uA) -- bias_mirror -- vb_driver, vb_output, vb_cascode
                                              |               |
 RFIN -- input_match -- driver_stage -- output_stage -- L_out to VCC
                                              |
                                             PAD -- 50 ohm
                                              |
                             pad_protection: D_P to VCC, D_N to VSS,
                             C_C, divider, C_N -- tank -- L_N -- VSS
```

## Results

The figures below come from `.ci/run` (`make test`, then `make signoff`,
that is `signoff run signoff/pa_driver.toml`) of 2026-12-23 on a clean clone
of commit 0bb181a, which ended SIGNOFF OPEN. Every figure is from the
schematic, with the kit's RF MIM models, estimated strap and ground-return
inductances, estimated wire loads and the 30 fF pad estimate, at the five
corners of the specification (tt 2.0 V 27 C, slow_hot ss 1.9 V 85 C,
slow_cold ss 1.9 V -20 C, fast_cold ff 2.1 V -20 C, fast_hot ff 2.1 V 85 C).
Nothing is extracted.

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| S21 at 60 GHz, typical | at least 10 dB | 15.97 dB | tt | | met |
| S21 at 60 GHz | at least 10 dB | 12.94 dB | slow_hot | 12.94 to 17.61 dB | met |
| S21, 30-sample bias mismatch | at least 10 dB | 15.56 dB | tt | 15.56 to 16.27 dB | met |
| OP1dB, 60 GHz transient | at least 3 dBm | 3.11 dBm | slow_cold | 3.11 to 6.23 dBm | met |
| network loss at 60 GHz | at most 2.5 dB | 2.20 dB | slow_hot | 1.93 to 2.20 dB | met |
| network loss at 60 GHz, typical (stretch) | at most 2.0 dB | 2.05 dB | tt | | missed |
| HBM 2 kV peak, PD | at most 3.0 V | 11.62 V | tt | | out of reach |
| HBM 2 kV peak, NS | at most 3.0 V | 11.60 V | tt | | out of reach |
| S22 at 60 GHz | at most -8 dB | -12.18 dB | slow_hot | -21.41 to -12.18 dB | met |
| S22, 57 to 64 GHz (stretch) | at most -10 dB | -4.44 dB | slow_hot | -8.83 to -4.44 dB | missed |
| Rollett K, 1 to 120 GHz | above 1 | 1.78 | fast_cold | 1.78 to 3.26 | met |
| abs(delta), 1 to 120 GHz | below 1 | 0.977 | slow_hot | 0.976 to 0.977 | met |
| Rollett K, every strap and return doubled | above 1 | 1.54 | tt | 1.54 to 2.05 | met |
| abs(delta), every strap and return doubled | below 1 | 0.977 | slow_hot | 0.976 to 0.977 | met |
| least stage return, doubled | at least 10 pH | 10 pH | | | met |
| ringing after a 0.2 V VCC step, late over early | at most 0.1 | 0.0002 | fast_cold | | met |
| bias loop phase margin | at least 45 deg | 77.4 deg | fast_hot | 77.4 to 87.8 deg | met |
| DC power, typical | at most 90 mW | 78.3 mW | tt | | met |
| DC power, 30-sample bias mismatch | at most 90 mW | 85.6 mW | tt | 72.9 to 85.6 mW | met |
| DC power, mean plus three sigma of the same run | at most 90 mW | 87.5 mW | tt | | met |
| model gain error | at most 0.5 dB | | | | no model yet |
| driver DC Vce | at most 1.6 V | 1.25 V | fast_cold | 0.95 to 1.25 V | met |
| output CE DC Vce | at most 1.6 V | 0.70 V | fast_hot | 0.51 to 0.70 V | met |
| output CB DC Vce | at most 1.6 V | 1.52 V | fast_cold | 1.27 to 1.52 V | met |
| reference DC Vce | at most 1.6 V | 1.38 V | slow_cold | 1.07 to 1.38 V | met |
| driver DC base current | at least 0 | 3.8 uA | fast_cold | 3.8 to 29.2 uA | met |
| CB peak Vce under drive | at most 2.0 V | 1.97 V | fast_cold | 1.52 to 1.97 V | met |
| CB least collector-base voltage under drive | at least 0 V | 0.029 V | slow_hot | 0.029 to 0.104 V | met |
| cascode feed headroom below VCC | at least 0.2 V | 0.39 V | slow_hot | 0.39 to 0.62 V | met |
| reference headroom below VCC | at least 0.3 V | 0.51 V | slow_cold | 0.51 to 1.02 V | met |

![S21, S22 and pad network loss at the five corners](doc/sparam.png)

The curves are from the same run, drawn by `make plots` (`doc/plots.py`).

The schematic was aimed at more margin than the rows ask, for the
extraction of the drawn core. These goals were reached: network loss within
2.2 dB, S21 at least 12 dB at slow_hot, S22 at most -9.5 dB at every corner.
These fall short:

- OP1dB was aimed at 4 dBm. It reads 3.11 dBm at slow_cold and 3.34 dBm at
  slow_hot, short by 0.89 dB and 0.66 dB, after three recorded attempts on
  the cascode-base stack (`doc/notes/cascode-reverse-bias.md`). At 1.9 V
  the CE's knee, the CB's Vbe and the collector's swing at the strongest
  drive fill the supply, and more swing needs more current than the DC
  power's spread allows.
- The CB peak Vce keeps 27 mV to its row at fast_cold, and the CB's least
  collector-base voltage 29 mV at slow_hot.
- The mean plus three sigma of the DC power keeps 2.5 mW, and part of that
  margin rests on the fixed-seed draw (`doc/notes/bias-reference-mismatch.md`).
- At two corner crossings outside the five corners (ss devices with bcs
  resistors at 1.9 V) the CB's collector-base junction goes up to 0.064 V
  forward at the strongest drive (`doc/notes/crossings.md`).

## Layout

The output stage and the pad protection are drawn by short KLayout scripts
(`layout/output_stage.py`, `layout/pad_protection.py`, primitives in
`layout/draw.py`) that `make gds` runs into `build/gds/`. Both are clean in the
kit's KLayout DRC deck, match their schematics in netgen LVS and extract in
Magic (capacitance only). Each has its own configuration of kind analog with
one row on the block alone. The extracted figures below come from
`.ci/run` on a clean clone of commit 4f24920 (`signoff run
signoff/output_stage.toml` and `signoff run signoff/pad_protection.toml`,
extracted layout). The schematic figures come from the same testbenches run
with `--schematic`.

| block | area | extracted wiring | own row | schematic | extracted |
|---|---|---|---|---|---|
| output stage, 181.4 by 125 um | 22,675 um2 | 668 fF | cascode S21 into 50 ohm with its straps and plates, at least 4.0 dB | | 4.12 dB at slow_hot and slow_cold, up to 7.97 dB |
| pad protection, 206 by 68 um | 14,001 um2 | 344 fF | network loss, at most 2.5 dB | 2.04 to 2.20 dB | 5.54 to 6.06 dB |

![output stage layout](doc/layout_output_stage.png)

![pad protection layout](doc/layout_pad_protection.png)

The output stage's row holds on the drawing, and the block has its layout
key in `signoff/pa_driver.toml`: the whole driver is simulated with the
extracted output stage and its drawn straps and plates, and every
S-parameter row holds with it (`doc/notes/output-stage-floor-plan.md`). The
CB's stress rows under drive are missed with the drawn block. The pad
protection's row misses on the drawing, so the driver keeps its schematic:
its drain metal adds about 150 fF to a tank tuned for about 200 fF
(`doc/notes/pad-drain-wiring.md`). `spice/straps.sp` is generated from both
drawings (`make straps`), and `python3 -m layout.straps --check` prints the
drawn strap inductances beside the committed ones. The planted
layout slip, `tests/faults/dn_drain_via_missing.patch`, leaves the D_N
drains off the pad rail and is caught by LVS. `make pictures` draws the two
pictures from the GDS (`layout/picture.py`).

Every strap that a layout script records with `d.strap()`, and every group
of MIM plates whose feeds name a param (`d.feed(device, wfeed, param=...)`),
becomes a `.param` of `spice/straps.sp` when `make straps` runs after
`make gds`. The generator fails on any of the following:

- a strap segment shorter than a fifth of its width, which must be drawn and
  recorded as strips side by side;
- a plate group that is not all `cap_cmim` between the same two nodes;
- a param that `spice/pa_driver.sp` never uses, or an `l_strap_*`, `l_ret_*`
  or `l_c*` param that the top netlist uses but neither defines nor gets
  from a drawing.

A layout script stops and writes no GDS when a line or a cut array is below
its current rule (`layout/rules.py`). `tests/test_layout_cuts.py` shows it on
a copy of a layout script with one checked cut array drawn below its rule.
`python3 -m layout.wiring build/extracted/CELL.spice` sums a block's
extracted capacitance by net pair, and `make plate-probe` extracts one plate
of each RF capacitor size alone (`doc/notes/mim-plates.md`).

## Pad protection

The pad diodes are the drains of two-finger sg13_hv MOS units, 51 of
sg13_hv_pmos for D_P and 105 of sg13_hv_nmos for D_N (154 fF together), the
geometries with the least 60 GHz loss per fF, at the largest size and split
whose network loss is within 2.2 dB at every corner. The kit's hv MOS cards
put a junction and bulk resistance network in series with the drain
junction, so a drain diode that is large enough for the discharge rows is
far too lossy for the network row. The discharge rows are recorded as out of
reach with three attempts (`doc/notes/pad-diode-attempt-*`), and the loss
against the HBM peak over the diode size is plotted below (`make tradeoff`,
`sizing/diode_scale.py`, network and hbm testbenches at tt, schematic).

![network loss against HBM peak over the diode size](doc/diode_tradeoff.png)

The hbm testbench carries the whole driver on the pad. In the same run a
2 kV discharge gave these figures (schematic, tt):

| figure | PD | NS |
|---|---|---|
| peak pad voltage | 11.62 V | 11.60 V |
| peak pad current | 1.29 A | 1.29 A |
| D_P current per um of drain width (204 um) | 6.33 mA/um | 0 |
| D_N current per um of drain width (210 um) | 0 | 6.15 mA/um |
| D_P gate to drain | 11.36 V | 10.71 V |
| D_N gate to drain | 10.72 V | 11.34 V |
| across C_N | 10.72 V | 11.34 V |
| across C_series | 11.36 V | 10.71 V |
| cascode collector, least to greatest | 0.00 to 0.26 V | -1.16 to 0.00 V |

The kit's process specification rates the thick gate oxide at 3.3 V for
sg13_hv_pmos from 0.5 um and sg13_hv_nmos from 0.6 um of gate length, and
the hv model cards hold 3.0 V for their SOA check. The kit states no pulse
rating, and none for the 0.4 um and 0.45 um gates of the diodes, so a
discharge puts more than three times the DC rating across both gates. The
models hold neither oxide nor drain breakdown, and that case is not
simulated. C_N and C_series stay below the 15 V minimum breakdown of the MIM
plates. In NS the collector goes to -1.16 V, where the CB units'
collector-to-substrate junctions conduct.

`signoff/pending` lists every row and part that is not met or not built,
with its figure and reason, and `doc/design_review.rst` keeps the review
findings.

## Set-up

The project needs the `signoff` command, which judges every row of the
specification. Only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout, Magic and netgen for the drawn blocks, GNU make and Python 3.11. numpy, scikit-rf, matplotlib and pytest come from
PyPI through `requirements.txt`.

```
make signoff    # the GDS, then every configuration in signoff/: drawn blocks, then the driver
make test       # tests of the measurement code
```

`make signoff` uses every core of the machine and took about 6.5 minutes on
8 cores (the run above; `.ci/run` with the tests took 6 min 41 s).
`make sim BENCH=sparam CORNER=tt` runs one testbench at one corner, and
`make sizing` writes the device tables of `sizing/` to `build/sizing/`.
Three targets stay out of CI: `make tradeoff` sweeps the pad diodes' size,
`make crossings` runs the shortest testbenches at corner crossings, and
`make compression-long CORNER=C` reads the strongest compression levels
over a window five times longer.

## Blocks

| block | file | ports | contents |
|---|---|---|---|
| input match | `spice/input_match.sp` | `rfin base vss` | shunt L, series cap_rfcmim, 85 ohm rppd across the shunt L |
| driver | `spice/driver_stage.sp` | `base out vb vcc vss` | 4 unit npn13G2 at 1.5 mA, emitter L, collector L and rppd drop, cap_rfcmim decoupling and interstage cap |
| output stage | `spice/output_stage.sp` | `in coll series trap pad vb vbc vcc vss emit byp_west byp_east dec` | 20 CE and 20 CB units, CB base bypass in two columns, 107 ohm across L_out, 0.26 pF series cap, second-harmonic trap cap, damped VCC decoupling, all cap_cmim |
| bias mirror | `spice/bias_mirror.sp` | `iref vb_driver vb_output vb_cascode vcc vss` | lv PMOS pre-mirror, three reference units, lv NMOS beta helper fed from the CB stack, scaled rppd feeds, CB stack of a Vbe multiplier on rppd, rsil and rhigh |
| pad protection | `spice/pad_protection.sp` | `pad tank vcc vss dec` | D_P and D_N as drains of 51 and 105 two-finger hv MOS units, C_N in twelve cap_cmim plates, C_C, rppd pad divider, cap_rfcmim VCC decoupling |

`spice/pa_driver.sp` joins the blocks with L_out, the output pi's series
and trap inductors, L_N, the pad estimate and the wire estimates, and through
the estimated straps and stage ground returns. The output stage's VCC
decoupling and the cascode-base bypass return to the pad ground, and the CE
emitters reach the pad ground through the stage's own return. C_N's plate and feed inductance, from
the kit's formulas for the same plate, sits in the tank branch. Every inductor is `spice/inductor_q12.sp`, a
lumped model with a Q of 12 at 60 GHz and a skin-effect ladder over its DC
resistance.

## Testbenches

| testbench | analysis | figures |
|---|---|---|
| `benches/sparam.sp` | S-parameters 1 to 120 GHz, whole driver | `s21_db s11_db s22_db s22_band_max_db k_min delta_max` |
| `benches/sparam_straps.sp` | the same with every strap and stage return doubled | as `sparam`, and the inductances in effect |
| `benches/supply_step.sp` | 0.2 V VCC step with doubled straps and returns, fast_cold | `ring_ratio`, ringing at the load after the step |
| `benches/network.sp` | S-parameters of the pad network with L_N and the pad | `loss_db network_s11_db pad_bias_v` |
| `benches/compression.sp` | 60 GHz transients, -30 dBm and 1 dB steps from -25 dBm to -10 dBm and on until the gain has fallen 1 dB | `op1db_dbm`, peak and least Vce, least CB collector-base voltage, `pin_strongest_dbm` |
| `benches/hbm.sp` | 2 kV HBM discharge into the whole driver's pad, PD and NS | `pd_peak_v ns_peak_v`, knee, on-resistance, diode current per um, protection gate-to-drain, C_N and C_series voltage, collector excursion |
| `benches/power.sp` | power-up of VCC and iref | `dc_power_mw`, DC Vce of each HBT group, driver base current, reference and cascode feed headroom |
| `benches/bias_loop.sp` | Tian loop gain of the beta-helper loop | `phase_margin_deg loop_ugf_hz loop_dc_gain_db` |

S-parameter, stability and compression figures are computed by `rf/` from the
Touchstone and waveform files that the testbenches write. Rollett K and the
interpolation at 60 GHz come from scikit-rf, and |delta| from our own
formula, since scikit-rf has no public one. Its tests are in
`tests/`, with their inputs in `tests/cases/`. The planted bias fault is
`tests/faults/reference_feed_ratio.patch`.
