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
of 2026-12-22, which ended SIGNOFF OPEN. Every figure is from the schematic,
with estimated wire loads and the 30 fF pad estimate, at the five corners of
the specification (tt 2.0 V 27 C, slow_hot ss 1.9 V 85 C, slow_cold ss 1.9 V
-20 C, fast_cold ff 2.1 V -20 C, fast_hot ff 2.1 V 85 C). Nothing is extracted.

| row | limit | worst | where | range | status |
|---|---|---|---|---|---|
| S21 at 60 GHz, typical | at least 10 dB | 19.93 dB | tt | | met |
| S21 at 60 GHz | at least 10 dB | 14.11 dB | slow_hot | 14.11 to 25.08 dB | met |
| S21, 30-sample bias mismatch | at least 10 dB | 19.48 dB | tt | 19.48 to 20.28 dB | met |
| OP1dB, 60 GHz transient | at least 3 dBm | -0.04 dBm | slow_hot | -0.04 to 4.45 dBm | missed |
| network loss at 60 GHz | at most 2.5 dB | 7.68 dB | slow_hot | 7.31 to 7.68 dB | missed |
| network loss at 60 GHz, typical (stretch) | at most 2.0 dB | 7.48 dB | tt | | missed |
| HBM 2 kV peak, PD | at most 3.0 V | 7.07 V | tt | | missed |
| HBM 2 kV peak, NS | at most 3.0 V | 6.94 V | tt | | missed |
| S22 at 60 GHz | at most -8 dB | -4.77 dB | slow_hot | -5.89 to -4.77 dB | missed |
| S22, 57 to 64 GHz (stretch) | at most -10 dB | -3.08 dB | slow_hot | -3.82 to -3.08 dB | missed |
| Rollett K, 1 to 120 GHz | above 1 | 32.7 | fast_cold | 32.7 to 76.0 | met |
| abs(delta), 1 to 120 GHz | below 1 | 0.978 | slow_hot | 0.977 to 0.978 | met |
| bias loop phase margin | at least 45 deg | 80.1 deg | fast_cold | 80.1 to 91.0 deg | met |
| DC power, typical | at most 90 mW | 76.9 mW | tt | | met |
| DC power, 30-sample bias mismatch | at most 90 mW | 88.1 mW | tt | 68.0 to 88.1 mW | met |
| model gain error | at most 0.5 dB | | | | no model yet |
| driver DC Vce | at most 1.6 V | 1.21 V | fast_cold | 0.89 to 1.21 V | met |
| output CE DC Vce | at most 1.6 V | 1.03 V | fast_cold | 0.87 to 1.03 V | met |
| output CB DC Vce | at most 1.6 V | 1.17 V | fast_hot | 0.98 to 1.17 V | met |
| reference DC Vce | at most 1.6 V | 1.42 V | slow_cold | 1.12 to 1.42 V | met |
| driver DC base current | at least 0 | 3.7 uA | fast_cold | 3.7 to 28.5 uA | met |
| CB peak Vce under drive | at most 2.0 V | 1.76 V | fast_hot | 1.31 to 1.76 V | met |
| reference headroom below VCC | at least 0.3 V | 0.48 V | slow_cold | 0.48 to 0.97 V | met |

![S21, S22 and pad network loss at the five corners](doc/sparam.png)

The curves are from the same run, drawn by `make plots` (`doc/plots.py`).

The pad diodes are the open problem. The kit's sg13_hv MOS cards put a
junction and bulk resistance network in series with the drain junction, so a
drain diode of the planned junction capacitance is both too resistive for the
HBM rows and too lossy for the network row, and no diode size meets both. The
lossy network also holds S22 and OP1dB below their limits. `signoff/pending`
lists every row and part that is not met or not built, with its figure and
reason, and `doc/design_review.rst` keeps the review findings.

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
