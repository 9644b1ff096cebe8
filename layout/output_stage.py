import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402
from draw import Drawing  # noqa: E402
from rules import carries, cuts  # noqa: E402

# The cell sits in a notch of the driver's pad ground, which meets it along the
# west, south and east edges. The CE emitter sheet lands on it at the south
# edge, and the ground ring along all three. L_out, L_series and L_trap lie
# north of the collector bar, and the pad north-east of it.
d = Drawing("output_stage")

UNIT_MA = 1.5   # collector current of each CE and CB unit
STAGE_MA = 30.0

# SIZES
# From spice/output_stage.sp. Every RF plate is a cap_cmim, whose plate and
# feed inductance the top netlist adds at the port where its group lands.
SIDE_BYP, FEED_BYP = 16.3, 15.1     # XCbyp1 to XCbyp6
SIDE_SERIES, FEED_SERIES = 13.0, 11.8   # XCs
SIDE_TRAP, FEED_TRAP = 4.0, 2.8     # XCtrap
SIDE_DEC, FEED_DEC = 21.2, 20.0     # XCdec1 to XCdec8
DAMP_W = 4.25                       # XRdamp, eight units
PITCH = 6.7                         # npn13G2 cell width, abutted
ROW = 7.11                          # npn13G2 cell height
BOTTOM = 0.6                        # cmim bottom plate beyond the MIM
TOP_INSET = 0.33                    # cmim top plate inside the MIM


def tie(x1, y1, x2, y2):
    """Substrate tie strip of the kit's ptap1."""
    d.pcell("ptap1", x1, y1, 0, w=f"{round(x2 - x1, 3)}u", l=f"{round(y2 - y1, 3)}u")


def plate(device, side, wfeed, param, x, y):
    """cmim plate with its MIM's south-west corner at (x, y); returns its edges and feed span."""
    d.pcell("cmim", x, y, 0, w=f"{side}u", l=f"{side}u")
    d.feed(device, wfeed, param=param)
    margin = round((side - wfeed) / 2, 3)
    return {"west": x, "south": y, "east": x + side, "north": y + side,
            "xspan": (x + margin, x + margin + wfeed), "yspan": (y + margin, y + margin + wfeed)}


# ARRAY
# One CE row and one CB row of twenty units with a dummy at each row end, so
# that every CE emitter reaches the pad-ground edge straight south.
array_west = 17.0
centres = [array_west + PITCH / 2 + k * PITCH for k in range(22)]
active = centres[1:-1]
array_east = centres[-1] + PITCH / 2
middle = (centres[10] + centres[11]) / 2
block_east = array_east + 17.0
y_ce = 13.5
y_cb = y_ce + ROW

for centre in centres:
    for row in (y_ce, y_cb):
        d.kit_cell("npn13G2", centre, row, 0)

# DUMMIES
# Each row ends in a unit with collector, base and emitter on a substrate tie.
for centre in (centres[0], centres[-1]):
    side = -1 if centre < middle else 1
    edge = centre + side * PITCH / 2
    post = sorted((edge + side * 0.4, edge + side * 1.5))
    for row in (y_ce, y_cb):
        d.box("Metal1", centre - 0.975, row - 1.26, centre - 0.6, row + 1.25)
        d.box("Metal1", centre - 0.975, row - 0.2, centre - 0.35, row + 0.2)
        tie(post[0], row - 1.0, post[1], row + 1.0)
        d.box("Metal1", min(centre - 0.975, post[0]), row - 0.2, max(centre - 0.35, post[1]), row + 0.2)

# BASE BALLAST AND BIAS BARS
# Each XRb stands under its own CE base. The vb bar joins their outer ends
# and the in bar their inner ends and the bases; both ports are at the west end.
vb_bar = (y_ce - 9.1, y_ce - 8.23)
in_bar = (y_ce - 4.37, y_ce - 3.5)
IN_END = (array_west - 4.0, array_west - 3.0)
VB_END = (array_west - 6.0, array_west - 5.0)
d.box("Metal1", VB_END[0], vb_bar[0], array_east, vb_bar[1])
for centre in active:
    d.pcell("rppd", centre - 0.25, y_ce - 8.1, 0, w="0.5u", l="3.6u", b="0")
    d.box("Metal1", centre - 0.5, in_bar[1] - 0.2, centre + 0.5, y_ce - 1.02)
for layer in ("Metal1", "Metal2", "Metal3"):
    d.box(layer, IN_END[0], in_bar[0], array_east, in_bar[1])
for step in range(0, 21, 2):
    at = centres[step] - PITCH / 2
    d.stack("Metal1", "Metal3", at + 1.2, in_bar[0], at + 5.5, in_bar[1])
d.port("Metal2", "in", IN_END[0], in_bar[0], IN_END[1], in_bar[1])
d.port("Metal1", "vb", VB_END[0], vb_bar[0], VB_END[1], vb_bar[1])

# CE EMITTERS
# Every emitter rises on its own stack to the TopMetal2 emitter sheet over
# the CE row, and a neck from the middle of the sheet takes it south to the
# emit port on the pad-ground edge. The sheet meets the ground ring only at
# the pad ground, so that the wiring's capacitance to the plane stays out of
# the CE's return. The sheet's halves and the neck are the CE's degeneration:
# a sheet landing on the edge along its whole width gave under 1 pH and 6 dB
# more gain, which drove the CB past its stress rows.
NECK = 14.0
emit_sheet = (array_west - 2.7, y_ce - 5.0, array_east + 2.7, y_ce + 2.2)
neck = (middle - NECK / 2, 0.0, middle + NECK / 2, emit_sheet[1])
for centre in active:
    pad = (centre - 0.925, y_ce - 0.785, centre + 0.925, y_ce + 0.77)
    for cut, upper in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        cuts(cut, d.vias(cut, *pad), UNIT_MA, what="CE emitter")
        d.box(upper, *pad)
    d.box("TopMetal1", centre - 1.1, y_ce - 1.1, centre + 1.1, y_ce + 2.2)
    cuts("TopVia1", d.vias("TopVia1", centre - 1.1, y_ce - 1.1, centre + 1.1, y_ce + 0.2), UNIT_MA, what="CE emitter")
    cuts("TopVia2", d.vias("TopVia2", centre - 1.1, y_ce + 0.3, centre + 1.1, y_ce + 2.2), UNIT_MA, what="CE emitter")
d.box("TopMetal2", *emit_sheet)
d.box("TopMetal2", *neck)
sheet_height = emit_sheet[3] - emit_sheet[1]
carries("TopMetal2", sheet_height, STAGE_MA / 2, what="CE emitter sheet")
carries("TopMetal2", NECK, STAGE_MA, what="CE emitter neck")
d.port("TopMetal2", "emit", *neck[:3], 1.5)
# Each half of the sheet collects its current evenly, so it is taken at half
# its length; each half's current then runs down its own half of the neck.
half_sheet = middle - (active[0] - 1.1)
d.strap("l_strap_emit", "CE emitter sheet from the middle of each half to the neck, and the neck to the emit port",
        [("TopMetal2", half_sheet / 2, sheet_height), ("TopMetal2", neck[3], NECK / 2)], 2)

# MID NODE
# CE collector to CB emitter on Metal2, over the CB base; a Metal1 line joins
# the CE collectors.
d.box("Metal1", active[0] - 0.925, y_ce + 1.01, active[-1] + 0.925, y_ce + 2.0)
for centre in active:
    d.box("Metal1", centre - 0.925, y_ce + 1.01, centre + 0.925, y_ce + 2.0)
    cuts("Via1", d.vias("Via1", centre - 0.925, y_ce + 1.01, centre + 0.925, y_ce + 2.0), UNIT_MA, what="CE collector")
    d.box("Metal2", centre - 0.925, y_ce + 1.01, centre + 0.925, y_cb - 0.5)
    carries("Metal2", 1.85, UNIT_MA, what="mid node")

# CB BASE
# The bases share a Metal1 line, which rises between the units to a band on
# Metal3 to Metal5. The band leaves the array at both ends, where a riser
# takes it north to that end's bypass column.
band = (y_ce + 1.1, y_cb - 0.3)
d.box("Metal1", active[0] - 0.975, y_cb - 1.26, active[-1] + 0.975, y_cb - 1.02)
for upper in ("Metal3", "Metal4", "Metal5"):
    d.box(upper, array_west + 0.5, band[0], array_east - 0.5, band[1])
for left, right in zip(active[:-1], active[1:]):
    gap = (left + 0.925 + 0.6, right - 0.925 - 0.6)
    d.box("Metal1", gap[0], y_ce + 2.4, gap[1], y_cb - 1.02)
    d.box("Metal2", gap[0], y_ce + 2.4, gap[1], y_cb - 1.02)
    for cut in ("Via1", "Via2"):
        d.vias(cut, gap[0], y_ce + 2.4, gap[1], y_cb - 1.02)
    for cut in ("Via3", "Via4"):
        d.vias(cut, gap[0], band[0], gap[1], band[1])
risers = ((array_west - 10.0, array_west - 7.0), (array_east + 7.0, array_east + 10.0))
for west, east in ((risers[0][0], array_west + 0.5), (array_east - 0.5, risers[1][1])):
    d.box("Metal4", west, band[0], east, band[1])
    d.box("Metal5", west, band[0], east, band[1])

# CB COLLECTORS
# Each collector rises to the TopMetal2 collector bar north of the CB row. The
# coll port is the middle of the bar's north edge, where L_out, L_series and
# L_trap land, so each half of the bar carries 15 mA towards it.
bar_width = 10.0
coll_bar = (active[0] - 1.05, y_cb + 1.8, active[-1] + 1.05, y_cb + 1.8 + bar_width)
for centre in active:
    pad = (centre - 0.925, y_cb + 1.01, centre + 0.925, y_cb + 2.6)
    d.box("Metal1", *pad)
    for cut, upper in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
        cuts(cut, d.vias(cut, *pad), UNIT_MA, what="CB collector")
        d.box(upper, *pad)
    d.box("TopMetal1", centre - 1.05, y_cb + 0.77, centre + 1.05, y_cb + 4.4)
    cuts("TopVia1", d.vias("TopVia1", centre - 1.05, y_cb + 0.9, centre + 1.05, y_cb + 2.2), UNIT_MA, what="CB collector")
    cuts("TopVia2", d.vias("TopVia2", centre - 1.05, y_cb + 2.3, centre + 1.05, y_cb + 4.3), UNIT_MA, what="CB collector")
d.box("TopMetal2", *coll_bar)
carries("TopMetal2", bar_width, STAGE_MA / 2, what="collector bar")
coll_port = (middle - 5.0, coll_bar[3] - 2.0, middle + 5.0, coll_bar[3])
d.port("TopMetal2", "coll", *coll_port)
# Each half collects its current evenly along its length, so it is taken at
# its mean path, half its length, with the two halves in parallel.
half_bar = middle - coll_bar[0]
d.strap("l_strap_coll", "collector bar from the middle of each half to the coll port, the halves in parallel",
        [("TopMetal2", half_bar / 2, bar_width)], 2)

# GROUND RING AND PLANE
# A Metal1 and Metal2 plane under the plates, stitched by via fences to the
# TopMetal2 side strips of the ring, and a TopMetal1 strip along the south
# edge that passes under the emitter sheet without a cut. The ring meets the
# pad ground across its own width on all three edges: that is the plane's own
# strap, apart from the emitter sheet.
NORTH = 125.0
RING = 5.0
ground = []
d.box("Metal1", 0.0, 0.0, block_east, 3.9)
d.box("Metal2", 0.0, 0.0, block_east, 3.9)
tie(0.5, 2.0, block_east - 0.5, 3.7)
fence = d.stack("Metal1", "TopMetal1", 0.0, 0.2, block_east, 3.7)
cuts("TopVia1", fence, STAGE_MA, what="ground strip fence")
d.port("TopMetal1", "vss", 0.0, 0.0, block_east, 4.0)
for west, east in ((0.0, RING), (block_east - RING, block_east)):
    d.port("TopMetal2", "vss", west, 0.0, east, NORTH)
    cuts("TopVia2", d.vias("TopVia2", west, 0.0, east, 4.0), 4.0, what="ring corner")
    for layer in ("Metal1", "Metal2"):
        d.box(layer, west, 38.0, east, NORTH)
    ground.append((west, 38.0, east, NORTH))
    for y in range(40, 120, 12):
        d.stack("Metal1", "TopMetal2", west, y, east, y + 5.0)
# Taken on the two side strips alone, each as strips five times as wide as the
# ring, so the record reads high by the south strip in parallel.
side_parts = int(NORTH / (5 * RING))
d.strap("l_ret_out", "ground ring across its width to the pad ground on the west and east edges",
        [("TopMetal2", RING, NORTH / side_parts, side_parts)], 2)

# BYPASS COLUMNS
# Three plates above each end of the array. The top plates meet that end's
# riser from the CB base band, and the bottom plates a TopMetal2 bus on the
# inner side of the column, which is the column's byp port.
BYP_PITCH = SIDE_BYP + 2 * BOTTOM + 0.7
byp_south = 38.0
number = 1
byp_top = byp_south + 3 * BYP_PITCH
for index, (riser, name) in enumerate(zip(risers, ("byp_west", "byp_east"))):
    west_side = index == 0
    d.stack("Metal4", "TopMetal1", riser[0], band[0], riser[1], byp_top - 1.0)
    x = riser[1] + 1.7 if west_side else riser[0] - 1.7 - SIDE_BYP
    # The bus keeps 1.2 um of Metal5 beyond the bottom plate, for TM1.b between
    # its TopMetal1 and the top plate.
    bus = (x + SIDE_BYP + BOTTOM + 1.2, x + SIDE_BYP + BOTTOM + 4.4) if west_side else (x - BOTTOM - 4.4, x - BOTTOM - 1.2)
    for row in range(3):
        y = byp_south + row * BYP_PITCH
        frame = plate(f"XCbyp{number}", SIDE_BYP, FEED_BYP, "l_cbyp_" + name[4:], x, y)
        number += 1
        low, high = frame["yspan"]
        if west_side:
            d.box("TopMetal1", riser[0], low, x + TOP_INSET + 0.5, high)
            d.box("Metal5", x + SIDE_BYP, low, bus[1], high)
        else:
            d.box("TopMetal1", x + SIDE_BYP - TOP_INSET - 0.5, low, riser[1], high)
            d.box("Metal5", bus[0], low, x, high)
        d.stack("Metal5", "TopMetal2", bus[0], low, bus[1], high)
    d.port("TopMetal2", name, bus[0], byp_south + 1.0, bus[1], byp_top - 1.0)
    d.strap("l_strap_" + name, f"bypass bottom plates across the {name} bus, one feed a plate",
            [("TopMetal2", bus[1] - bus[0], FEED_BYP)], 3)

# CB BASE FEED
# XRcbb (w=4u l=0.5u) beside the west riser; vbc on its far end.
feed_x, feed_y = risers[0][0] - 1.0, 24.0
d.pcell("rppd", feed_x, feed_y, 90, w="4u", l="0.5u", b="0")
d.box("Metal1", feed_x + 0.13, feed_y + 0.02, risers[0][1], feed_y + 4.23)
d.stack("Metal1", "Metal4", risers[0][0] + 0.5, feed_y + 0.02, risers[0][1], feed_y + 4.23)
d.box("Metal4", risers[0][0], band[0], risers[0][1], byp_top - 1.0)
d.port("Metal1", "vbc", feed_x - 2.0, feed_y + 0.02, feed_x - 0.63, feed_y + 4.23)

# SERIES CAP AND PAD
# One plate east of the coll port: the top-plate feed runs west to the series
# port, where L_series lands, and the bottom plate east to the pad port.
output_south = coll_bar[3] + 5.5
series_port = (middle + 6.0, output_south, middle + 10.0, output_south + SIDE_SERIES)
cs = plate("XCs", SIDE_SERIES, FEED_SERIES, "l_cs", series_port[2] + 1.5, output_south)
low, high = cs["yspan"]
d.box("TopMetal1", series_port[0], low, cs["west"] + TOP_INSET + 0.5, high)
cuts("TopVia2", d.vias("TopVia2", series_port[0], low, series_port[2], high), 20.0, what="series feed")
d.port("TopMetal2", "series", series_port[0], low, series_port[2], high)
pad_port = (cs["east"] + BOTTOM + 1.2, low, cs["east"] + BOTTOM + 5.2, high)
d.box("Metal5", cs["east"], low, pad_port[2], high)
cuts("TopVia2", d.stack("Metal5", "TopMetal2", *pad_port), 20.0, what="pad feed")
d.port("TopMetal2", "pad", *pad_port)
d.strap("l_strap_series", "series port to XCs's top plate on TopMetal1",
        [("TopMetal1", cs["west"] - (series_port[0] + series_port[2]) / 2, FEED_SERIES)])
d.strap("l_strap_pad", "XCs's bottom plate to the pad port on Metal5 and TopMetal2",
        [("Metal5", (pad_port[0] + pad_port[2]) / 2 - cs["east"], FEED_SERIES)])

# TRAP
# XCtrap west of the coll port; its bottom plate drops to the plane.
trap = plate("XCtrap", SIDE_TRAP, FEED_TRAP, "l_ctrap", middle - 13.0, output_south)
low, high = trap["yspan"]
d.box("TopMetal1", trap["east"] - TOP_INSET - 0.5, low, trap["east"] + 3.0, high)
d.port("TopMetal2", "trap", trap["east"] + 0.5, low - 0.2, trap["east"] + 3.0, high + 0.2)
d.vias("TopVia2", trap["east"] + 0.5, low - 0.2, trap["east"] + 3.0, high + 0.2)
trap_drop = (trap["west"] - BOTTOM - 3.0, low, trap["west"], high)
d.box("Metal5", *trap_drop)
d.stack("Metal1", "Metal5", trap_drop[0], trap_drop[1], trap_drop[0] + 2.5, trap_drop[3])
ground.append((trap_drop[0], trap_drop[1], trap_drop[0] + 2.5, trap_drop[3]))

# VCC DECOUPLING
# Four by two plates north of the output plates. The south row's top plates
# feed the south vcc bus, where L_out's cold end lands, and the north row's the
# north bus; side links join the two. Every bottom plate meets the dec_damp
# strips between the rows, and each plate has its own XRdamp unit from there
# to the TopMetal2 strip over its column, which reaches the dec port on the
# north edge. The strips stand 5 um apart for TM2.bR.
DEC_PITCH = SIDE_DEC + 2 * BOTTOM + 0.7
bank_west = middle - 2 * DEC_PITCH + 0.35
bank_east = bank_west + 4 * DEC_PITCH - 0.7
vcc_bus = (output_south + SIDE_SERIES + 4.0, output_south + SIDE_SERIES + 7.0)
low_row = vcc_bus[1] + 1.5
high_row = low_row + SIDE_DEC + 13.0
north_bus = (high_row + SIDE_DEC + 1.5, high_row + SIDE_DEC + 4.5)
dec_bar = (north_bus[1] + 1.0, north_bus[1] + 4.0)
links = ((bank_west - 1.6 - 3.0, bank_west - 1.6), (bank_east + 1.6, bank_east + 1.6 + 3.0))
d.box("TopMetal1", links[0][0], vcc_bus[0], links[1][1], vcc_bus[1])
d.box("TopMetal1", links[0][0], north_bus[0], links[1][1], north_bus[1])
for west, east in links:
    d.box("TopMetal1", west, vcc_bus[0], east, north_bus[1])
vcc_port = (middle - 22.0, vcc_bus[0], middle - 8.0, vcc_bus[1])
d.stack("TopMetal1", "TopMetal2", *vcc_port)
d.port("TopMetal2", "vcc", *vcc_port)
strip_low = (low_row + SIDE_DEC + BOTTOM, low_row + SIDE_DEC + BOTTOM + 2.0)
strip_high = (high_row - BOTTOM - 2.0, high_row - BOTTOM)
damp_y = strip_low[1] + 2.6
DEC_STRIP = (2.0, SIDE_DEC - 2.0)
number = 1
for column in range(4):
    x = bank_west + column * DEC_PITCH
    for y, south in ((low_row, True), (high_row, False)):
        frame = plate(f"XCdec{number}", SIDE_DEC, FEED_DEC, "l_cdec", x, y)
        a, b = frame["xspan"]
        if south:
            d.box("TopMetal1", a, vcc_bus[1] - 0.5, b, y + TOP_INSET + 0.5)
        else:
            d.box("TopMetal1", a, y + SIDE_DEC - TOP_INSET - 0.5, b, north_bus[0] + 0.5)
        west = (a + b) / 2 + (-1.075 - DAMP_W if south else 1.075)
        d.pcell("rppd", west, damp_y, 0, w=f"{DAMP_W}u", l="0.5u", b="0")
        d.box("Metal1", west + 0.02, strip_low[0] + 0.2, west + DAMP_W - 0.02, damp_y - 0.13)
        d.stack("Metal1", "Metal5", west + 0.02, strip_low[0] + 0.2, west + DAMP_W - 0.02, strip_low[1])
        d.box("Metal1", west + 0.02, damp_y + 0.63, west + DAMP_W - 0.02, damp_y + 4.0)
        d.stack("Metal1", "TopMetal2", west + 0.02, damp_y + 1.6, west + DAMP_W - 0.02, damp_y + 4.0)
        number += 1
    d.box("TopMetal2", x + DEC_STRIP[0], damp_y + 1.6, x + DEC_STRIP[1], dec_bar[1])
    d.box("Metal5", x - BOTTOM, strip_low[0], x + 2.0, strip_high[1])
    d.box("Metal5", x + SIDE_DEC - 2.0, strip_low[0], x + SIDE_DEC + BOTTOM, strip_high[1])
d.box("Metal5", bank_west - BOTTOM, strip_low[0], bank_east + BOTTOM, strip_low[1])
d.box("Metal5", bank_west - BOTTOM, strip_high[0], bank_east + BOTTOM, strip_high[1])
d.port("TopMetal2", "dec", bank_west + DEC_STRIP[0], dec_bar[0], bank_west + 3 * DEC_PITCH + DEC_STRIP[1], dec_bar[1])
d.strap("l_strap_dec", "decoupling column strip from its XRdamp row to the dec port on the north edge",
        [("TopMetal2", dec_bar[1] - (damp_y + 2.8), DEC_STRIP[1] - DEC_STRIP[0])], 4)

# COLLECTOR DAMPING
# XRcoll (w=6u l=2.2u) between the trap and the vcc port: its coll end on a
# stack under the collector bar, its vcc end on a TopMetal1 line to the bus.
damp_x = middle - 20.0
d.pcell("rppd", damp_x, output_south, 90, w="6u", l="2.2u", b="0")
d.box("Metal1", damp_x + 0.13, output_south + 0.02, damp_x + 2.0, output_south + 5.98)
d.box("Metal1", damp_x + 0.13, coll_bar[3] - 2.0, damp_x + 2.63, output_south + 5.98)
d.stack("Metal1", "TopMetal2", damp_x + 0.13, coll_bar[3] - 2.0, damp_x + 2.63, coll_bar[3])
d.box("Metal1", damp_x - 5.5, output_south + 0.02, damp_x - 2.33, output_south + 5.98)
d.stack("Metal1", "TopMetal1", damp_x - 5.5, output_south + 0.02, damp_x - 3.0, output_south + 5.98)
d.box("TopMetal1", damp_x - 5.5, output_south + 0.02, damp_x - 3.0, vcc_bus[1])

# PLANE TILES
# Metal1 tiles and Metal2 tiles offset by half a pitch, joined by Via1 where
# they overlap, fill the north part of the block round every other net's
# shapes. Tiles stay under 35 um so that no slit is needed.
TILE, TILE_PITCH = 18.0, 19.0


def region(boxes):
    return pya.Region([pya.DBox(*box).to_itype(0.001) for box in boxes])


def drawn(*layers):
    found = pya.Region()
    for layer in layers:
        found += pya.Region(d.top.begin_shapes_rec(d._layer(layer)))
    return found.merged()


blocked = (drawn("Metal1", "Metal2", "GatPoly", "Activ") - region(ground)).sized(1000)
tiles = []
for layer, offset in (("Metal1", 0.0), ("Metal2", TILE_PITCH / 2)):
    y = coll_bar[3] + 2.0 + offset
    while y + TILE <= NORTH:
        x = offset
        while x + TILE <= block_east:
            box = (x, y, x + TILE, y + TILE)
            if (region([box]) & blocked).is_empty():
                tiles.append((layer, box))
            x += TILE_PITCH
        y += TILE_PITCH


def overlap(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


# Only tiles that reach the ring or the trap's drop through other tiles are
# drawn, so that no island floats.
reached = [index for index, (layer, box) in enumerate(tiles) if any(overlap(box, other) for other in ground)]
for index in reached:
    for other, (layer, box) in enumerate(tiles):
        if other not in reached and layer != tiles[index][0] and overlap(box, tiles[index][1]):
            reached.append(other)
for index in reached:
    layer, box = tiles[index]
    d.box(layer, *box)
for first in reached:
    for second in reached:
        (layer, box), (other_layer, other) = tiles[first], tiles[second]
        if layer == "Metal1" and other_layer == "Metal2" and overlap(box, other):
            d.vias("Via1", max(box[0], other[0]), max(box[1], other[1]), min(box[2], other[2]), min(box[3], other[3]))

d.write()
