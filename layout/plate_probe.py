import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing  # noqa: E402

# One plate of each RF capacitor size of the drawn blocks, alone on the
# substrate, once as the kit's rfcmim PCell (frame and feeds) and once as its
# cmim PCell, so that Magic's extraction of each plate can be read apart from
# the blocks' wiring.

# SIZES (side, wfeed in um)
# From spice/output_stage.sp and spice/pad_protection.sp.
SIZES = {
    "byp": (16.3, 15.1),     # XCbyp1 to XCbyp8
    "series": (18.3, 17.0),  # XCs1 to XCs6
    "dec": (21.2, 20.0),     # XCdec1 to XCdec8
    "esd_dec": (9.1, 7.9),   # pad protection XCdec1 to XCdec4
    "pad": (3.5, 2.3),       # XCpad
}
FRAME = 5.6
GAP = 4.0
HEADER = '''kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27
'''


def probe(kind):
    name = f"plate_probe_{kind}"
    d = Drawing(name)
    ports = []
    lines = []
    x = 0.0
    for number, (net, (side, wfeed)) in enumerate(SIZES.items(), start=1):
        middle = FRAME + side / 2
        top, bottom = f"t_{net}", f"b_{net}"
        ports += [top, bottom]
        # The rfcmim PCell's top-plate feed reaches west to its frame edge and
        # its bottom-plate feed east; the cmim plate has no feed.
        if kind == "rfcmim":
            d.pcell("rfcmim", x + FRAME, FRAME, 0, w=f"{side}u", l=f"{side}u", wfeed=f"{wfeed}u")
            d.port("TopMetal1", top, x, middle - 0.5, x + 1.0, middle + 0.5)
            d.port("Metal5", bottom, x + side + 2 * FRAME - 1.0, middle - 0.5, x + side + 2 * FRAME, middle + 0.5)
            lines.append(f"XC{number} {top} {bottom} vss cap_rfcmim w={side}u l={side}u wfeed={wfeed}u")
        else:
            d.pcell("cmim", x + FRAME, FRAME, 0, w=f"{side}u", l=f"{side}u")
            d.port("TopMetal1", top, x + FRAME + 1.0, middle - 0.5, x + FRAME + 2.0, middle + 0.5)
            d.port("Metal5", bottom, x + FRAME + side, middle - 0.5, x + FRAME + side + 0.5, middle + 0.5)
            lines.append(f"XC{number} {top} {bottom} cap_cmim w={side}u l={side}u")
        if kind == "rfcmim" or number == 1:
            if kind == "cmim":
                d.pcell("ptap1", x, 0.0, 0, w="1u", l="1u")
            d.port("Metal1", "vss", x, 0.0, x + 1.0, 1.0)
        x += side + 2 * FRAME + GAP
    d.write()

    folder = os.path.join("build", "plate_probe")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(f".subckt {name} {' '.join(ports)} vss\n" + "\n".join(lines) + f"\n.ends {name}\n")
    with open(os.path.join(folder, f"{name}.toml"), "w") as handle:
        handle.write(HEADER + f'\n[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n'
                              f'schematic = "build/plate_probe/{name}.sp"\n')


probe("rfcmim")
probe("cmim")
