import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing  # noqa: E402
from rules import carries, cuts  # noqa: E402

# The output pad and its ground lie south of the cell, across the edge y = 0.
# L_out, L_series and L_trap lie north of it, over the notch above the array.
d = Drawing("output_stage")

UNIT_MA = 1.5   # collector current of each CE and CB unit
STAGE_MA = 30.0


def tie(x1, y1, x2, y2):
    """Substrate tie strip of the kit's ptap1."""
    d.pcell("ptap1", x1, y1, 0, w=f"{round(x2 - x1, 3)}u", l=f"{round(y2 - y1, 3)}u")


# RF MIM PLATES
# The rfcmim PCell draws its plate inside a 2 um substrate-tie frame that
# reaches 5.6 um out, with the top-plate feed on TopMetal1 and the
# bottom-plate feed on Metal5 on opposite sides, both out to the frame edge.
# facing names the side of the top-plate feed.
FRAME = 5.6
GAP = 1.0       # between two frames
TURN = {"W": 0, "S": 90, "E": 180, "N": 270}


def rfcmim(device, side, wfeed, west, south, facing):
    """Plate of side um with its frame's south-west corner at (west, south); returns the frame and the feed span."""
    size = side + 2 * FRAME
    origin = {"W": (west + FRAME, south + FRAME), "E": (west + size - FRAME, south + size - FRAME),
              "N": (west + FRAME, south + size - FRAME), "S": (west + size - FRAME, south + FRAME)}[facing]
    d.pcell("rfcmim", *origin, TURN[facing], w=f"{side}u", l=f"{side}u", wfeed=f"{wfeed}u")
    d.feed(device, wfeed)
    low = (west if facing in "NS" else south) + FRAME + round((side - wfeed) / 2, 3)
    return {"west": west, "south": south, "east": west + size, "north": south + size, "span": (low, low + wfeed)}


def ring_to_metal5(frame, facing):
    """Bottom plate to the plate's own substrate-tie frame, on the frame side opposite the top-plate feed."""
    low, high = frame["span"]
    box = {"N": (low, frame["south"], high, frame["south"] + 2.0), "S": (low, frame["north"] - 2.0, high, frame["north"]),
           "W": (frame["east"] - 2.0, low, frame["east"], high), "E": (frame["west"], low, frame["west"] + 2.0, high)}[facing]
    d.stack("Metal1", "Metal5", *box)


# SIZES
# From spice/output_stage.sp.
SIDE_BYP, FEED_BYP = 16.3, 15.1     # XCbyp1 to XCbyp8
SIDE_SERIES, FEED_SERIES = 18.3, 17.0   # XCs1 to XCs6
SIDE_DEC, FEED_DEC = 21.2, 20.0     # XCdec1 to XCdec8
SIDE_PAD, FEED_PAD = 3.5, 2.3       # XCpad
SIDE_TRAP, FEED_TRAP = 4.0, 2.8     # XCtrap
DAMP_W = 4.25                       # XRdamp1 to XRdamp8
PITCH = 6.7                         # npn13G2 cell width, abutted
ROW = 7.11                          # npn13G2 cell height
FRAME_BYP = SIDE_BYP + 2 * FRAME
FRAME_SERIES = SIDE_SERIES + 2 * FRAME
FRAME_DEC = SIDE_DEC + 2 * FRAME

# FLOOR PLAN
# West to east: the decoupling bank, the west bypass block, the array with
# its ground ring, the east bypass block and the series plates. Everything
# that returns to the pad ground stands on the south edge.
dec_west = 0.0
dec_east = dec_west + 3.0 + 1.0 + 4 * FRAME_DEC + 3 * GAP + 1.0 + 3.0
byp_west = dec_east + 2.0
array_west = byp_west + 2 * FRAME_BYP + GAP + 16.7

# ARRAY
# Two CE rows and two CB rows of ten units with a dummy at each row end,
# mirrored about the collector bar. The south half is drawn in its own
# coordinates, and the north half is its mirror about y = AXIS. Units 5 and 6
# stand 1 um apart, for the collector riser between them.
centres = [array_west + PITCH / 2 + k * PITCH + (1.0 if k >= 6 else 0.0) for k in range(12)]
active = centres[1:-1]
array_east = centres[-1] + PITCH / 2
middle = (centres[5] + centres[6]) / 2
y_ce = 13.5
y_cb = y_ce + ROW
AXIS = y_cb + 4.6
TOP = 2 * AXIS
HALVES = (False, True)


def flip(y1, y2, north):
    return (2 * AXIS - y2, 2 * AXIS - y1) if north else (y1, y2)


def hbox(layer, x1, y1, x2, y2, north):
    low, high = flip(y1, y2, north)
    d.box(layer, x1, low, x2, high)


def hvias(layer, x1, y1, x2, y2, north):
    low, high = flip(y1, y2, north)
    return d.vias(layer, x1, low, x2, high)


def hstack(bottom, top, x1, y1, x2, y2, north):
    low, high = flip(y1, y2, north)
    return d.stack(bottom, top, x1, low, x2, high)


for north in HALVES:
    for centre in centres:
        for row in (y_ce, y_cb):
            d.kit_cell("npn13G2", centre, 2 * AXIS - row if north else row, 0, north)

# DUMMIES
# Each row ends in a unit with collector, base and emitter on a substrate
# tie, so that both end units of the active row see a neighbour.
for north in HALVES:
    for centre in (centres[0], centres[-1]):
        side = -1 if centre < middle else 1
        edge = centre + side * PITCH / 2
        post = sorted((edge + side * 0.4, edge + side * 1.5))
        for row in (y_ce, y_cb):
            hbox("Metal1", centre - 0.975, row - 1.26, centre - 0.6, row + 1.25, north)
            hbox("Metal1", centre - 0.975, row - 0.2, centre - 0.35, row + 0.2, north)
            low, high = flip(row - 1.0, row + 1.0, north)
            tie(post[0], low, post[1], high)
            hbox("Metal1", min(centre - 0.975, post[0]), row - 0.2, max(centre - 0.35, post[1]), row + 0.2, north)

# BASE BALLAST AND BIAS BARS
# Each XRb stands under its own CE base. The vb bar joins their outer ends
# and the in bar their inner ends and the bases. Both bars reach the west end,
# where a riser joins the two halves.
vb_bar = (y_ce - 9.1, y_ce - 8.23)
in_bar = (y_ce - 4.37, y_ce - 3.5)
IN_RISER = (array_west - 4.0, array_west - 3.0)
VB_RISER = (array_west - 6.0, array_west - 5.0)
for north in HALVES:
    hbox("Metal1", VB_RISER[0], vb_bar[0], array_east, vb_bar[1], north)
    for centre in active:
        low, high = flip(y_ce - 8.1, y_ce - 4.5, north)
        d.pcell("rppd", centre - 0.25, high if north else low, 0, north, w="0.5u", l="3.6u", b="0")
        hbox("Metal1", centre - 0.5, in_bar[1] - 0.2, centre + 0.5, y_ce - 1.02, north)
    for layer in ("Metal1", "Metal2", "Metal3"):
        hbox(layer, IN_RISER[0], in_bar[0], array_east, in_bar[1], north)
    for step in range(0, 11, 2):
        at = centres[step] - PITCH / 2
        hstack("Metal1", "Metal3", at + 1.2, in_bar[0], at + 5.5, in_bar[1], north)
d.box("Metal2", IN_RISER[0], in_bar[0], IN_RISER[1], 2 * AXIS - in_bar[0])
d.box("Metal1", VB_RISER[0], vb_bar[0], VB_RISER[1], 2 * AXIS - vb_bar[0])
d.port("Metal2", "in", IN_RISER[0], AXIS - 1.5, IN_RISER[1], AXIS + 1.5)
d.port("Metal1", "vb", VB_RISER[0], AXIS - 1.5, VB_RISER[1], AXIS + 1.5)

# CE EMITTERS
# Every emitter rises on its own stack to the TopMetal2 emitter bar. The bar
# goes on as a sheet over the ballasts to the emitter port, which faces the
# stage ground ring across the 5 um that TM2.bR asks beside a long wide line;
# the ring joins them at the level above.
emit_edge = 9.0
emit_sheet = (array_west - 2.7, emit_edge, array_east + 2.7, y_ce + 2.2)
for north in HALVES:
    for centre in active:
        pad = (centre - 0.925, y_ce - 0.785, centre + 0.925, y_ce + 0.77)
        for cut, upper in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            cuts(cut, hvias(cut, *pad, north), UNIT_MA)
            hbox(upper, *pad, north)
        hbox("TopMetal1", centre - 1.1, y_ce - 1.1, centre + 1.1, y_ce + 2.2, north)
        cuts("TopVia1", hvias("TopVia1", centre - 1.1, y_ce - 1.1, centre + 1.1, y_ce + 0.2, north), UNIT_MA)
        cuts("TopVia2", hvias("TopVia2", centre - 1.1, y_ce + 0.3, centre + 1.1, y_ce + 2.2, north), UNIT_MA)
    hbox("TopMetal2", *emit_sheet, north)
emit_width = active[-1] - active[0] + 2.2
carries("TopMetal2", emit_width, STAGE_MA / 2)
d.port("TopMetal2", "emit", active[0] - 1.1, emit_edge, active[-1] + 1.1, emit_edge + 1.5)
d.strap("l_strap_emit", "CE emitter bar to the stage ground ring, each half",
        [("TopMetal2", y_ce - 1.1 - emit_edge, emit_width)], 2)

# The two emitter sheets meet on Metal3 at the east end, under the bypass
# links. Each half has its own strap, so this link carries no signal current.
link = (array_east + 0.5, array_east + 2.5)
d.box("Metal3", link[0], emit_edge + 0.3, link[1], 2 * AXIS - emit_edge - 0.3)
for north in HALVES:
    hstack("Metal3", "TopMetal2", link[0] - 0.2, emit_edge + 0.3, link[1] + 0.2, emit_edge + 3.0, north)

# MID NODE
# CE collector to CB emitter on Metal2, over the CB base. A Metal1 line joins
# the CE collectors of each half, and a Metal2 line round the east end joins
# the halves, since the schematic has one mid node.
for north in HALVES:
    hbox("Metal1", active[0] - 0.925, y_ce + 1.01, active[-1] + 0.925, y_ce + 2.0, north)
    for centre in active:
        hbox("Metal1", centre - 0.925, y_ce + 1.01, centre + 0.925, y_ce + 2.0, north)
        cuts("Via1", hvias("Via1", centre - 0.925, y_ce + 1.01, centre + 0.925, y_ce + 2.0, north), UNIT_MA)
        hbox("Metal2", centre - 0.925, y_ce + 1.01, centre + 0.925, y_cb - 0.5, north)
        carries("Metal2", 1.85, UNIT_MA)
    hbox("Metal2", active[-1], y_ce + 1.3, array_east + 4.0, y_ce + 2.3, north)
d.box("Metal2", array_east + 3.0, y_ce + 1.3, array_east + 4.0, 2 * AXIS - y_ce - 1.3)

# CB BASE
# The bases share a Metal1 line, which rises between the units to a band on
# Metal3 to Metal5. The band stops 1.3 um short of the collector stacks, to
# keep the collector off the base, and leaves the array at both ends.
band = (y_ce + 1.1, y_cb - 0.3)
for north in HALVES:
    hbox("Metal1", active[0] - 0.975, y_cb - 1.26, active[-1] + 0.975, y_cb - 1.02, north)
    for upper in ("Metal3", "Metal4", "Metal5"):
        hbox(upper, array_west + 0.5, band[0], array_east - 0.5, band[1], north)
    for left, right in zip(active[:-1], active[1:]):
        gap = (left + 0.925 + 0.6, right - 0.925 - 0.6)
        hbox("Metal1", gap[0], y_ce + 2.4, gap[1], y_cb - 1.02, north)
        hbox("Metal2", gap[0], y_ce + 2.4, gap[1], y_cb - 1.02, north)
        for cut in ("Via1", "Via2"):
            hvias(cut, gap[0], y_ce + 2.4, gap[1], y_cb - 1.02, north)
        for cut in ("Via3", "Via4"):
            hvias(cut, gap[0], band[0], gap[1], band[1], north)
    for west, east in ((array_west - 10.0, array_west + 0.5), (array_east - 0.5, array_east + 10.0)):
        hbox("Metal4", west, band[0], east, band[1], north)
        hbox("Metal5", west, band[0], east, band[1], north)

# BYPASS LINKS
# At each end a riser joins the two bands and meets the TopMetal1 spine of
# that end's bypass block.
spine = (31.5, 35.5)
risers = ((array_west - 10.0, array_west - 7.0), (array_east + 7.0, array_east + 10.0))
for west, east in risers:
    d.stack("Metal4", "TopMetal1", west, band[0], east, 2 * AXIS - band[0])

# CB COLLECTORS
# Each collector rises to the TopMetal2 collector bar over the gap between
# the CB rows. Units 5 and 6 also meet the TopMetal1 riser between them,
# which passes under the north half to the coll port.
for north in HALVES:
    for centre in active:
        pad = (centre - 0.925, y_cb + 1.01, centre + 0.925, y_cb + 2.6)
        hbox("Metal1", *pad, north)
        for cut, upper in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            cuts(cut, hvias(cut, *pad, north), UNIT_MA)
            hbox(upper, *pad, north)
        hbox("TopMetal1", centre - 1.05, y_cb + 0.77, centre + 1.05, AXIS, north)
        cuts("TopVia1", hvias("TopVia1", centre - 1.05, y_cb + 0.9, centre + 1.05, y_cb + 2.2, north), UNIT_MA)
        cuts("TopVia2", hvias("TopVia2", centre - 1.05, y_cb + 2.3, centre + 1.05, y_cb + 4.3, north), UNIT_MA)
coll_bar = (active[0] - 1.05, y_cb + 1.8, active[-1] + 1.05, 2 * AXIS - y_cb - 1.8)
d.box("TopMetal2", *coll_bar)
carries("TopMetal2", coll_bar[3] - coll_bar[1], STAGE_MA / 2)
d.box("TopMetal1", centres[5] - 1.05, y_cb + 0.77, centres[6] + 1.05, 2 * AXIS - y_cb - 0.77)
landing = d.vias("TopVia2", middle - 1.1, coll_bar[1], middle + 1.1, coll_bar[3])
cuts("TopVia2", landing + 4, STAGE_MA)
riser = (middle - 1.1, middle + 1.1)
carries("TopMetal1", riser[1] - riser[0], STAGE_MA)
coll_port = (middle - 3.0, TOP + 2.0, middle + 3.0, TOP + 4.9)
d.box("TopMetal1", riser[0], AXIS, riser[1], coll_port[3])
d.box("TopMetal1", *coll_port)
cuts("TopVia2", d.vias("TopVia2", *coll_port), STAGE_MA)
d.port("TopMetal2", "coll", *coll_port)

# STAGE GROUND RING
# TopMetal2 all round the array: the south strip carries the vss port, the
# north strip takes the north emitter sheet, and the side strips bring it to
# the south edge. Ties under the south and north strips join it to the
# substrate, the frames and the dummies.
ring_width = 9.0
ring = (array_west - 4.7 - ring_width, array_east + 4.7 + ring_width)
for north in HALVES:
    hbox("TopMetal2", ring[0], 0.0, ring[1], 4.0, north)
    pieces = [(ring[0], middle - 3.0), (middle + 3.0, ring[1])] if north else [ring]
    for west, east in pieces:
        low, high = flip(2.0, 3.7, north)
        tie(west, low, east, high)
        hstack("Metal1", "TopMetal2", west, 1.9, east, 3.8, north)
d.box("TopMetal2", ring[0], 0.0, ring[0] + ring_width, TOP)
d.box("TopMetal2", ring[1] - ring_width, 0.0, ring[1], TOP)
d.port("TopMetal2", "vss", middle - 10.0, 0.0, middle + 10.0, 4.0)
d.strap("l_ret_out", "stage ground ring from the array's centre to the vss port, each side",
        [("TopMetal2", AXIS, ring_width)], 2)

# CB BASE FEED
# XRcbb (w=4u l=0.5u) under the west strip, beside the riser; vbc on its far end.
feed_x, feed_y = array_west - 11.0, AXIS - 2.0
d.pcell("rppd", feed_x, feed_y, 90, w="4u", l="0.5u", b="0")
d.box("Metal1", feed_x + 0.13, feed_y + 0.02, risers[0][1] - 1.0, feed_y + 4.23)
d.stack("Metal1", "Metal4", risers[0][0], feed_y + 0.02, risers[0][1] - 1.0, feed_y + 4.23)
d.port("Metal1", "vbc", feed_x - 2.0, feed_y + 0.02, feed_x - 0.63, feed_y + 4.23)

# BYPASS BLOCKS
# Two by two plates on each side of the array. The top plates meet the
# spine between the rows, which runs under the ring to the riser. The south
# row's bottom plates reach the south edge directly; the north row's reach a
# bus on the block's north side, and a TopMetal2 strip over each column takes
# them to the byp port on the south edge. The strips stand 5 um apart, since
# TopMetal2 wider than 30 um needs slits (Slt.c), which MIM plates refuse. A
# Metal5 bar under the array joins the two blocks.
blocks = (byp_west, array_east + 16.7)
BYP_STRIP = (2.0, 25.5)            # TopMetal2 strip over each column, inside the frame
byp_north = spine[1] + 1.0 + FRAME_BYP + 2.0
number = 1
for west in blocks:
    east = west + 2 * FRAME_BYP + GAP
    for column in range(2):
        x = west + column * (FRAME_BYP + GAP)
        low = rfcmim(f"XCbyp{number}", SIDE_BYP, FEED_BYP, x, 3.0, "N")
        high = rfcmim(f"XCbyp{number + 1}", SIDE_BYP, FEED_BYP, x, spine[1] + 1.0, "S")
        number += 2
        a, b = low["span"]
        d.box("TopMetal1", a, low["north"], b, spine[0] + 0.5)
        d.box("TopMetal1", a, spine[1] - 0.5, b, high["south"])
        d.box("Metal5", a, 0.0, b, low["south"])
        d.stack("Metal5", "TopMetal2", a, 0.0, b, 2.9)
        d.box("Metal5", a, high["north"], b, byp_north)
        d.stack("Metal5", "TopMetal2", a, high["north"], b, byp_north)
        d.box("TopMetal2", x + BYP_STRIP[0], 0.0, x + BYP_STRIP[1], byp_north)
    reach = risers[0][0] if west < array_west else risers[1][1]
    d.box("TopMetal1", min(west, reach), spine[0], max(east, reach), spine[1])
    d.box("TopMetal2", west, 0.0, east, 3.0)
d.box("Metal5", blocks[0], 0.0, blocks[1] + 2 * FRAME_BYP + GAP, 1.5)
d.port("TopMetal2", "byp", blocks[0], 0.0, blocks[0] + 2 * FRAME_BYP + GAP, 3.0)
d.strap("l_strap_byp", "bypass column strip from the spine to the byp port on the south edge",
        [("TopMetal2", (spine[0] + spine[1]) / 2, BYP_STRIP[1] - BYP_STRIP[0])], 4)

# VCC DECOUPLING
# Four by two plates with their top plates outward: the south row feeds the
# south vcc bus, the north row the north one, where L_out lands, and side
# links join the two. Every bottom plate meets the Metal5 dec_damp strips
# between the rows, and each plate has its own XRdamp unit from there to the
# TopMetal2 strip over its column, which reaches the dec port on the south
# edge. The strips stand 5 um apart, for Slt.c and TM2.bR as in the bypass.
low_row = 8.0
high_row = low_row + FRAME_DEC + 12.0
bank_west = dec_west + 4.0
vcc_top = high_row + FRAME_DEC + 1.0 + 3.0
d.box("TopMetal1", dec_west, low_row - 4.0, dec_east, low_row - 1.0)
d.box("TopMetal1", dec_west, vcc_top - 3.0, dec_east, vcc_top)
d.box("TopMetal1", dec_west, low_row - 4.0, dec_west + 3.0, vcc_top)
d.box("TopMetal1", dec_east - 3.0, low_row - 4.0, dec_east, vcc_top)
d.stack("TopMetal1", "TopMetal2", dec_west, vcc_top - 3.0, dec_east, vcc_top)
strip_low = (low_row + FRAME_DEC, low_row + FRAME_DEC + 2.0)
strip_high = (high_row - 2.0, high_row)
damp_y = low_row + FRAME_DEC + 4.6     # body of each XRdamp unit
DEC_STRIP = (2.2, 30.2)
number = 1
for column in range(4):
    x = bank_west + column * (FRAME_DEC + GAP)
    for south, facing in ((low_row, "S"), (high_row, "N")):
        frame = rfcmim(f"XCdec{number}", SIDE_DEC, FEED_DEC, x, south, facing)
        a, b = frame["span"]
        if facing == "S":
            d.box("TopMetal1", a, low_row - 1.0, b, low_row)
        else:
            d.box("TopMetal1", a, frame["north"], b, vcc_top - 3.0)
        west = (a + b) / 2 + (-1.075 - DAMP_W if facing == "S" else 1.075)
        d.pcell("rppd", west, damp_y, 0, w=f"{DAMP_W}u", l="0.5u", b="0")
        d.box("Metal1", west + 0.02, strip_low[0] + 0.6, west + DAMP_W - 0.02, damp_y - 0.13)
        d.stack("Metal1", "Metal5", west + 0.02, strip_low[0] + 0.6, west + DAMP_W - 0.02, strip_low[1])
        d.box("Metal1", west + 0.02, damp_y + 0.63, west + DAMP_W - 0.02, damp_y + 4.0)
        d.stack("Metal1", "TopMetal2", west + 0.02, damp_y + 1.6, west + DAMP_W - 0.02, damp_y + 4.0)
        number += 1
    d.box("TopMetal2", x + DEC_STRIP[0], 0.0, x + DEC_STRIP[1], vcc_top - 8.0)
    d.box("Metal5", x, strip_low[0], x + 2.0, strip_high[1])
    d.box("Metal5", x + FRAME_DEC - 2.0, strip_low[0], x + FRAME_DEC, strip_high[1])
d.box("Metal5", bank_west, strip_low[0], bank_west + 4 * FRAME_DEC + 3 * GAP, strip_low[1])
d.box("Metal5", bank_west, strip_high[0], bank_west + 4 * FRAME_DEC + 3 * GAP, strip_high[1])
d.box("TopMetal2", bank_west + DEC_STRIP[0], 0.0, bank_west + 3 * (FRAME_DEC + GAP) + DEC_STRIP[1], 3.0)
d.port("TopMetal2", "dec", bank_west + DEC_STRIP[0], 0.0, bank_west + 3 * (FRAME_DEC + GAP) + DEC_STRIP[1], 3.0)
d.port("TopMetal2", "vcc", dec_east - 40.0, vcc_top - 3.0, dec_east, vcc_top)
d.strap("l_strap_dec", "decoupling column strip from its XRdamp row to the dec port on the south edge",
        [("TopMetal2", damp_y + 2.8, DEC_STRIP[1] - DEC_STRIP[0])], 4)

# SERIES PLATES
# Three by two, bottom plates inward: the pad spine between the columns runs
# straight to the pad port on the south edge. The top plates feed a
# TopMetal2 bus on each side, 2.5 um wide to keep the series node light,
# which meet at the series port on the north side.
series_west = blocks[1] + FRAME_BYP + GAP + BYP_STRIP[1] + 5.0 + 3.0
pad_spine = (series_west + FRAME_SERIES + 1.0, series_west + FRAME_SERIES + 5.0)
series_east = pad_spine[1] + 1.0 + FRAME_SERIES
series_south = 19.0
series_north = series_south + 3 * FRAME_SERIES + 2 * GAP
bar = (series_north + 1.5, series_north + 4.0)
number = 1
for row in range(3):
    y = series_south + row * (FRAME_SERIES + GAP)
    for x, facing, bus in ((series_west, "W", (series_west - 3.0, series_west - 0.5)),
                           (pad_spine[1] + 1.0, "E", (series_east + 0.5, series_east + 3.0))):
        frame = rfcmim(f"XCs{number}", SIDE_SERIES, FEED_SERIES, x, y, facing)
        number += 1
        a, b = frame["span"]
        outer = (series_west - 3.0, series_west) if facing == "W" else (series_east, series_east + 3.0)
        d.box("TopMetal1", outer[0], a, outer[1], b)
        d.vias("TopVia2", bus[0], a, bus[1], b)
        inner = (frame["east"], pad_spine[0]) if facing == "W" else (pad_spine[1], frame["west"])
        d.box("Metal5", inner[0], a, inner[1], b)
for bus in ((series_west - 3.0, series_west - 0.5), (series_east + 0.5, series_east + 3.0)):
    d.box("TopMetal2", bus[0], series_south + FRAME, bus[1], bar[1])
d.box("TopMetal2", series_west - 3.0, bar[0], series_east + 3.0, bar[1])
d.port("TopMetal2", "series", pad_spine[0] - 8.0, bar[0], pad_spine[1] + 8.0, bar[1])
carries("TopMetal2", pad_spine[1] - pad_spine[0], 20.0)
cuts("TopVia2", d.stack("Metal5", "TopMetal2", pad_spine[0], 0.0, pad_spine[1], series_north - FRAME), 20.0)
d.port("TopMetal2", "pad", pad_spine[0], 0.0, pad_spine[1], 3.0)

# PAD-SIDE ARM
# The rfcmim PCell states 7 um as its least plate and the kit's model is fitted
# from 7 um, while the layout rules ask for 1.14 um (MIM.a). XCpad (3.5 um) and
# XCtrap (4 um) are drawn by the PCell at their own size, frame included, so
# that extraction keeps them cap_rfcmim with their plate and feed inductance.
# XCpad sits at the foot of the pad spine, its bottom plate on its own frame.
pad_cap = rfcmim("XCpad", SIDE_PAD, FEED_PAD, pad_spine[1] + 1.0, 2.0, "W")
d.box("TopMetal1", pad_spine[1], pad_cap["span"][0], pad_cap["west"], pad_cap["span"][1])
ring_to_metal5(pad_cap, "W")

# TRAP
# XCtrap north of the east bypass block, trap port on its north side.
trap = rfcmim("XCtrap", SIDE_TRAP, FEED_TRAP, blocks[1], byp_north + 2.0, "N")
d.box("TopMetal1", trap["span"][0], trap["north"], trap["span"][1], trap["north"] + 2.0)
d.port("TopMetal1", "trap", trap["span"][0], trap["north"], trap["span"][1], trap["north"] + 2.0)
ring_to_metal5(trap, "N")

# COLLECTOR DAMPING
# XRcoll (w=6u l=2.2u) west of the coll port, its vcc end on a TopMetal1 line
# to the north vcc bus of the bank.
damp_x, damp_y = middle - 4.5, coll_port[1]
d.pcell("rppd", damp_x, damp_y, 90, w="6u", l="2.2u", b="0")
d.box("Metal1", damp_x + 0.13, damp_y + 0.02, middle - 1.0, damp_y + 5.98)
d.stack("Metal1", "TopMetal1", middle - 3.0, damp_y + 0.02, middle - 1.0, damp_y + 5.98)
d.box("Metal1", middle - 9.0, damp_y + 0.02, damp_x - 2.33, damp_y + 5.98)
d.stack("Metal1", "TopMetal1", middle - 9.0, damp_y + 0.02, middle - 7.0, damp_y + 5.98)
d.box("TopMetal1", middle - 9.0, damp_y, middle - 6.0, vcc_top)
d.box("TopMetal1", dec_east, vcc_top - 3.0, middle - 6.0, vcc_top)

d.write()
