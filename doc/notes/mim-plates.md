# MIM plates in the drawn blocks

Every RF capacitor inside a drawn block is a `cap_cmim`, in the schematic
and in the layout, where the kit's `cmim` PCell draws it without the rfcmim
substrate-tie frame. Its plate and feed inductance is taken from the kit's
`cap_rfcmim` formulas (lplate + 2 lfeed for each plate) and enters
`spice/pa_driver.sp` in series at the port where its group of plates lands,
as C_N's `l_cn` already does. The layout script records each plate's drawn
feed with `d.feed(device, wfeed_um, param="l_cNAME")`, and `make straps`
writes the plates of each param in parallel into `spice/straps.sp`. The
plates of one param must all be `cap_cmim` between the same two nodes.

## Why not cap_rfcmim

The kit's `cap_rfcmim` model holds its own bottom plate's capacitance to the
substrate node `bn`: Cox from the plate, then Csub in parallel with Rsub.
Magic recognises the device but still extracts the plate's Metal5 to
substrate, so an extracted `cap_rfcmim` carries its bottom plate twice.
`cap_cmim` is an ideal capacitor, so extraction alone gives its bottom plate,
once. The `cmim` PCell also needs no 5.6 um frame around each plate, which
keeps the drawn RF paths short.

## Figures

We drew one plate of each RF capacitor size alone on the substrate, as the
rfcmim PCell (with its frame and its own feeds) and as the cmim PCell, and
extracted both (`make plate-probe`, which runs `signoff extract` on each and
`python3 -m layout.wiring` on the extracted netlists). The model's figure is
the capacitance from the bottom plate to `bn` at 60 GHz in the kit's
formulas (`python3 -m layout.wiring --plates spice/output_stage.sp`, and the
same for `spice/pad_protection.sp`), which carry no corner.

| plate | side, wfeed | model, 60 GHz | Magic, rfcmim PCell | Magic, cmim PCell |
|---|---|---|---|---|
| XCbyp | 16.3 um, 15.1 um | 5.89 fF | 5.23 fF | 4.11 fF |
| XCs | 18.3 um, 17 um | 6.68 fF | 6.08 fF | 4.86 fF |
| XCdec, output stage | 21.2 um, 20 um | 7.88 fF | 7.40 fF | 6.05 fF |
| XCdec, pad protection | 9.1 um, 7.9 um | 3.22 fF | 2.65 fF | 1.89 fF |
| XCpad | 3.5 um, 2.3 um | 1.40 fF | 1.13 fF | 0.68 fF |

Net by net, the drawing of commit 2b845b5 (both blocks still with
`cap_rfcmim` plates) gives the totals below, from
`signoff extract signoff/output_stage.toml output_stage` and
`signoff extract signoff/pad_protection.toml pad_protection`, read with
`python3 -m layout.wiring build/extracted/CELL.spice`. The plate columns are
the per-plate figures above times the plates whose bottom plate is on that
net. Magic's rfcmim column is the double count.

| bottom-plate net | plates | extracted to vss, whole net | Magic, rfcmim plates | model, 60 GHz | Magic, cmim plates |
|---|---|---|---|---|---|
| `pad`, output stage | 6 XCs | 51.7 fF | 36.5 fF | 40.1 fF | 29.2 fF |
| `byp` | 8 XCbyp | 96.4 fF | 41.9 fF | 47.2 fF | 32.9 fF |
| `dec_damp` | 8 XCdec | 84.1 fF | 59.2 fF | 63.1 fF | 48.4 fF |
| `dec`, pad protection | 4 XCdec | 19.5 fF | 10.6 fF | 12.9 fF | 7.6 fF |

So the series plates put about 77 fF of bottom plate on the output stage's
pad today (40.1 fF in the model and 36.5 fF again from Magic), where the
`cap_cmim` route leaves 29.2 fF. On `byp` the count falls from 89 fF to
33 fF, on `dec_damp` from 122 fF to 48 fF and on the pad decoupling from
23.5 fF to 7.6 fF.

XCpad and XCtrap have their bottom plates on `vss`, where both counts load
nothing.

## Caveats

- The rfcmim figures include the PCell's own Metal5 feed, 5 um long and
  wfeed wide. A cmim plate has no feed of its own, so its drawn feed is
  block wiring and shows in the block's extracted figures, not here.
- Magic also gives a few fF between the top-plate feed and the bottom plate
  outside the MIM (2.11 fF on an rfcmim XCbyp, 1.34 fF on a cmim one). That
  adds to the capacitor itself, under 1% of its value, and is not counted
  twice.
- The whole-net column holds every piece of wiring on that net, so it is
  larger than the plates' share.
