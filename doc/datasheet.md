# paired-tank: 60 GHz PA driver with LC-tank pad protection

paired-tank is a two-stage SiGe power-amplifier driver for a short-range
60 GHz transmitter in IHP SG13G2. It takes a 50 ohm input and drives a 50 ohm
output pad with about 16 dB of gain at tt, at least 13 dB at every corner,
and 4.7 to 7 dBm of output 1 dB compression. The pad is protected by the modified
LC-tank network of Lin et al., "Modified LC-Tank ESD Protection Design for
60-GHz RF Applications" (Section IV.A, Fig. 5(b)). One inductor L_N, in
series with the MIM capacitor C_N, runs from the pad to VSS and resonates the
capacitance of both pad diodes at 60 GHz, while each diode carries a
discharge alone with no inductor in its path.

The IP holds a degenerated common-emitter driver of 4 unit npn13G2 at 6 mA,
a CE/CB cascode output stage of 20 CE and 20 CB units at 30 mA, an output pi
of shunt L, series L and series C, the pad protection, and a beta-helper
bias mirror that sets every stage from a 200 uA reference. The output stage
and the pad protection are drawn, and every figure of the driver below is
simulated on their extracted netlists.

## Block diagram

```
 vcc (1.9 to 2.1 V) ----------+-------------------+---------------------+
                              |                   |                     |
 iref (200 uA out) -- bias_mirror -- vb_driver, vb_output, vb_cascode   |
                                          |            |                |
 rfin -- input_match -- driver_stage -- output_stage (CE + CB) -- L_out +
                                                       |
                                            series L, series C
                                                       |
                                                      pad -- 50 ohm load
                                                       |
                              pad_protection: D_P to vcc, D_N to vss, C_C,
                              pad divider, C_N -- tank -- L_N -- vss
```

## Pins

| pin | kind | DC level | use |
|---|---|---|---|
| `rfin` | RF input | 0 V, held to `vss` by the input match's 208 pH shunt inductor | 50 ohm source, with no DC on it |
| `pad` | RF output | VCC/2 from the pad divider (rppd, 0.5 by 40 um a side) | 50 ohm load, coupled through a DC block |
| `iref` | bias input | a gate-source voltage of the lv PMOS pre-mirror below `vcc` | an external sink draws 200 uA out of the pin |
| `vcc` | supply | 1.9 to 2.1 V | about 37 mA (see `dc_power`) |
| `vss` | ground | 0 V | every stage returns to the pad ground |

The testbenches model the surroundings as follows, and the figures hold only
for them:

- `vcc` is fed through 0.2 ohm and 0.5 nH, so only the on-chip decoupling of
  the drawn core grounds L_out and D_P at 60 GHz.
- The reference sink has 100 kohm and 0.1 pF across it.
- Both RF ports are 50 ohm behind 100 pF DC blocks.

## Operating range

| quantity | range |
|---|---|
| supply `vcc` | 1.9 to 2.1 V, 2.0 V nominal |
| temperature | -20 to 85 C |
| reference current out of `iref` | 200 uA, untrimmed |
| frequency | 60 GHz, with S22 given over 57 to 64 GHz |
| RF source and load | 50 ohm |

The five corners of the specification cover that range:

| corner | process | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 2.0 V | 27 C | typical |
| slow_hot | ss | 1.9 V | 85 C | wcs |
| slow_cold | ss | 1.9 V | -20 C | wcs |
| fast_cold | ff | 2.1 V | -20 C | bcs |
| fast_hot | ff | 2.1 V | 85 C | bcs |

## Limiting values

The limits below are those of the kit. The model cards hold each limit for
their SOA check, which runs only with the kit's `SWSOA` parameter on. The
process specification gives DC ratings only, and states no pulse rating for
any device.

| device | quantity | limit | kit source |
|---|---|---|---|
| npn13G2 | collector-emitter voltage | 1.6 V | model card `npn13G2_NX_vbic` (`vce_max`), `sg13g2_hbt_mod.lib` |
| npn13G2 | base-emitter voltage | 1.6 V | same card (`vbe_max`) |
| npn13G2 | base-collector voltage | 5.1 V | same card (`vbc_max`) |
| npn13G2 | BVCEO, open base | 1.4 V minimum, 1.6 V target | SG13G2 Process Specification Rev. 1.2, Section 3.1 |
| npn13G2 | BVCBO, open emitter | 3.8 V minimum, 4.8 V target | same section |
| npn13G2 | BVEBO | 1.0 V minimum, 1.6 V target | same section |
| npn13G2 | collector current | 3.5 mA for a 0.07 by 0.9 um emitter (ICMAX) | same section |
| sg13_lv_nmos, sg13_lv_pmos | every terminal pair | 1.6 V | model cards, `sg13g2_moslv_parm.lib` (`VGS_MAX` to `VSB_MAX`) |
| sg13_lv_nmos, sg13_lv_pmos | gate-source voltage | 1.65 V at 125 C | Process Specification, Sections 2.1 and 2.2 |
| sg13_hv_nmos, sg13_hv_pmos | gate-source, gate-drain, gate-bulk, drain-source | 3.0 V | model cards, `sg13g2_moshv_parm.lib` |
| sg13_hv_nmos, sg13_hv_pmos | drain-bulk, source-bulk | 1.6 V | same cards |
| sg13_hv_nmos | gate-source voltage | 3.3 V at 27 C, for gates of at least 0.6 um | Process Specification, Section 2.4 |
| sg13_hv_pmos | gate-source voltage | 3.3 V at 27 C, for gates of at least 0.5 um | Process Specification, Section 2.5 |
| sg13_hv_nmos, sg13_hv_pmos | drain-source breakdown (BVDSS) | 5.3 V minimum | Process Specification, Sections 2.4 and 2.5 |
| cap_cmim | breakdown (BVMIM) | 15 V minimum, 23 V target | Process Specification, Section 2.12 |

We ran the SOA check once on an earlier netlist, with `SWSOA` set in a copy
of the model cards (`doc/notes/soa-check.md`). The design holds these limits
in normal operation except in the cases below, all of which stand as open
items:

- The DC collector-emitter voltage of every HBT group stays at or below
  1.52 V. Under the strongest drive of the compression testbench the CB units
  reach 2.27 V at fast_cold. The project allows 2.0 V there because the CB
  base is held at low impedance, and even that row is missed.
- The CB's collector-base junction goes forward by up to 0.31 V at the same
  drive.
- At the strongest drive the pad swings 0.37 to 1.73 V, so both pad diodes
  see about 1.73 V from drain to bulk against 1.6 V.
- With `vcc` on and no reference current, the reference and cascode-stack
  feed PMOS see the full supply, and the driver and output CB units see it
  from collector to emitter, against the 1.6 V `vce_max`. No testbench holds
  that state.

D_P and D_N have gates of 0.4 um and 0.45 um, shorter than the gates for
which the process specification rates the thick oxide, so the kit states no
gate rating for them at all. The hv model cards model neither oxide nor drain
breakdown.

## Electrical characteristics

Every row of the specification and of the project's own stress rows is in
the table, with its limit, least, typical and greatest figure over the
corners it is held at. Typical is the tt figure. A mismatch row (30 fixed-seed
samples of the bias at tt) gives the mean of its samples, and the 3 sigma row
prints mean minus and mean plus three sigma. The worst figure and its status
come from the sign-off run's own table.

The output stage and the pad protection are their Magic extractions
(capacitance only), with the drawn straps and plate inductances of the top
netlist. The input match, the driver and the bias mirror are schematics with
estimated wire loads and returns, because they are not drawn. A row marked
"core extracted" ran with both, "extracted" ran only the drawn pad
protection, and "model" is the Verilog-A model against the driver. Note that
sign-off labels every row that holds a schematic block "on the schematic",
and the network rows, whose testbench holds only the drawn block, as
"configured". The bias loop testbench opens the beta-helper loop on the
bias mirror's two schematic halves, so the bias mirror is schematic there
too.

<!-- generated by doc/datasheet.py: runs -->
- Run A, every table and curve: `signoff run signoff/pa_driver.toml --release` of 2026-12-24 on the tree of commit 9fafc90, which ended SIGNOFF FAIL at the release bars on the four open specification rows of signoff/pending and on the planted interstage slip, whose model testbench stopped at fast_cold on a check that commit 3a0b167 has since mended.
<!-- end of generated runs -->

<!-- generated by doc/datasheet.py: results -->
The source column says which netlists each row's testbench ran in run A:

- bias_loop (core extracted): extracted output_stage, pad_protection; schematic driver_stage, input_match
- compression (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match
- hbm (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match
- network (extracted): extracted pad_protection
- power (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match
- sparam (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match
- sparam_straps (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match
- supply_step (core extracted): extracted output_stage, pad_protection; schematic bias_mirror, driver_stage, input_match

| row | figure | limit | min | typ | max | unit | worst at | from | run | status |
|---|---|---|---|---|---|---|---|---|---|---|
| `gain_typical` | S21 at 60 GHz, 50 ohm ports, whole driver with its pad protection | at least 10 | 15.85 | 15.85 | 15.85 | dB | tt | core extracted | A | met |
| `gain` | S21 at 60 GHz, 50 ohm ports, whole driver with its pad protection | at least 10 | 13.33 | 15.85 | 17.96 | dB | slow_hot | core extracted | A | met |
| `gain_mismatch` | S21 at 60 GHz over a fixed-seed mismatch run of the bias | at least 10 | 15.67 | 15.87 (mean) | 16.05 | dB | tt sample 25 | core extracted | A | met |
| `compression` | output 1 dB compression point from a 60 GHz transient | at least 3 | 4.691 | 6.338 | 7.028 | dBm | slow_hot | core extracted | A | met |
| `network_loss` | loss added by the protection network alone at 60 GHz | at most 2.5 | 1.998 | 2.102 | 2.242 | dB | slow_hot | extracted | A | met |
| `network_loss_typical` (stretch) | loss added by the protection network alone at 60 GHz | at most 2 | 2.102 | 2.102 | 2.102 | dB | tt | extracted | A | missed (stretch) |
| `hbm_pd` | peak pad voltage magnitude, 2 kV HBM (100 pF, 1.5 kohm, 2 ns rise), pad positive to grounded VDD | at most 3 | 11.95 | 11.95 | 11.95 | V | tt | core extracted | A | out of reach, pending |
| `hbm_ns` | peak pad voltage magnitude, 2 kV HBM (100 pF, 1.5 kohm, 2 ns rise), pad negative to grounded VSS | at most 3 | 12.55 | 12.55 | 12.55 | V | tt | core extracted | A | out of reach, pending |
| `output_match` | S22 at 60 GHz | at most -8 | -17.15 | -17.12 | -14.95 | dB | slow_hot | core extracted | A | met |
| `output_match_band` (stretch) | highest S22 across 57 to 64 GHz | at most -10 | -7.544 | -7.544 | -5.622 | dB | slow_hot | core extracted | A | missed (stretch) |
| `stability_k` | lowest Rollett K from 1 to 120 GHz, which must stay above 1 | at least 1 | 8.325 | 11.27 | 17.03 |  | fast_cold | core extracted | A | met |
| `stability_delta` | highest \|S11 S22 - S12 S21\| from 1 to 120 GHz, which must stay below 1 | at most 1 | 0.9791 | 0.9796 | 0.98 |  | slow_hot | core extracted | A | met |
| `bias_loop` | phase margin of the beta-helper feedback loop of the bias mirror | at least 45 | 76.43 | 80.02 | 86.88 | deg | fast_hot | core extracted | A | met |
| `dc_power` | DC power after power-up, taken from a transient | at most 90 | 74.82 | 74.82 | 74.82 | mW | tt | core extracted | A | met |
| `dc_power_mismatch` | DC power over a fixed-seed mismatch run of the bias | at most 90 | 68.23 | 75.32 (mean) | 86.51 | mW | tt sample 1 | core extracted | A | met |
| `model_gain` | magnitude of the difference between the Verilog-A model's 60 GHz gain and the driver's, at the same corner | at most 0.5 | 0 | 0 | 0.005 | dB | slow_cold | model | A | met |
| `dc_vce_driver` | DC collector-emitter voltage of the driver units | at most 1.6 | 0.9902 | 1.147 | 1.289 | V | fast_cold | core extracted | A | met |
| `dc_vce_output_ce` | DC collector-emitter voltage of the output common-emitter units | at most 1.6 | 0.5107 | 0.5994 | 0.7046 | V | fast_hot | core extracted | A | met |
| `dc_vce_output_cb` | DC collector-emitter voltage of the output common-base units | at most 1.6 | 1.259 | 1.391 | 1.519 | V | fast_cold | core extracted | A | met |
| `dc_vce_reference` | DC collector-emitter voltage of the bias reference unit | at most 1.6 | 1.063 | 1.229 | 1.372 | V | slow_cold | core extracted | A | met |
| `driver_base_current` | DC base current of the driver, which must not reverse under avalanche | at least 0 | 3.615 | 10.34 | 27.53 | uA | fast_cold | core extracted | A | met |
| `cb_peak_vce` | peak collector-emitter voltage of the common-base units at the strongest drive of the compression sweep | at most 2 | 1.725 | 1.992 | 2.275 | V | fast_cold | core extracted | A | missed, pending |
| `cb_reverse_bias` | least collector-base voltage of the common-base units at the strongest drive of the compression sweep, which must stay reverse biased | at least 0 | -0.3083 | -0.3083 | -0.2322 | V | tt | core extracted | A | missed, pending |
| `cascode_feed_headroom` | VCC above the cascode base stack, the compliance left to its PMOS feed | at least 0.2 | 0.3894 | 0.5028 | 0.6162 | V | slow_hot | core extracted | A | met |
| `reference_headroom` | reference node below VCC, the compliance left to the pre-mirror | at least 0.3 | 0.5203 | 0.7637 | 1.03 | V | slow_cold | core extracted | A | met |
| `dc_power_3sigma` | mean plus three sigma of the DC power over a fixed-seed mismatch run of the bias | at most 90 | 63.94 | 75.32 (mean) | 86.7 | mW | tt, 3sigma of 30 samples | core extracted | A | met |
| `stability_k_straps` | lowest Rollett K from 1 to 120 GHz with every strap and stage return at twice its estimate | at least 1 | 9.58 | 12.84 | 17.55 |  | fast_cold | core extracted | A | met |
| `stability_delta_straps` | highest \|S11 S22 - S12 S21\| from 1 to 120 GHz with every strap and stage return at twice its estimate | at most 1 | 0.9791 | 0.9796 | 0.98 |  | slow_hot | core extracted | A | met |
| `straps_return_floor` | least estimated stage return in effect in the doubled-strap testbench; the drawn returns are printed beside it | at least 10 | 10 | 10 | 10 | pH | tt | core extracted | A | met |
| `supply_step_ringing` | load voltage peak-to-peak 3 ns after a 0.2 V VCC step over that just after it, every strap and return doubled | at most 0.1 | 3.05e-05 |  | 3.05e-05 |  | fast_cold | core extracted | A | met |
| `model_s21` | 60 GHz gain of the Verilog-A model, which must hold the floor of the driver's S21 | at least 10 | 13.32 | 15.85 | 17.96 | dB | slow_hot | model | A | met |
<!-- end of generated results -->

Two stretch rows are missed and gate nothing: the network loss at tt
(`network_loss_typical`) and S22 over 57 to 64 GHz (`output_match_band`).

### Behavioural model

A Verilog-A model of the driver (`model/pa_driver.va`, compiled by OpenVAF)
is delivered for system simulation. It is two stages in cascade, each its
60 GHz Y matrix with a soft law and a Rapp knee on its forward current, and
its card is fitted at each corner from block runs of the driver and of the
output stage with the pad protection (doc/model.md). Its 60 GHz gain lies
within 0.005 dB of the driver's S21 at every corner (`model_gain`), and it
must hold the S21 floor itself (`model_s21`). Its OP1dB reads 0.6 to 1.1 dB
above the compression testbench's, and away from 60 GHz its gain departs
from the driver's by up to 2.6 dB at 57 GHz (tt), so it should be trusted at
60 GHz and for small signal. AM-AM, AM-PM, a two-tone intercept and the band
on the model are in doc/model-records.md.

<!-- generated by doc/datasheet.py: model -->
Figures that the model testbench printed in run A.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| `cascade_alone_db` | 15.94 | 13.8 | 16.23 | 17.66 | 16.11 |
| `cascade_db` | 15.85 | 13.32 | 15.67 | 17.96 | 16.35 |
| `driver_fit_rms_db` | 0.03 | 0.024 | 0.038 | 0.068 | 0.024 |
| `driver_gain_db` | 2.088 | 0.096 | 1.075 | 3.557 | 2.453 |
| `driver_knee_sharpness` | 5.443 | 2.59 | 2.979 | 10.09 | 4.712 |
| `driver_s21_db` | 15.85 | 13.33 | 15.68 | 17.96 | 16.35 |
| `driver_saturation_ma` | 17.53 | 14.34 | 12.62 | 25.86 | 28.7 |
| `driver_soft_saturation_ma` | 41.2 | 35.34 | 35.08 | 52.42 | 56.05 |
| `gain_db` | 15.85 | 13.32 | 15.67 | 17.96 | 16.35 |
| `gain_error_db` | 0 | 0.004 | 0.005 | 0.001 | 0 |
| `op1db_dbm` | 7.189 | 5.737 | 5.673 | 7.669 | 7.781 |
| `output_fit_rms_db` | 0.003 | 0.026 | 0.028 | 0.021 | 0.037 |
| `output_gain_db` | 7.197 | 5.762 | 6.898 | 8.141 | 7.197 |
| `output_knee_sharpness` | 3.362 | 2.44 | 2.145 | 2.406 | 2.72 |
| `output_saturation_ma` | 39.31 | 35.23 | 33.4 | 51.54 | 48.52 |
| `output_soft_saturation_ma` | 101.9 | 143.9 | 190.6 | 112.6 | 140 |
<!-- end of generated model -->

## Curves

The curves are drawn by `make datasheet` (`doc/datasheet.py`) from the run
folder, at the five corners. Each curve names its run in the list above.

![S21 at the five corners](datasheet_s21.png)

![S22 at the five corners](datasheet_s22.png)

![Rollett K from 1 to 120 GHz at the five corners](datasheet_k.png)

The K curve stays above 8 at every frequency and corner, and the sparam
testbench reads |delta| of at most 0.98.

![output power against available input power at 60 GHz, with the OP1dB of each corner](datasheet_compression.png)

The compression curves are the fundamental of each level's 60 GHz transient
at the pad, as the compression testbench's post reads it. The sweep starts at
-30 dBm, steps by 1 dB from -25 dBm to -10 dBm and goes on until the gain has
fallen 1 dB, so the last level of each corner lies just past its OP1dB.

![loss added by the pad protection network, alone between two 50 ohm ports](datasheet_network.png)

## ESD protection

The pad network is rated for a 0.25 kV human-body-model discharge (100 pF,
1.5 kohm, 2 ns rise) in PD (pad positive, `vcc` grounded) and NS (pad
negative, `vss` grounded) modes. At that level the pad peaks at 2.92 V in PD
and 2.90 V in NS, and the gate-to-drain voltage of both protection MOS stays
within the 3.0 V of the kit's hv cards. The PS and ND modes need a rail
clamp, which is later work, and are not simulated.

The specification's two discharge rows (`hbm_pd` and `hbm_ns`, a 2 kV
discharge with the pad peak at most 3.0 V at tt) are out of reach with drain
diodes of sg13_hv MOS. At 2 kV the pad peaks at 11.95 V in PD and 12.55 V in
NS (run A). The kit's hv cards put a junction and bulk resistance network in
series with the drain junction (`rjundo = 5000*l/w`, `rbulko`, `rwello`), so
the forward resistance of a drain diode times its capacitance is at least
796 fs (pmos) and 867 fs (nmos), four to six times that of the kit's own
ESD diodes. A 3.0 V peak would need more than 1.1 pF of diode, and a Q = 12
tank over that much capacitance loses more than 5 dB, against the 2.5 dB of
the network row. Three attempts are recorded:

- Scaling the drain width (`doc/notes/pad-diode-attempt-1-width-scaling.md`).
  Peak and loss move in opposite directions, and at three times the planned
  width the peaks are still 3.5 V and 3.3 V at 14 dB of loss.
- A 4 um drain stripe (`doc/notes/pad-diode-attempt-2-drain-stripe.md`). The
  loss fell to 5.5 dB but the peaks rose to 15 V and 20 V, because the
  model's forward resistance follows gate width and length, not drain area.
- A sweep of gate length, fingers and finger width
  (`doc/notes/pad-diode-attempt-3-geometry-sweep.md`). No geometry goes
  below 796 fs, which puts a 3.0 V design near 12 dB of loss.

The diodes are therefore the least that hold the 0.25 kV level, and the
network then loses at most 2.24 dB (slow_hot). The trade-off below is drawn
by `make tradeoff` (`sizing/diode_scale.py`), which scales the fingers of
every drawn row from 0.25 to 1.08 times, extracts each copy, retunes L_N and
runs the hbm testbench at tt. The picture is from its run at commit b1ee7a4.

![network loss against HBM peak over the drawn diode size](diode_tradeoff.png)

![pad voltage of PD and NS discharges at 0.25 kV and 2 kV, tt](datasheet_hbm.png)

### What a 2 kV discharge does

<!-- generated by doc/datasheet.py: discharge -->
Figures of run A at tt, as the hbm testbench prints them.

| level | pad, PD | D_P gate to drain, PD | D_N gate to drain, PD | pad, NS | D_P gate to drain, NS | D_N gate to drain, NS |
|---|---|---|---|---|---|---|
| 0.25 kV | 2.921 | 2.889 | 2.314 | 2.901 | 2.724 | 2.869 |
| 0.5 kV | 4.788 | 4.724 | 4.115 | 4.862 | 4.558 | 4.797 |
| 1 kV | 8.181 | 8.053 | 7.414 | 8.293 | 7.791 | 8.164 |
| 2 kV | 11.952 | 11.694 | 11.046 | 12.547 | 11.805 | 12.289 |

| at 2 kV | PD | NS | unit |
|---|---|---|---|
| pad peak current | 1.292 | 1.292 | A |
| knee of the line fit above half the peak current | 4.976 | 4.155 | V |
| on-resistance of that fit | 5.239 | 6.324 | ohm |
| D_P current per um of drain width | 7.020 | 0.004 | mA/um |
| D_N current per um of drain width | 0.008 | 7.338 | mA/um |
| D_P gate to drain | 11.694 | 11.805 | V |
| D_N gate to drain | 11.046 | 12.289 | V |
| across C_N, pad to tank | 11.046 | 12.289 | V |
| across C_series, collector to pad | 11.693 | 11.805 | V |
| cascode collector, least | -1.8e-04 | -0.824 | V |
| cascode collector, greatest | 0.259 | 8.2e-06 | V |
| CB collector to emitter, greatest | 3.3e-06 | 1.6e-05 | V |
| CB collector to emitter, least | -0.680 | -0.458 | V |
<!-- end of generated discharge -->

Read against the kit's ratings, these figures show the following at 2 kV:

- **Pad.** It reaches about four times the 3.0 V row in both modes.
- **Diodes.** The conducting diode carries nearly the whole 1.29 A, about
  7 mA per um of drain width, and the other carries almost none. Both
  protection MOS see 11 to 12 V from gate to drain, against 3.0 V in the hv
  cards and a 3.3 V DC oxide rating. The blocking diode also sees more than
  its 5.3 V minimum BVDSS, which the cards do not model, so on silicon it is
  expected to break down before the pad reaches 11 V. Above 0.25 kV the
  figures show the stress and not what silicon does.
- **Series cap and C_N.** L_out holds the collector at `vcc` and L_N holds
  the tank at `vss`, so C_series sees the pad against `vcc` and C_N the pad
  against `vss`. Both stay below the 15 V minimum BVMIM.
- **Output stage.** The collector moves only by the drop across L_out. It
  stays within 0.26 V of ground in PD and falls to -0.82 V in NS, where the
  collector-substrate junctions of the CB units conduct. The CB's
  collector-emitter voltage goes negative by up to 0.68 V.
- **Rails.** The testbench prints no rail voltage, so these are differences
  of the pad peak and the gate-to-drain figures, which peak together. The
  grounded rail moves about 0.26 V towards the pad in both modes (1.29 A in
  0.2 ohm of wiring). The floating rail is pulled about 0.9 V towards the pad
  in PD and about 0.74 V in NS, where the collector-substrate junctions of
  the CB units hold it within a diode drop of the collector.

## Layout

The output stage and the pad protection are drawn by KLayout scripts. Each
is clean in the kit's KLayout DRC deck, matches its schematic in netgen LVS
and is extracted by Magic for capacitance only (`signoff run
signoff/output_stage.toml` and `signoff run signoff/pad_protection.toml` of
2026-12-23 on commit 143047d, both SIGNOFF PASS).

| block | size | area | extracted wiring |
|---|---|---|---|
| output stage | 181.4 by 125 um | 22,675 um2 | 668 fF |
| pad protection | 206 by 68 um | 14,001 um2 | 233 fF, 62.4 fF of it on the pad |

![output stage layout](layout_output_stage.png)

![pad protection layout](layout_pad_protection.png)

The pictures are drawn by `make pictures` from the GDS. The layout script
holds every discharge path of the pad diodes to the cuts per amp of the
kit's `diodevdd_2kv` and `diodevss_2kv` cells at the claimed level's peak
current (0.167 A at 0.25 kV). It writes no GDS when a path has fewer cuts.

| path | cuts needed at 0.167 A | D_N drawn | D_P drawn |
|---|---|---|---|
| drain Cont | 29 | 264 | 276 |
| drain Via1 | 9 | 22 | 23 |
| drain Via2, Via3, Via4 | 9 each | 32 each | 32 each |
| drain TopVia1 | 3 | 8 | 8 |
| source and tap Cont | 76 | 1242 | 924 |
| rail Via1 | 18 | 1008 | 672 |
| rail Via2, Via3, Via4 | 18 each | 350 each | 200 each |
| rail TopVia1 | 6 | 95 | 55 |
| rail TopVia2 | 1 | 16 | 10 |

## What is not simulated

- The inductors have no EM model. Each is a lumped model with a Q of 12 at
  60 GHz and a skin-effect ladder over its DC resistance, placed outside the
  drawn core.
- No bond wire is in any testbench. The RF ports are ideal 50 ohm sources
  and loads behind DC blocks.
- The bond pad is a 30 fF estimate, not the kit's pad model.
- Extraction is capacitance only. The drawn straps and plate feeds get their
  inductance from the bar formula and the kit's plate formulas, and no drawn
  wire has resistance. The pad protection's drain trunk and buses are not
  recorded as straps, so their 10 to 14 pH are missing.
- The input match, the driver and the bias mirror are not drawn, so their
  wiring and returns are estimates.
- The hv model cards hold no oxide or drain breakdown, and no testbench
  simulates a CDM discharge or the PS and ND modes.
- The SOA check was run on an earlier netlist and not on the present one.

## Open items

Each item below stands in the project's pending list with its figure and
reason, and the table is copied from it.

<!-- generated by doc/datasheet.py: open -->
| item | figure and reason |
|---|---|
| `pa_driver:spec:hbm_pd` | 11.95 V at tt against 3.0 V (hbm testbench, the whole driver with the extracted output stage and pad protection), out of reach with drain diodes of sg13_hv MOS: their junction network needs more than 1.1 pF for a 3.0 V peak, which a Q = 12 tank cannot carry within the network row. The diodes are the least that keep a 0.25 kV discharge within 3.0 V (2.92 V at the pad in PD), which the datasheet claims, and the network then loses at most 2.24 dB, at slow_hot (doc/notes/pad-drain-wiring.md). Three attempts are recorded in doc/notes/pad-diode-attempt-1-width-scaling.md, -2-drain-stripe.md and -3-geometry-sweep.md |
| `pa_driver:spec:hbm_ns` | 12.55 V at tt against 3.0 V (hbm testbench, the whole driver with the extracted output stage and pad protection), out of reach for the same cause as hbm_pd, with the same three attempts; 2.90 V at 0.25 kV |
| `pa_driver:spec:cb_peak_vce` | 2.27 V at fast_cold against 2.0 V at the compression testbench's strongest drive (extracted output stage and pad protection; 2.08 V at fast_hot, 1.99 V at tt, 1.88 V at slow_cold, 1.72 V at slow_hot; the schematic of the first drawing's design gave 1.97 V at fast_cold). The drawn output network presents 14.4 + j13.1 ohm to the CB collector at 60 GHz where the schematic presented 10.8 + j5.9 ohm, and restoring the pad's capacitance breaks S22. Three attempts are recorded in doc/notes/output-stage-cb-stress-attempt-1-degeneration.md, -2-pad-arm.md and -3-load-and-feed.md |
| `pa_driver:spec:cb_reverse_bias` | -0.31 V at tt against 0 V at the compression testbench's strongest drive (extracted output stage and pad protection; -0.28 V at slow_hot, fast_cold and fast_hot, -0.23 V at slow_cold; the schematic gave +0.029 V at slow_hot), for the same cause and with the same three attempts as cb_peak_vce |
| `soa_standby` | with VCC on and no reference current, the drains of the reference and cascode-stack feed PMOS fall towards VSS and see the full VCC against the kit's 1.6 V (doc/notes/soa-check.md). The driver and output CB units then stand at the full VCC from collector to emitter, against the kit's 1.6 V vce_max. No testbench holds that state yet, and a cascode or clamp on those drains is not built |
| `crossing_cb_reverse_bias` | the CB's least collector-base voltage at the strongest drive is -0.004 V at ss_bcs_cold and -0.064 V at ss_bcs_hbt_cold (ss MOS, bcs resistors and capacitors, 1.9 V, -20 C; compression testbench at the crossings, schematic). The cascode-base stack falls at the wcs resistor corner by design and stands 0.02 to 0.05 V higher there (doc/notes/crossings.md) |
| `soa_pad_diodes_drive` | at the strongest drive of the compression testbench the pad swings 0.37 to 1.73 V at fast_cold (1.61 V at tt), so both pad diodes see about 1.73 V from drain to bulk against the 1.6 V VDB_MAX of the kit's hv cards, which also allow 3.0 V of VDS on these source-on-bulk devices (doc/notes/soa-check.md). Not run with the SOA check and not mended |
| `pad_drain_trunk_straps` | the pad protection's Metal2 drain trunk and buses between the pad landing and the diode rows are not recorded as straps, so their inductance is not simulated: by the bar formula about 10 pH to D_N and 14 pH to D_P, which would raise the diodes' effective capacitance at 60 GHz by roughly 15% and 20% (doc/notes/pad-drain-wiring.md). A port of its own for the trunk, or wider buses, is not drawn yet |
| `compression_time` | with the extracted pad protection (180 single-finger devices) the compression testbench takes about 9 minutes a corner (8 min 51 s at fast_cold, 9 min 18 s at slow_cold) against 5 minutes in the budget; fingers of 4 um would halve the devices and are not drawn yet. The testbench is given 60 minutes a corner, because on a shared machine a corner ran past the default 30 |
<!-- end of generated open -->
