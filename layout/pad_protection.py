import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

from draw import KIT_GDS, Drawing  # noqa: E402
from rules import MA_PER_CUT, cuts  # noqa: E402

# The pad ground lies along the north edge: the decoupling returns and L_N's
# far end land on it there. The bond pad lies south of the pad port.

# DISCHARGE RULE
# The kit's own 2 kV ESD cells, diodevdd_2kv and diodevss_2kv in sg13g2_pr.gds,
# carry the 1.33 A peak of a 2 kV HBM discharge (1.5 kohm). Counted on their
# drawn GDS, each holds 231 Cont and 72 Via1 on its pad terminal, 606 Cont and
# 144 Via1 on its rail terminal, and 242 Cont on its guard ring: 1079 Cont and
# 216 Via1 in all. Every drawn terminal holds at least its kit terminal's cuts
# per amp at the peak current of the HBM level that the datasheet claims.
# Via2 to Via4 have Via1's cut and take its figure. TopVia1 and TopVia2 take
# Via1's figure times the lesser of their area ratio and their ratio in the
# process specification's DC table (3.5 and 22.4).
KIT_CELLS = ("diodevdd_2kv", "diodevss_2kv")
KIT_PEAK_MA = 2000 / 1.5
KIT_TERMINALS = {"pad": {"Cont": 231, "Via1": 72}, "rail": {"Cont": 606, "Via1": 144}}
KIT_TOTALS = {"Cont": 1079, "Via1": 216}
CUT_SIDE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
UPPER_CUTS = {cut: min((side / CUT_SIDE["Via1"]) ** 2, MA_PER_CUT[cut] / MA_PER_CUT["Via1"])
              for cut, side in CUT_SIDE.items() if cut != "Via1"}
HBM_KV = 0.25        # claimed level, from the hbm testbench (pad and gate-to-drain peaks within 3.0 V)
PEAK_MA = HBM_KV * 1e6 / 1.5e3


def kit_counts():
    """Cont and Via1 of each kit 2 kV cell as drawn; stops if they differ from the counts the rule uses."""
    kit = pya.Layout()
    kit.read(KIT_GDS)
    for name in KIT_CELLS:
        cell = kit.cell(name)
        if cell is None:
            raise SystemExit(f"no cell {name} in {KIT_GDS}")
        for cut, (number, datatype) in (("Cont", (6, 0)), ("Via1", (19, 0))):
            index = kit.find_layer(number, datatype)
            count = 0 if index is None else pya.Region(cell.begin_shapes_rec(index)).count()
            if count != KIT_TOTALS[cut]:
                raise SystemExit(f"{name} holds {count} {cut}, the discharge rule assumes {KIT_TOTALS[cut]}")


def discharge_table(terminal):
    table = {cut: KIT_PEAK_MA / count for cut, count in KIT_TERMINALS[terminal].items()}
    table.update({cut: table["Via1"] * factor for cut, factor in UPPER_CUTS.items()})
    return table


PAD_RULE = discharge_table("pad")
RAIL_RULE = discharge_table("rail")

# CUTS (size, space)
VIA = (0.19, 0.22)
VIA_ARRAY = (0.19, 0.29)  # more than three rows and columns
TOPVIA1 = (0.42, 0.42)
TOPVIA2 = (0.9, 1.06)
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")

# DIODES (spice/pad_protection.sp)
# One multi-finger device a row, drains towards a shared drain axis, source
# and gate away from it to a rail axis with its tap.
NMOS = {"l": "0.45u", "finger": 2.0, "pitch": 0.83, "gap": 1.2}  # XDn rows
PMOS = {"l": "0.4u", "finger": 2.0, "pitch": 0.78, "gap": 1.3}   # XDp rows
NMOS_FINGERS = (22, 22, 22, 22)
PMOS_FINGERS = (46, 46)
OFFSET = 0.55       # drain axis to the near edge of a row's Activ
DRAIN_BUS = 0.37    # half length of a Metal1 drain bridge
M2_BUS = 0.25       # half width of a Metal2 drain bus
BUS = 0.98          # half height of a rail bus
ROW_END = 77.0
SPINE = (32.0, 37.0)


def rail_axes(first, params, fingers):
    pitch = 2 * (OFFSET + params["finger"] + params["gap"])
    return tuple(first + index * pitch for index in range(len(fingers) // 2 + 1))


VSS_AXES = rail_axes(5.0, NMOS, NMOS_FINGERS)
VCC_AXES = rail_axes(VSS_AXES[-1] + 4.0, PMOS, PMOS_FINGERS)
LANDING = (VSS_AXES[-1] + 0.1, VSS_AXES[-1] + 3.9)  # the one stack from the trunk up to the pad spine
TRUNK = (78.4, 80.4)     # Metal2 under the pad spine
PAD_SPINE = (78.2, 84.2)  # TopMetal1
TOP = 68.0

kit_counts()
layout = Drawing("pad_protection")
library_layout = layout.layout


def count_cuts(cell_index, layer):
    """Cut centres (x) of one layer in a placed PCell variant, in its own frame."""
    number, datatype = {"Cont": (6, 0)}[layer]
    index = library_layout.find_layer(number, datatype)
    if index is None:
        return []
    return [box.bbox().center().x for box in pya.Region(library_layout.cell(cell_index).begin_shapes_rec(index)).each()]


def row(kind, params, fingers, x, axis, above):
    """One multi-finger diode beside a drain axis; returns its drain and source contact counts."""
    finger, pitch = params["finger"], params["pitch"]
    width = fingers * pitch + 0.3
    sign = 1 if above else -1

    def shape(layer, u1, v1, u2, v2):
        y1, y2 = sorted((axis + sign * (OFFSET + v1), axis + sign * (OFFSET + v2)))
        layout.box(layer, x + u1, y1, x + u2, y2)

    pcell = {"w": f"{finger * fingers:g}u", "l": params["l"], "ng": str(fingers)}
    if above:
        instance = layout.pcell(kind, x, axis + OFFSET, 0, **pcell)
    else:
        instance = layout.pcell(kind, x + width, axis - OFFSET, 180, **pcell)

    # drain stripes join the drain bus, sources the gate bar and rail
    for stripe in range(fingers + 1):
        left = stripe * pitch + 0.07
        if stripe % 2:
            shape("Metal1", left, -0.2, left + 0.16, finger)
        else:
            shape("Metal1", left, 0.0, left + 0.16, finger + 0.52)
    length = params["l"]
    gate = float(length.rstrip("u"))
    shape("GatPoly", 0.34, finger + 0.18, (fingers - 1) * pitch + 0.34 + gate, finger + 0.58)
    for index in range(fingers):
        left = index * pitch + 0.34 + gate / 2 - 0.08
        shape("Cont", left, finger + 0.29, left + 0.16, finger + 0.45)
    shape("Metal1", 0.0, finger + 0.22, width, finger + 0.52)

    centres = count_cuts(instance.cell_index, "Cont")
    drains = sum(1 for centre in centres if round(centre * 0.001 / pitch) % 2)
    return drains, len(centres) - drains


def drain_bus(axis, x1, params, fingers):
    """Each facing pair of drain stripes bridged on Metal1 over the axis, one Via1 a bridge up to the Metal2 bus."""
    count = 0
    for stripe in range(1, fingers, 2):
        left = x1 + stripe * params["pitch"]
        layout.box("Metal1", left, axis - DRAIN_BUS, left + 0.3, axis + DRAIN_BUS)
        layout.box("Via1", left + 0.055, axis - 0.095, left + 0.245, axis + 0.095)
        count += 1
    layout.box("Metal2", x1, axis - M2_BUS, TRUNK[1], axis + M2_BUS)
    return count


ARRAY_START = min(ROW_END - (count * params["pitch"] + 0.3)
                  for params, fingers in ((NMOS, NMOS_FINGERS), (PMOS, PMOS_FINGERS)) for count in fingers)


if ARRAY_START < SPINE[1] + 0.5:
    raise SystemExit(f"the rows reach {ARRAY_START:.2f} um, over the supply spine")


def tap(kind, axis):
    instance = layout.pcell(kind, ROW_END, axis - 0.5, 90, w="1u", l=f"{ROW_END - ARRAY_START:.2f}u")
    return len(count_cuts(instance.cell_index, "Cont"))


def rail(axis):
    """Source, gate and tap bus of one rail axis on Metal1 and Metal2, from the spine to the row ends."""
    layout.box("Metal1", SPINE[0], axis - BUS, ROW_END + 0.3, axis + BUS)
    layout.box("Metal2", SPINE[0], axis - BUS + 0.04, ROW_END + 0.3, axis + BUS - 0.04)
    return layout.cut_grid("Via1", SPINE[1] + 0.06, axis - 0.9, ROW_END + 0.24, axis + 0.9, *VIA_ARRAY)


def spine(y1, y2):
    """Supply spine from the rails up to TopMetal2; returns the cut counts per level."""
    counts = {}
    for layer in STACK + ("TopMetal1", "TopMetal2"):
        layout.box(layer, SPINE[0], y1, SPINE[1], y2)
    for cut in CUTS[1:]:
        counts[cut] = layout.cut_grid(cut, SPINE[0] + 0.06, y1 + 0.06, SPINE[1] - 0.06, y2 - 0.06, *VIA_ARRAY)
    counts["TopVia1"] = layout.cut_grid("TopVia1", SPINE[0] + 0.42, y1 + 0.42, SPINE[1] - 0.42, y2 - 0.42, *TOPVIA1)
    counts["TopVia2"] = layout.cut_grid("TopVia2", SPINE[0] + 0.5, y1 + 0.5, SPINE[1] - 0.5, y2 - 0.5, *TOPVIA2)
    return counts


def diode(kind, tap_kind, params, fingers, drain_axes, rail_axes):
    """Rows in facing pairs on the drain axes; returns the pad and rail cut counts of the whole diode."""
    pad = {"Cont": 0, "Via1": 0}
    source = {"Cont": 0, "Via1": 0}
    rows = iter(fingers)
    for axis in drain_axes:
        count = next(rows)
        if next(rows) != count:
            raise SystemExit("facing rows must have the same finger count")
        start = ROW_END - (count * params["pitch"] + 0.3)
        for above in (False, True):
            drains, sources = row(kind, params, count, start, axis, above)
            pad["Cont"] += drains
            source["Cont"] += sources
        pad["Via1"] += drain_bus(axis, start, params, count)
        if kind == "pmosHV":
            # facing pSD borders closer than pSD.b, so merged
            layout.box("pSD", start - 0.18, axis - OFFSET - 0.4, ROW_END + 0.18, axis + OFFSET + 0.4)
    for axis in rail_axes:
        source["Cont"] += tap(tap_kind, axis)
        source["Via1"] += rail(axis)
    return pad, source


def check(what, counts, table):
    for cut, count in counts.items():
        cuts(cut, count, PEAK_MA, table=table, what=what)


# D_N, N+ DRAIN IN P-SUBSTRATE
nmos_axes = [(a + b) / 2 for a, b in zip(VSS_AXES, VSS_AXES[1:])]
dn_pad, dn_rail = diode("nmosHV", "ptap1", NMOS, NMOS_FINGERS, nmos_axes, VSS_AXES)
dn_rail.update(spine(VSS_AXES[0] - BUS, VSS_AXES[-1] + BUS))

# D_P, P+ DRAIN IN N-WELL
pmos_axes = [(a + b) / 2 for a, b in zip(VCC_AXES, VCC_AXES[1:])]
dp_pad, dp_rail = diode("pmosHV", "ntap1", PMOS, PMOS_FINGERS, pmos_axes, VCC_AXES)
dp_rail.update(spine(VCC_AXES[0] - BUS, VCC_AXES[-1] + BUS))

# The vcc spine is short, so its TopMetal1 runs on towards the rail for
# enough TopVia2 cuts.
layout.box("TopMetal1", SPINE[0], VCC_AXES[-1] + BUS, SPINE[1], 36.0)
dp_rail["TopVia2"] += layout.cut_grid("TopVia2", SPINE[0] + 0.5, VCC_AXES[-1] + BUS + 0.6, SPINE[1] - 0.5, 35.5, *TOPVIA2)
layout.box("NWell", ARRAY_START - 0.7, VCC_AXES[0] - 1.2, ROW_END + 0.7, VCC_AXES[-1] + 1.2)
layout.box("ThickGateOx", ARRAY_START - 0.7, VSS_AXES[0] - 0.8, ROW_END + 0.7, VCC_AXES[-1] + 1.2)

# PAD TRUNK AND LANDING
# Both diodes' drain buses join the Metal2 trunk, which rises to the pad spine
# in one stack.
layout.box("Metal2", TRUNK[0], nmos_axes[0] - M2_BUS, TRUNK[1], pmos_axes[-1] + M2_BUS)
landing = {}
for layer in STACK[2:]:
    layout.box(layer, TRUNK[0], LANDING[0], TRUNK[1], LANDING[1])
for cut in CUTS[1:]:
    landing[cut] = layout.cut_grid(cut, TRUNK[0] + 0.06, LANDING[0] + 0.06, TRUNK[1] - 0.06, LANDING[1] - 0.06, *VIA_ARRAY)
landing["TopVia1"] = layout.cut_grid("TopVia1", TRUNK[0] + 0.2, LANDING[0] + 0.42, TRUNK[1] - 0.2, LANDING[1] - 0.42, *TOPVIA1)

# DISCHARGE CHECK
dn_pad.update(landing)
dp_pad.update(landing)
check("D_N drain", dn_pad, PAD_RULE)
check("D_N source and tap", dn_rail, RAIL_RULE)
check("D_P drain", dp_pad, PAD_RULE)
check("D_P source and tap", dp_rail, RAIL_RULE)

# PAD SPINE
layout.box("TopMetal1", PAD_SPINE[0], 0.0, PAD_SPINE[1], 66.57)

# PAD BIAS
# Each rppd lies along an array, its supply end on the spine and its pad end
# under the pad spine.
for y, supply_end in ((1.5, VSS_AXES[0] - BUS), (VCC_AXES[-1] + 2.7, VCC_AXES[-1] + BUS)):
    layout.pcell("rppd", 79.0, y, 90, w="0.5u", l="40u", b="0")  # XRbot, XRtop
    low, high = sorted((y + 0.2, supply_end))
    layout.box("Metal1", 38.5, low, 39.1, high)
    for layer in STACK:
        layout.box(layer, 79.0, y - 0.3, 80.0, y + 0.8)
    for cut in CUTS:
        layout.cut_grid(cut, 79.05, y - 0.25, 79.95, y + 0.75, *VIA)
    layout.cut_grid("TopVia1", 79.1, y - 0.2, 79.9, y + 0.7, *TOPVIA1)

# C_C, PAD TO VSS
# Its bottom plate reaches the middle vss rail on Metal5 over a short stack.
CC_Y = VSS_AXES[1] - 1.3
layout.pcell("cmim", 78.9, CC_Y, 0, w="2.6u", l="2.6u")  # XCc
for layer in STACK[2:]:
    layout.box(layer, 75.6, VSS_AXES[1] - BUS + 0.04, ROW_END + 0.3, VSS_AXES[1] + BUS - 0.04)
for cut in CUTS[1:]:
    layout.cut_grid(cut, 75.66, VSS_AXES[1] - 0.88, ROW_END + 0.24, VSS_AXES[1] + 0.88, *VIA_ARRAY)
layout.box("Metal5", ROW_END, VSS_AXES[1] - BUS + 0.04, 78.5, VSS_AXES[1] + BUS - 0.04)

# VCC RAIL
layout.box("TopMetal2", SPINE[0], VCC_AXES[0] - BUS, SPINE[1], 42.5)
layout.box("TopMetal2", 0.0, 37.5, 77.0, 42.5)

# PAD DECOUPLING
# One cap_cmim of C_N's plate size on the north side, top plate down to the
# vcc rail, bottom plate straight out to the dec port.
DECAP = {"w": "18.3u", "l": "18.3u"}  # XCdec
DECAP_X = 55.6
DECAP_Y = 44.3
DECAP_FEED = 17.1
decap_end = 82.46
layout.pcell("cmim", DECAP_X, DECAP_Y, 0, **DECAP)
layout.feed("XCdec", DECAP_FEED, param="l_cesd_dec")
feed = (DECAP_X + 0.6, DECAP_X + 0.6 + DECAP_FEED)
layout.box("TopMetal1", feed[0], 38.0, feed[1], DECAP_Y + 1.0)
layout.cut_grid("TopVia2", feed[0] + 0.5, 38.5, feed[1] - 0.5, 42.0, *TOPVIA2)
plate_edge = DECAP_Y + 18.3 + 0.6
layout.box("Metal5", feed[0], plate_edge - 1.0, feed[1], 67.6)
layout.box("TopMetal1", feed[0], 64.2, feed[1], 67.7)
layout.cut_grid("TopVia1", feed[0] + 0.42, 64.62, feed[1] - 0.42, 67.28, *TOPVIA1)
layout.cut_grid("TopVia2", feed[0] + 0.5, 65.5, feed[1] - 0.5, 66.6, *TOPVIA2)
layout.box("TopMetal2", 0.0, 64.7, decap_end, TOP)
# Both segments are shorter than a fifth of the feed's width, so each is
# recorded as two strips.
layout.strap("l_strap_esd_dec", "pad decoupling bottom-plate feed to the dec port at the north edge",
             [("Metal5", 65.95 - plate_edge, DECAP_FEED / 2, 2), ("TopMetal2", TOP - 66.05, DECAP_FEED / 2, 2)])

# C_N, PAD TO TANK
# Six columns by two rows. The pad enters each row's TopMetal1 plates from the
# pad spine, and every bottom plate feeds the tank channel between the rows,
# which rises to the TopMetal2 tank sheet and out at the north edge.
CN = {"w": "18.3u", "l": "18.3u"}  # XCn1 to XCn12
CN_X = 86.0
CN_PITCH = 20.2
CN_ROWS = (48.6, 25.3)
CN_FEED = 17.1
bank_end = CN_X + 5 * CN_PITCH + 18.3
number = 0
for y in CN_ROWS:
    layout.box("TopMetal1", PAD_SPINE[1], y + 0.33, bank_end - 0.33, y + 18.3 - 0.33)
    for column in range(6):
        x = CN_X + column * CN_PITCH
        layout.pcell("cmim", x, y, 0, **CN)
        number += 1
        layout.feed(f"XCn{number}", CN_FEED, param="l_cn")
channel = (CN_ROWS[1] + 18.3, CN_ROWS[0])
island = (channel[0] + 1.37, channel[1] - 1.37)
for column in range(6):
    x = CN_X + column * CN_PITCH + 0.6
    layout.box("Metal5", x, channel[0] + 0.4, x + CN_FEED, channel[1] - 0.4)
    layout.cut_grid("TopVia1", x + 0.1, island[0] + 0.42, x + CN_FEED - 0.1, island[1] - 0.42, *TOPVIA1)
layout.box("TopMetal1", CN_X + 0.5, island[0], bank_end - 0.5, island[1])
middle = sum(island) / 2
layout.cut_grid("TopVia2", CN_X + 0.9, middle - 0.45, bank_end - 0.9, middle + 0.45, *TOPVIA2)
sheet = (85.0, bank_end + 0.6)
layout.box("TopMetal2", sheet[0], island[0] - 0.5, sheet[1], TOP)
layout.strap("l_strap_tank", "tank channel of C_N's bottom plates up the tank sheet to the tank port",
             [("TopMetal2", TOP - middle, (sheet[1] - sheet[0]) / 2, 2)])  # two strips, each within five lengths

# PORTS
layout.port("TopMetal1", "pad", PAD_SPINE[0], 0.0, PAD_SPINE[1], 1.0)
layout.port("TopMetal2", "tank", sheet[0], TOP - 1.0, sheet[1], TOP)
layout.port("TopMetal2", "vcc", 0.0, 37.5, 1.0, 42.5)
layout.port("TopMetal2", "vss", SPINE[0], 0.0, SPINE[1], 1.0)
layout.port("TopMetal2", "dec", 0.0, TOP - 1.0, decap_end, TOP)
layout.box("TopMetal2", SPINE[0], 0.0, SPINE[1], VSS_AXES[0])

layout.write()
print(f"discharge rule at {HBM_KV:g} kV, {PEAK_MA:.1f} mA: cuts drawn (least allowed)")
for name, counts, table in (("D_N drain", dn_pad, PAD_RULE), ("D_N source and tap", dn_rail, RAIL_RULE),
                            ("D_P drain", dp_pad, PAD_RULE), ("D_P source and tap", dp_rail, RAIL_RULE)):
    print(f"  {name}:", ", ".join(f"{cut} {count} ({math.ceil(PEAK_MA / table[cut] - 1e-9)})" for cut, count in counts.items()))
