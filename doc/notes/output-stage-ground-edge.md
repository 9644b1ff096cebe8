# Output stage ground on one edge

The first cut of the single-row output stage met the pad ground on its south
edge alone. The CE emitter sheet landed there across the array's width, and
the ground ring reached it only through its two TopMetal2 side strips, 5 um
wide, from the plane under the plates (about 34 um north of the array) down
to the TopMetal1 strip along the edge. The drawing was clean in DRC and LVS,
and its strap record took the plane's strap as the edge strip alone
(0.56 pH).

Cause: the current of the plane under the plates does not cross the edge
strip alone. It runs down both side strips first, which by the bar formula
are about 20 pH each, so about 10 pH in parallel, and the extracted `vss`
(substrate, ring, plate bottoms) carries every net's capacitance to ground in
the block. Scratch copies of the fast_cold deck with the extracted block
(`signoff sim signoff/pa_driver.toml sparam_straps --corner fast_cold`,
with `l_ret_out` set by hand) gave a doubled-strap K of -0.55 with 2 pH and
-1.04 with 10 pH, against 1.34 with 0.56 pH.

Fix: the cell now sits in a notch of the driver's pad ground, which meets
the ring along the west, south and east edges. The ring's side strips carry
`vss` pins along their whole length, and the plane's own strap is the ring
across its 5 um width on the two side edges (`l_ret_out`, 0.072 pH, the south
strip in parallel left out). The plane under the plates is at most about
30 um from a side strip.
