# Pad diodes: schematic against extracted block

The schematic writes each drawn row as one multi-finger device (for example
`sg13_hv_pmos w=92u l=0.4u ng=46`), and LVS matches it to the fingers that
Magic extracts as separate single-finger devices. The two do not simulate
alike. At tt with L_N at 27 pH the network testbench gave 2.055 dB on the
extracted block and 4.35 dB on the schematic (`signoff sim
signoff/pad_protection.toml network --corner tt`, with and without
`--schematic`, commit 69ad455).

Two parts of the kit's hv cards cause this:

- `rbulko` and `rwello` are 0.002 ng/w (0.001 for the pmos well), so a
  device of ng fingers gets the bulk and well resistance of one finger for
  all of them. Magic's single-finger devices each get their own, in
  parallel, as the drawn fingers each reach the tap beside their row.
- The schematic instances keep `pre_layout=1`, which adds a gate fringe term
  (`cfrw`) and a longer overlap (`lov`) that the extracted instances, at
  `pre_layout=0`, leave to the extraction.

The same schematic written as single-finger devices (`w=2u ng=1 m=46` a row)
still gives 3.27 dB at 27 pH and 2.99 dB at 31 pH, so most of the gap is the
`pre_layout` estimate, which the extraction replaces. The driver is signed off
with the drawn block, so the `--schematic` runs of the driver now read the
pad far lossier than the layout (at fast_cold the sparam testbench gives
S21 13.7 dB and S22 -2.6 dB on the schematic, against 17.8 dB and -14.1 dB
with the extracted pad protection, commit cea24d3). We keep the schematic as drawn, one
device a row, and judge the block only extracted.
