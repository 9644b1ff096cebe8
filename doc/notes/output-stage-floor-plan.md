# Output stage floor plan

The output stage is drawn as one CE row and one CB row of twenty units, with
a dummy at each row end, along the south edge of a cell 181.4 um by 125 um
(22,675 um2). The cell sits in a notch of the driver's pad ground, which
meets it along the west, south and east edges. It is clean in DRC, matches
in LVS and extracts 668 fF of wiring (`signoff run
signoff/output_stage.toml`, extracted layout).

## Plan

From south to north:

- The ground ring's TopMetal1 strip along the south edge, with a row of
  substrate ties under it. The ring's TopMetal2 side strips run up both side
  edges, and a Metal1 and Metal2 plane of tiles under the plates is stitched
  to them by via fences.
- The base ballasts with the `vb` and `in` bars, which end in their ports at
  the west end.
- The CE row, whose emitters rise to a TopMetal2 sheet over the row. A neck
  14 um wide from the middle of the sheet takes the emitter current to the
  `emit` port on the south edge, over the ground strip and without a cut to
  it.
- The CB row, whose bases share a Metal3 to Metal5 band that leaves the row
  at both ends, where a riser takes it to a column of three bypass plates.
  The collectors rise to a TopMetal2 bar 10 um wide. The `coll` port is the
  middle of the bar's north edge, where L_out, L_series and L_trap land.
- Beside the `coll` port, the series plate XCs (13 um, 0.26 pF) with the
  `series` port on its top-plate feed and the `pad` port on its bottom-plate
  feed, the trap plate XCtrap with the `trap` port, and XRcoll.
- The VCC decoupling, four by two plates with the `vcc` port on the south bus
  next to `coll`, at L_out's cold end and off the RF path, and the `dec`
  port on the north edge.

Every RF plate is a cap_cmim. The signal nets carry little wiring: coll to
vss 31.1 fF, pad to vss 6.9 fF, series to vss 2.9 fF and pad to series
2.7 fF, against 22.8, 51.7, 35.8 and 17.3 fF in the previous plan.

## Ports

| port | net |
|---|---|
| `in`, `vb` | CE bases and ballast feed, west end |
| `vbc` | CB base feed through XRcbb |
| `coll` | CB collector bar, where the off-core inductors land |
| `series`, `pad` | XCs's top and bottom plate |
| `trap` | XCtrap's top plate |
| `vcc`, `dec` | decoupling top plates, and the damping resistors' far end |
| `byp_west`, `byp_east` | bottom plates of each bypass column |
| `emit` | CE emitter neck on the south edge |
| `vss` | ground ring, plane and substrate, on the three edges |

## Ground model

The CE emitter sheet and the block ground (plane, ring, substrate ties and
Magic's substrate node) are separate nets in the drawing, which meet only at
the pad ground. A metal tie between them inside the cell would make them one
extracted net and put the wiring's capacitance back on the CE's
degeneration. In `spice/pa_driver.sp` the emitter reaches the pad ground
through `l_strap_emit` and the block ground through `l_ret_out`, and the
bypass columns, the decoupling and the trap return to the block ground. The
plane's strap is the ring across its 5 um width on the side edges
(0.072 pH, 0.14 pH doubled). With the ring meeting the pad ground on the
south edge alone it would have been about 10 pH, which took the doubled-strap
K to -1.04 (`doc/notes/output-stage-ground-edge.md`). The doubled-strap
testbench takes its least stage return, which the 10 pH floor row holds,
over the returns that are still estimates (input match, driver and bias),
and prints the output stage's drawn ground straps beside it.

## Straps and plates

`make straps` writes these from the drawing into `spice/straps.sp`:

| param | what | pH |
|---|---|---|
| `l_strap_emit` | each half of the emitter sheet at half its length, and the neck | 8.93 |
| `l_ret_out` | ring across its width on the west and east edges | 0.072 |
| `l_strap_coll` | each half of the collector bar at half its length | 7.10 |
| `l_strap_series` | series port to XCs's top plate | 0.49 |
| `l_strap_pad` | XCs's bottom plate to the pad port | 0.56 |
| `l_strap_byp_west`, `l_strap_byp_east` | bottom plates across each bypass bus | 0.15 |
| `l_strap_dec` | decoupling column strips to the dec port | 3.23 |
| `l_cbyp_west`, `l_cbyp_east` | three 16.3 um plates each | 3.60 |
| `l_cs` | one 13 um plate | 10.01 |
| `l_ctrap` | one 4 um plate | 10.76 |
| `l_cdec` | eight 21.2 um plates | 1.53 |

## Results

With the output stage's layout key, every S-parameter row holds on the
extracted block at the five corners (`signoff sim signoff/pa_driver.toml
sparam --samples 0` and `sparam_straps`, L_out 42 pH, L_series 40 pH, L_trap
60 pH): S21 12.82 dB at slow_hot to 18.38 dB at fast_cold, S22 -11.87 dB at
slow_hot at worst, K 4.02 at fast_cold at least, and 3.46 with every strap
doubled. The block's own row reads 4.12 dB at slow_hot and slow_cold against
4.0 dB.

The compression bench (`signoff sim signoff/pa_driver.toml compression
--samples 0`, extracted, each corner) gives OP1dB 4.78 dBm at slow_hot and
4.85 dBm at slow_cold (6.65 to 7.53 dBm at the other corners). The CB's
stress rows under drive are missed: at the strongest drive the CB's peak Vce
is 2.27 V at fast_cold and 2.08 V at fast_hot (2.00 V at tt), and its least
collector-base voltage is -0.17 to -0.29 V at every corner. The
three attempts are in `doc/notes/output-stage-cb-stress-attempt-1-degeneration.md`,
`-2-pad-arm.md` and `-3-load-and-feed.md`.
