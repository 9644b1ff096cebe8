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
protection are drawn, and every testbench of the driver simulates their
extracted netlists with the drawn straps and plate inductances (see Layout).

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

The extracted figures below come from `signoff run signoff/pa_driver.toml
--release` of 2026-12-24 on the tree of commit 9fafc90, whose specification
rows took 15 minutes and its two planted faults 7 minutes on 8 cores. Every figure except the model's equals that of the clean-clone
run of commit 143047d. The output stage and the pad protection are their
extracted netlists (Magic, capacitance only) with the drawn straps and plate
inductances of `spice/straps.sp`. The input match, the driver and the bias
mirror are schematics with estimated wire loads and returns, so signoff
labels every driver row "on the schematic". The five corners are those of the
specification (tt 2.0 V 27 C, slow_hot ss 1.9 V 85 C, slow_cold ss 1.9 V
-20 C, fast_cold ff 2.1 V -20 C, fast_hot ff 2.1 V 85 C). The schematic
column is the worst figure of the clean-clone `.ci/run` of commit 0bb181a,
the whole driver on schematics before the blocks were drawn. The circuit has
changed since (a new output network, the drawn diodes, a 5% trim of the
reference feed), so the two columns compare designs as well as extraction.

| row | limit | schematic, 0bb181a | extracted, worst | where | extracted, range | status |
|---|---|---|---|---|---|---|
| S21 at 60 GHz, typical | at least 10 dB | 15.97 dB | 15.85 dB | tt | | met |
| S21 at 60 GHz | at least 10 dB | 12.94 dB | 13.33 dB | slow_hot | 13.33 to 17.96 dB | met |
| S21, 30-sample bias mismatch | at least 10 dB | 15.56 dB | 15.67 dB | tt | 15.67 to 16.05 dB | met |
| OP1dB, 60 GHz transient | at least 3 dBm | 3.11 dBm | 4.69 dBm | slow_hot | 4.69 to 7.03 dBm | met |
| network loss at 60 GHz | at most 2.5 dB | 2.20 dB | 2.24 dB | slow_hot | 2.00 to 2.24 dB | met |
| network loss at 60 GHz, typical (stretch) | at most 2.0 dB | 2.05 dB | 2.10 dB | tt | | missed |
| HBM 2 kV peak, PD | at most 3.0 V | 11.62 V | 11.95 V | tt | | out of reach |
| HBM 2 kV peak, NS | at most 3.0 V | 11.60 V | 12.55 V | tt | | out of reach |
| S22 at 60 GHz | at most -8 dB | -12.18 dB | -14.95 dB | slow_hot | -17.15 to -14.95 dB | met |
| S22, 57 to 64 GHz (stretch) | at most -10 dB | -4.44 dB | -5.62 dB | slow_hot | -7.54 to -5.62 dB | missed |
| Rollett K, 1 to 120 GHz | above 1 | 1.78 | 8.33 | fast_cold | 8.33 to 17.03 | met |
| abs(delta), 1 to 120 GHz | below 1 | 0.977 | 0.980 | slow_hot | | met |
| Rollett K, every strap and return doubled | above 1 | 1.54 | 9.58 | fast_cold | 9.58 to 17.55 | met |
| abs(delta), every strap and return doubled | below 1 | 0.977 | 0.980 | slow_hot | | met |
| least estimated stage return, doubled | at least 10 pH | 10 pH | 10 pH | | | met |
| ringing after a 0.2 V VCC step, late over early | at most 0.1 | 0.0002 | 0.00003 | fast_cold | | met |
| bias loop phase margin | at least 45 deg | 77.4 deg | 76.4 deg | fast_hot | 76.4 to 86.9 deg | met |
| DC power, typical | at most 90 mW | 78.3 mW | 74.8 mW | tt | | met |
| DC power, 30-sample bias mismatch | at most 90 mW | 85.6 mW | 86.5 mW | tt | 68.2 to 86.5 mW | met |
| DC power, mean plus three sigma of the same run | at most 90 mW | 87.5 mW | 86.7 mW | tt | | met |
| model gain error against S21 at 60 GHz | at most 0.5 dB | | 0.005 dB | slow_cold | 0.000 to 0.005 dB | met |
| model gain at 60 GHz | at least 10 dB | | 13.32 dB | slow_hot | 13.32 to 17.96 dB | met |
| driver DC Vce | at most 1.6 V | 1.25 V | 1.29 V | fast_cold | 0.99 to 1.29 V | met |
| output CE DC Vce | at most 1.6 V | 0.70 V | 0.70 V | fast_hot | 0.51 to 0.70 V | met |
| output CB DC Vce | at most 1.6 V | 1.52 V | 1.52 V | fast_cold | 1.26 to 1.52 V | met |
| reference DC Vce | at most 1.6 V | 1.38 V | 1.37 V | slow_cold | 1.06 to 1.37 V | met |
| driver DC base current | at least 0 | 3.8 uA | 3.6 uA | fast_cold | 3.6 to 27.5 uA | met |
| CB peak Vce under drive | at most 2.0 V | 1.97 V | 2.27 V | fast_cold | 1.72 to 2.27 V | missed, pending |
| CB least collector-base voltage under drive | at least 0 V | 0.029 V | -0.31 V | tt | -0.31 to -0.23 V | missed, pending |
| cascode feed headroom below VCC | at least 0.2 V | 0.39 V | 0.39 V | slow_hot | 0.39 to 0.62 V | met |
| reference headroom below VCC | at least 0.3 V | 0.51 V | 0.52 V | slow_cold | 0.52 to 1.03 V | met |

The two model rows come from the model testbench of the same run.
`doc/model.md` describes the model and its fit, `doc/model-records.md` the
long records made on it, and `doc/datasheet.md` is the datasheet.

![S21, S22 and pad network loss at the five corners](doc/sparam.png)

The curves are from the same run (extracted output stage and pad
protection), drawn by `make plots` (`doc/plots.py`).

The two CB rows under drive were met on the schematic and are missed with
the drawn output stage. Its output network presents 14.4 + j13.1 ohm to the
CB collector at 60 GHz, where the schematic's pi presented 10.8 + j5.9 ohm,
so the collector swings further than the pad. Three attempts are recorded
(`doc/notes/output-stage-cb-stress-attempt-*`), and both rows stand in
`signoff/pending`. The least-return row now takes only the returns that are
still estimates (input match, driver, bias). The output stage's returns are
drawn, and the doubled-strap testbench prints them beside it.

The DC power's mean plus three sigma rose to 90.75 mW when both drawn blocks
entered the driver, because the extracted pad protection's devices moved the
fixed-seed draw of the reference units. The reference feed is now 5% smaller
(`doc/notes/bias-reference-mismatch.md`).

## Layout

The output stage and the pad protection are drawn by short KLayout scripts
(`layout/output_stage.py`, `layout/pad_protection.py`, primitives in
`layout/draw.py`) that `make gds` runs into `build/gds/`. Both are clean in the
kit's KLayout DRC deck, match their schematics in netgen LVS and extract in
Magic (capacitance only). Each has its own configuration of kind analog with
one row on the block alone. The figures below come from `signoff run
signoff/output_stage.toml` and `signoff run signoff/pad_protection.toml` on
the tree of commit 664998c (extracted layout, both SIGNOFF PASS). Neither
block's own row has a schematic figure of today's design. The pad
protection's schematic is not a useful model of the drawn rows
(`doc/notes/pad-diode-schematic-fingers.md`), so it is judged extracted only.

| block | area | extracted wiring | own row | extracted |
|---|---|---|---|---|
| output stage, 181.4 by 125 um | 22,675 um2 | 668 fF | cascode S21 into 50 ohm with its straps and plates, at least 4.0 dB | 4.12 dB at slow_hot and slow_cold, up to 7.97 dB |
| pad protection, 206 by 68 um | 14,001 um2 | 233 fF, 62.4 fF of it on the pad | network loss, at most 2.5 dB | 2.00 to 2.24 dB |

The output stage is one row of 20 CE and one of 20 CB units over a Metal1
and Metal2 ground plane, stitched by via fences to a TopMetal2 ring that
meets the pad ground on three edges. The CE emitter sheet is a net of its
own and lands on the pad ground through a neck, so the wiring's capacitance
to the plane never returns through the CE's degeneration. The series cap is
one 0.26 pF cap_cmim plate beside the collector bar, with the pad terminal
beside it. Every RF cap of both blocks is a cap_cmim, and each plate group's
plate and feed inductance (the kit's cap_rfcmim formulas on the drawn feeds)
sits in the top netlist at its port, so Magic gives each bottom plate once
(`doc/notes/mim-plates.md`).

![output stage layout](doc/layout_output_stage.png)

![pad protection layout](doc/layout_pad_protection.png)

Both blocks have their layout keys in `signoff/pa_driver.toml`, so every
testbench of the driver simulates their extracted netlists, with the drawn
straps and plate inductances of `spice/straps.sp`. The output stage's own row
holds on the drawing, and every S-parameter row of the driver holds with it
(`doc/notes/output-stage-floor-plan.md`). The CB's stress rows under drive
are missed with the drawn output stage. The pad protection's drain wiring is
62 fF on the pad, and its network row holds at every corner
(`doc/notes/pad-drain-wiring.md`). The planted layout slip,
`tests/faults/dn_drain_via_missing.patch`, leaves one D_N drain bridge
without its Via1, which keeps four fingers off the pad. The discharge rule
still holds on the other bridges, so the GDS is written, and LVS catches it.
`make pictures` draws the two pictures from the GDS (`layout/picture.py`).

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

The pad diodes are drawn as six multi-finger sg13_hv devices at the pad
edge, one device a row and two rows facing each drain axis. D_P is two rows
of sg13_hv_pmos with 46 fingers of 2 um (184 um, l = 0.4 um), and D_N four
rows of sg13_hv_nmos with 22 fingers of 2 um (176 um, l = 0.45 um). Each
facing pair of drain stripes is bridged on Metal1 and rises through one Via1
to a Metal2 bus along the axis. The buses join a Metal2 trunk that lands on
the pad once. The kit's hv MOS cards put a junction and bulk resistance
network in series with the drain junction, so a drain diode large enough for
the 2 kV discharge rows is far too lossy for the network row. Those rows stay
out of reach, with three attempts (`doc/notes/pad-diode-attempt-*`).

The size is the least at which a 0.25 kV discharge keeps the pad and both
gates within 3.0 V, and the network then loses at most 2.24 dB (at slow_hot)
with L_N at 27 pH (`doc/notes/pad-drain-wiring.md`). The VCC decoupling at
D_P's rail is one 0.5 pF cap_cmim plate, whose 11.4 pH of plate and feed puts
its series resonance near 62 GHz (`doc/notes/pad-decoupling-plates.md`).

### HBM levels

The hbm testbench carries the whole driver on the pad and discharges 100 pF
through 1.5 kohm with a 2 ns rise, PD (pad positive, VCC grounded) and NS
(pad negative, VSS grounded). It reads the diode currents from the rail sense
sources of `pad_network`, outside the drawn block. Figures at tt with the
extracted pad protection and the output stage's schematic (`signoff sim
signoff/pa_driver.toml hbm --corner tt`, commit 987f56a):

| level | level over 1.5 kohm | pad, PD | D_P gate to drain, PD | D_N gate to drain, PD | pad, NS | D_P gate to drain, NS | D_N gate to drain, NS |
|---|---|---|---|---|---|---|---|
| 0.25 kV | 0.17 A | 2.92 V | 2.89 V | 2.31 V | 2.90 V | 2.36 V | 2.87 V |
| 0.5 kV | 0.33 A | 4.79 V | 4.72 V | 4.12 V | 4.86 V | 4.22 V | 4.80 V |
| 1 kV | 0.67 A | 8.18 V | 8.05 V | 7.41 V | 8.29 V | 7.55 V | 8.16 V |
| 2 kV | 1.33 A | 11.95 V | 11.69 V | 11.05 V | 12.55 V | 11.65 V | 12.29 V |

The datasheet claims 0.25 kV. The kit's hv model cards hold VGS_MAX, VGD_MAX
and VDS_MAX at 3.0 V (`sg13g2_moshv_parm.lib`), the stricter of the kit's two
figures, and the process specification (SG13G2 Process Specification Rev.
1.2, Sections 2.4 and 2.5) rates the thick oxide at 3.3 V VGS at 27 C for
gates of at least 0.5 um (HV-PMOS) and 0.6 um (HV-NMOS). The kit states no
pulse rating, and none for the 0.4 um and 0.45 um gates of the diodes. At
0.5 kV both the pad and the conducting gate reach 4.7 to 4.9 V. The models
hold neither oxide nor drain breakdown (BVDSS of 5.3 V minimum), so above
0.25 kV the figures show the stress and not what silicon does.

### Discharge rule

The kit's own 2 kV ESD cells, `diodevdd_2kv` and `diodevss_2kv` in
`sg13g2_pr.gds`, carry the 1.33 A peak of a 2 kV discharge. Counted on their
drawn GDS, each holds 231 Cont and 72 Via1 on its pad terminal and 606 Cont
and 144 Via1 on its rail terminal, with 242 more Cont on its guard ring (1079
and 216 in all). The layout script holds every terminal of each drawn diode
to its kit terminal's cuts per amp at the claimed level's peak (0.167 A), on
every cut level from the contacts to where the current leaves the block. Via2
to Via4 take Via1's figure, and TopVia1 and TopVia2 take it times 3.5 and
22.4. The script stops, writing no GDS, when a path has fewer cuts.

| path | rule at 0.167 A | D_N drawn | D_P drawn |
|---|---|---|---|
| drain Cont | 29 | 264 | 276 |
| drain Via1 | 9 | 22 | 23 |
| landing Via2, Via3, Via4 | 9 each | 32 each | 32 each |
| landing TopVia1 | 3 | 8 | 8 |
| source and tap Cont | 76 | 1242 | 924 |
| rail Via1 | 18 | 1008 | 672 |
| spine Via2, Via3, Via4 | 18 each | 350 each | 200 each |
| spine TopVia1 | 6 | 95 | 55 |
| spine TopVia2 | 1 | 16 | 10 |

`make tradeoff` (`sizing/diode_scale.py`) scales the fingers of every row
from 0.25 to 1.08 times, draws and extracts each copy, retunes L_N for the
least worst-corner loss and runs the hbm testbench at tt. It takes about 5
minutes and draws `doc/diode_tradeoff.png` (run at commit b1ee7a4). The
copies draw with the discharge rule taken at 0.1 kV, so that the smallest
rows can be drawn.

| scale | D_N | D_P | wiring on the pad | L_N | worst loss | 0.25 kV, PD and NS | 2 kV, PD and NS |
|---|---|---|---|---|---|---|---|
| 0.25 | 48 um | 48 um | 34.0 fF | 46 pH | 1.17 dB | 7.68 V, 7.58 V | 17.76 V, 26.02 V |
| 0.5 | 96 um | 96 um | 44.3 fF | 37 pH | 1.58 dB | 4.57 V, 4.47 V | 14.85 V, 17.75 V |
| 0.75 | 128 um | 136 um | 52.0 fF | 32 pH | 1.87 dB | 3.57 V, 3.61 V | 13.32 V, 15.10 V |
| 1.0 | 176 um | 184 um | 62.4 fF | 27 pH | 2.24 dB | 2.92 V, 2.90 V | 11.95 V, 12.55 V |
| 1.08 | 192 um | 200 um | 66.0 fF | 26 pH | 2.37 dB | 2.77 V, 2.74 V | 11.58 V, 12.00 V |

![network loss against HBM peak over the drawn diode size](doc/diode_tradeoff.png)

`signoff/pending` lists every row and part that is not met or not built,
with its figure and reason, and `doc/design_review.rst` keeps the review
findings.

## Open at release

`signoff run signoff/pa_driver.toml --release` (the run above) left open the
two discharge rows, which the locked limits record as out of reach, and the
items below. Each stands in `signoff/pending` with its full reason. The same
run also failed the planted interstage slip, because the model testbench
stopped at fast_cold on a negative driver output conductance in the slipped
copy. Commit 3a0b167 checks the two stages' conductances at the interstage
node together. `signoff run signoff/pa_driver.toml --only faults` on the tree
of commit 3a0b167 then passed both planted circuit faults: with the slip the
model's gain reads 8.58 dB at slow_hot, and 8.58 to 11.57 dB over the corners.

| item | figure | reason |
|---|---|---|
| `cb_peak_vce` | 2.27 V at fast_cold, at most 2.0 V | the drawn output network loads the CB collector harder than the schematic's; three attempts recorded |
| `cb_reverse_bias` | -0.31 V at tt, at least 0 V | the same cause and attempts |
| `crossing_cb_reverse_bias` | -0.064 V at ss_bcs_hbt_cold (schematic) | the cascode-base stack falls at that crossing |
| `soa_standby` | full VCC on the feed PMOS drains, and from collector to emitter on the driver and output CB units, with no reference current | no testbench holds that state, and no clamp is built |
| `soa_pad_diodes_drive` | about 1.73 V drain to bulk on both pad diodes at fast_cold, against 1.6 V | not run with the SOA check and not mended |
| `pad_drain_trunk_straps` | about 10 and 14 pH of drain trunk left out of every simulation | the trunk is not recorded as straps |
| `compression_time` | about 9 minutes a corner, against 5 | 180 single-finger pad devices in the extracted netlist |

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

`make signoff` uses every core of the machine. The driver's configuration
took 22 minutes on 8 cores in the run above, most of it in the compression
testbench on the extracted pad protection's 180 single-finger devices, and
each drawn block's under a minute. The whole of `.ci/run`, on a clean clone
with an empty HOME, took 28.5 minutes on 8 cores and 160 CPU-minutes of user
and system time (`/usr/bin/time`) on commit 390b822, its last run, and 31.8
minutes and 190 CPU-minutes on commit 74872aa.
`make sim BENCH=sparam CORNER=tt` runs one testbench at one corner, and
`make sizing` writes the device tables of `sizing/` to `build/sizing/`.
`make datasheet RUN=FOLDER` writes the generated tables of `doc/datasheet.md`
and its curves from the folder of a whole sign-off run of the driver
(`build/signoff/pa_driver` unless named).
Three targets stay out of CI: `make tradeoff` sweeps the pad diodes' size,
`make crossings` runs the shortest testbenches at corner crossings, and
`make compression-long CORNER=C` reads the strongest compression levels
over a window five times longer. The long records on the model
(`make model-records CORNER=C`, AM-AM and AM-PM, a two-tone intercept and the
band at 60 GHz) stay out of CI as well, and are described in
`doc/model-records.md`.

## Blocks

| block | file | ports | contents |
|---|---|---|---|
| input match | `spice/input_match.sp` | `rfin base vss` | shunt L, series cap_rfcmim, 85 ohm rppd across the shunt L |
| driver | `spice/driver_stage.sp` | `base out vb vcc vss` | 4 unit npn13G2 at 1.5 mA, emitter L, collector L and rppd drop, cap_rfcmim decoupling and interstage cap |
| output stage | `spice/output_stage.sp` | `in coll series trap pad vb vbc vcc vss emit byp_west byp_east dec` | 20 CE and 20 CB units, CB base bypass in two columns, 107 ohm across L_out, 0.26 pF series cap, second-harmonic trap cap, damped VCC decoupling, all cap_cmim |
| bias mirror | `spice/bias_mirror.sp` | `iref vb_driver vb_output vb_cascode vcc vss` | lv PMOS pre-mirror, three reference units, lv NMOS beta helper fed from the CB stack, scaled rppd feeds, CB stack of a Vbe multiplier on rppd, rsil and rhigh |
| pad protection | `spice/pad_protection.sp` | `pad tank vcc vss dec` | D_P and D_N as drains of two and four multi-finger hv MOS rows, C_N in twelve cap_cmim plates, C_C, rppd pad divider, cap_cmim VCC decoupling |

`spice/pa_driver.sp` joins the blocks with L_out, the output pi's series
and trap inductors, L_N and the bond pad, through the drawn straps and plate
inductances of `spice/straps.sp` for the output stage and the pad protection
and through estimated returns and wire loads for the other blocks. The CE
emitter sheet and the output stage's ground plane reach the pad ground on
straps of their own. Every inductor is `spice/inductor_q12.sp`, a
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
| `model` (`python3 -m model.bench`) | block runs of the driver and the output stage, the model's fit, and the compiled model against the driver's S21 | `gain_error_db gain_db op1db_dbm driver_s21_db`, the fitted laws |

S-parameter, stability and compression figures are computed by `rf/` from the
Touchstone and waveform files that the testbenches write. Rollett K and the
interpolation at 60 GHz come from scikit-rf, and |delta| from our own
formula, since scikit-rf has no public one. Its tests are in
`tests/`, with their inputs in `tests/cases/`. The planted faults are
`tests/faults/reference_feed_ratio.patch` (the bias), `tests/faults/interstage_cap.patch`
(the driver's interstage plate, which moves the model's gain) and
`tests/faults/dn_drain_via_missing.patch` (the pad protection's layout).
