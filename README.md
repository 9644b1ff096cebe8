# paired-tank: 60 GHz PA driver with LC-tank pad protection

A two-stage SiGe power-amplifier driver in IHP SG13G2 for a short-range 60 GHz
transmitter. A degenerated common-emitter driver feeds a CE/CB cascode output
stage, which drives a 50 ohm pad through a shunt-L, series-C match. The pad is
protected by the modified LC-tank network of Lin et al., "Modified LC-Tank ESD
Protection Design for 60-GHz RF Applications" (Section IV.A, Fig. 5(b)). One
inductor L_N in series with C_N runs from the pad to VSS and resonates the
capacitance of both pad diodes at 60 GHz, while each diode carries a discharge
alone with no inductor in its path. npn13G2 devices carry the gain, and a
beta-helper mirror biases every stage from a 200 uA reference.

This is the first cut, on transistors at every corner, with no layout yet.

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

The figures below come from `make signoff` (`signoff run signoff/pa_driver.toml`)
of 2026-12-23 on a clean clone, which ended SIGNOFF OPEN. Every figure is from
the schematic, with the kit's RF MIM models, estimated strap and ground-return
inductances, estimated wire loads and the 30 fF pad estimate, at the five
corners of the specification (tt 2.0 V 27 C, slow_hot ss 1.9 V 85 C,
slow_cold ss 1.9 V -20 C, fast_cold ff 2.1 V -20 C, fast_hot ff 2.1 V 85 C).
Nothing is extracted.

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| S21 at 60 GHz, typical | at least 10 dB | 15.43 dB | tt | | met |
| S21 at 60 GHz | at least 10 dB | 10.95 dB | slow_hot | 10.95 to 18.20 dB | met |
| S21, 30-sample bias mismatch | at least 10 dB | 15.15 dB | tt | 15.15 to 15.70 dB | met |
| OP1dB, 60 GHz transient | at least 3 dBm | -1.85 dBm | slow_hot | -1.85 to 3.23 dBm | missed |
| network loss at 60 GHz | at most 2.5 dB | 7.10 dB | slow_hot | 6.56 to 7.10 dB | missed |
| network loss at 60 GHz, typical (stretch) | at most 2.0 dB | 6.79 dB | tt | | missed |
| HBM 2 kV peak, PD | at most 3.0 V | 7.07 V | tt | | out of reach |
| HBM 2 kV peak, NS | at most 3.0 V | 6.94 V | tt | | out of reach |
| S22 at 60 GHz | at most -8 dB | -4.17 dB | slow_hot | -7.31 to -4.17 dB | missed |
| S22, 57 to 64 GHz (stretch) | at most -10 dB | -2.15 dB | slow_hot | -3.52 to -2.15 dB | missed |
| Rollett K, 1 to 120 GHz | above 1 | 3.76 | fast_cold | 3.76 to 10.7 | met |
| abs(delta), 1 to 120 GHz | below 1 | 0.978 | slow_hot | 0.977 to 0.978 | met |
| Rollett K, every strap and return doubled | above 1 | 2.19 | fast_cold | 2.19 to 5.48 | met |
| abs(delta), every strap and return doubled | below 1 | 0.978 | slow_hot | 0.977 to 0.978 | met |
| least stage return, doubled | at least 10 pH | 10 pH | | | met |
| ringing after a 0.2 V VCC step, late over early | at most 0.1 | 0.0002 | fast_cold | | met |
| bias loop phase margin | at least 45 deg | 77.2 deg | fast_hot | 77.2 to 87.4 deg | met |
| DC power, typical | at most 90 mW | 75.3 mW | tt | | met |
| DC power, 30-sample bias mismatch | at most 90 mW | 86.9 mW | tt | 70.2 to 86.9 mW | met |
| model gain error | at most 0.5 dB | | | | no model yet |
| driver DC Vce | at most 1.6 V | 1.20 V | fast_cold | 0.88 to 1.20 V | met |
| output CE DC Vce | at most 1.6 V | 0.64 V | fast_cold | 0.55 to 0.64 V | met |
| output CB DC Vce | at most 1.6 V | 1.52 V | fast_hot | 1.25 to 1.52 V | met |
| reference DC Vce | at most 1.6 V | 1.37 V | slow_cold | 1.07 to 1.37 V | met |
| driver DC base current | at least 0 | 3.8 uA | fast_cold | 3.8 to 28.8 uA | met |
| CB peak Vce under drive | at most 2.0 V | 1.94 V | fast_cold | 1.59 to 1.94 V | met |
| CB least collector-base voltage under drive | at least 0 V | -0.091 V | slow_cold | -0.091 to 0.19 V | missed |
| cascode feed headroom below VCC | at least 0.2 V | 0.31 V | slow_cold | 0.31 to 0.69 V | met |
| reference headroom below VCC | at least 0.3 V | 0.52 V | slow_cold | 0.52 to 1.02 V | met |

![S21, S22 and pad network loss at the five corners](doc/sparam.png)

The curves are from the same run, drawn by `make plots` (`doc/plots.py`).

The pad diodes are the open problem. The kit's sg13_hv MOS cards put a
junction and bulk resistance network in series with the drain junction, so a
drain diode of the planned junction capacitance is both too resistive for the
discharge rows and too lossy for the network row. The discharge rows are
recorded as out of reach with three attempts (`doc/notes/pad-diode-attempt-*`),
and the lossy network also holds S22 and OP1dB below their limits. At the cold
corners the strongest drive of the compression bench swings the cascode
collector below its base. `signoff/pending` lists every row and part that is
not met or not built, with its figure and reason, and `doc/design_review.rst`
keeps the review findings.

## Set-up

The project needs the `signoff` command, which judges every row of the
specification. Only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make and Python 3.11. numpy, scikit-rf, matplotlib and pytest come from
PyPI through `requirements.txt`.

```
make signoff    # every testbench at every corner, mismatch and the planted fault
make test       # tests of the measurement code
```

`make sim BENCH=sparam CORNER=tt` runs one testbench at one corner, and
`make sizing` writes the device tables of `sizing/` to `build/sizing/`.

## Blocks

| block | file | ports | contents |
|---|---|---|---|
| input match | `spice/input_match.sp` | `rfin base vss` | shunt L, series cap_rfcmim |
| driver | `spice/driver_stage.sp` | `base out vb vcc vss` | 4 unit npn13G2 at 1.5 mA, emitter L, collector L and rppd drop, cap_rfcmim decoupling and interstage cap |
| output stage | `spice/output_stage.sp` | `in coll pad vb vbc vcc vss emit byp dec` | 20 CE and 20 CB units, CB base bypass, 3 pF series cap and damped VCC decoupling, all cap_rfcmim |
| bias mirror | `spice/bias_mirror.sp` | `iref vb_driver vb_output vb_cascode vcc vss` | lv PMOS pre-mirror, two reference units, lv NMOS beta helper fed from the CB stack, scaled rppd feeds, 1.75 Vbe CB stack |
| pad protection | `spice/pad_protection.sp` | `pad tank vcc vss dec` | D_P and D_N as hv MOS drains, C_N in twelve cap_cmim plates, C_C, rppd pad divider, cap_rfcmim VCC decoupling |

`spice/pa_driver.sp` joins the blocks with L_out, L_N, the pad estimate and
the wire estimates, and through the estimated straps and stage ground returns.
The output stage's VCC decoupling returns to its CE emitter bar, the
cascode-base bypass to the pad ground, and the CE emitters reach the pad
ground through the stage's own return. C_N's plate and feed inductance, from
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
| `benches/compression.sp` | 60 GHz transients, -30 and -25 to -10 dBm | `op1db_dbm`, peak and least Vce, least CB collector-base voltage |
| `benches/hbm.sp` | 2 kV HBM discharge, PD and NS | `pd_peak_v ns_peak_v`, knee, on-resistance |
| `benches/power.sp` | power-up of VCC and iref | `dc_power_mw`, DC Vce of each HBT group, driver base current, reference and cascode feed headroom |
| `benches/bias_loop.sp` | Tian loop gain of the beta-helper loop | `phase_margin_deg loop_ugf_hz loop_dc_gain_db` |

S-parameter, stability and compression figures are computed by `rf/` from the
Touchstone and waveform files that the testbenches write. Its tests are in
`tests/`, with their inputs in `tests/cases/`. The planted bias fault is
`tests/faults/reference_feed_ratio.patch`.
