import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# METAL THICKNESS
# Conductor thickness in um of the kit's typical stack, from
# libs.tech/parasitics/itf/sg13g2_typ.itf. The KLayout tech's
# xsect/sg13g2_for_EM.xs and d25/sg13g2_beol.lyd25 give the same values.
THICKNESS_UM = {
    "Metal1": 0.42,
    "Metal2": 0.49,
    "Metal3": 0.49,
    "Metal4": 0.49,
    "Metal5": 0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}

# DRAWN STRAPS AND PLATES
STRAPS = {
    "output_stage": ("l_strap_emit", "l_strap_byp", "l_strap_dec", "l_ret_out"),
    "pad_protection": ("l_strap_esd_dec", "l_strap_tank"),
}
PLATES = {"l_cn": ("pad_protection", "C_N", ("pad", "tank"))}  # cap_cmim between these ports
ORDER = [name for cell in STRAPS for name in STRAPS[cell]] + list(PLATES)

# FEED FORMULA RANGE
# capacitors_mod.lib states its feed formula for 1 um to 30 um and at most
# w - 1.2 um.
FEED_MIN_UM = 1.0
FEED_MAX_UM = 30.0
FEED_MARGIN_UM = 1.2

DRIFT_PH = 0.1
DRIFT_RATIO = 0.01

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StrapError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# FORMULAS
# Lengths in metres, inductance in henry.
# The bar formula is Grover's for a bar much longer than its section. It
# leaves out the return current in the ground under the strap, so it reads
# high. On short wide straps it reads up to 7% low against the exact value
# for a thin tape (at a length of half the width) and 5% high at a quarter.
# Shorter still it reads far high (22% at a fifth, 3 times at a tenth), so
# segments under a fifth of their width are noted.
SHORT_RATIO = 0.2


def bar(length, width, thickness):
    side = width + thickness
    return 2e-7 * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


# Mutual inductance between the segments of a strap is left out. Segments
# that go on in the same direction couple positively, so the sum reads low
# for a straight run; perpendicular segments do not couple. Identical copies
# side by side also couple positively, so L/n reads low, the more so the
# closer they lie.
def strap(segments, parallel=1):
    """Segments (length, width, thickness) in series, and identical copies in parallel."""
    return sum(bar(*segment) for segment in segments) / parallel


def plate(length, width):
    """Plate inductance of a MIM plate in the kit's cap_rfcmim formula."""
    return (0.353158 * length / 1e-6 + 0.485684 * length / width) * 1e-12


def feed(width, wfeed):
    """Feed inductance of a MIM plate of width width on a feed of width wfeed, in the kit's cap_rfcmim formula."""
    return (6.03468 + 0.0814268 * width / 1e-6 - 0.821243 * math.log(wfeed / 1e-6) / math.log(1.55)) * 1e-12


def cmim_plate(length, width, wfeed):
    """One plate with a feed on each side, as the kit's cap_rfcmim carries them at 60 GHz."""
    return plate(length, width) + 2 * feed(width, wfeed)


# SCHEMATIC DEVICES
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_capacitors(path, cell):
    """Name, nodes, model and sizes of every MIM instance in the cell's subcircuit."""
    if not path.is_file():
        raise StrapError(f"{shown(path)}: missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside = found = False
    devices = {}
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = tokens[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        model = positional[-1].lower() if positional else ""
        if model not in ("cap_cmim", "cap_rfcmim"):
            continue
        sizes = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                try:
                    sizes[key.lower()] = spice_number(value)
                except ValueError:
                    raise StrapError(f"{shown(path)}: {tokens[0]} has an unread {key}={value}") from None
        if "w" not in sizes or "l" not in sizes:
            raise StrapError(f"{shown(path)}: {tokens[0]} gives no w and l")
        devices[tokens[0].lower()] = {"name": tokens[0], "nodes": positional[:2], "model": model, **sizes}
    if not found:
        raise StrapError(f"{shown(path)}: no subcircuit {cell}")
    return devices


# STRAP RECORDS
def positive(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StrapError(f"{where}: {key} must be a positive number, got {value!r}")
    return float(value)


def read_record(path, cell):
    if not path.is_file():
        raise StrapError(f"{shown(path)}: missing; draw the block first (make gds)")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StrapError(f"{shown(path)}: not JSON ({error})") from None
    if not isinstance(record, dict) or record.get("cell") != cell:
        raise StrapError(f"{shown(path)}: expected a record of cell {cell}")
    straps = record.get("straps")
    feeds = record.get("feeds", [])
    if not isinstance(straps, list) or not isinstance(feeds, list):
        raise StrapError(f"{shown(path)}: straps and feeds must be lists")
    return straps, feeds


def read_strap(entry, path):
    if not isinstance(entry, dict) or not isinstance(entry.get("param"), str):
        raise StrapError(f"{shown(path)}: a strap without a param name: {entry!r}")
    name = entry["param"]
    where = f"{shown(path)}: {name}"
    segments = entry.get("segments")
    if not isinstance(segments, list) or not segments:
        raise StrapError(f"{where}: no segments")
    parallel = entry.get("parallel", 1)
    if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
        raise StrapError(f"{where}: parallel must be a whole number of at least 1, got {parallel!r}")
    pieces = []
    for segment in segments:
        if not isinstance(segment, dict):
            raise StrapError(f"{where}: a segment is not an object: {segment!r}")
        layer = segment.get("layer")
        if layer not in THICKNESS_UM:
            raise StrapError(f"{where}: unknown layer {layer!r} (known: {', '.join(THICKNESS_UM)})")
        length, width = positive(segment, "length_um", where), positive(segment, "width_um", where)
        strips = segment.get("strips", 1)
        if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
            raise StrapError(f"{where}: strips must be a whole number of at least 1, got {strips!r}")
        if length < SHORT_RATIO * width:
            print(f"note: {name} has a {layer} segment {length:g} um long and {width:g} um wide, "
                  "where the bar formula reads high", file=sys.stderr)
        pieces.append((layer, length, width, strips))
    value = sum(bar(length * 1e-6, width * 1e-6, THICKNESS_UM[layer] * 1e-6) / strips
                for layer, length, width, strips in pieces) / parallel
    about = entry.get("about", "")
    if not isinstance(about, str):
        raise StrapError(f"{where}: about must be text")
    return name, value, describe(about, pieces, parallel)


def describe(about, pieces, parallel):
    shapes = ", ".join(f"{layer} {length:g} by {width:g} um" + (f" in {strips} strips side by side" if strips > 1 else "")
                       for layer, length, width, strips in pieces)
    if len(pieces) > 1:
        shapes += " in series"
    if parallel > 1:
        shapes += f", {parallel} in parallel"
    return f"{about}, {shapes}" if about else shapes


def named_groups(feeds, devices, path):
    """Plate params named by the feeds, other than those of PLATES, with the nodes their plates share."""
    groups = {}
    for entry in feeds:
        param = entry.get("param") if isinstance(entry, dict) else None
        if param is None or param in PLATES:
            continue
        device = devices.get(str(entry.get("device", "")).lower())
        if device is None or device["model"] != "cap_cmim":
            raise StrapError(f"{shown(path)}: {param} names {entry.get('device')!r}, which is no cap_cmim of the schematic")
        nodes = tuple(sorted(n.lower() for n in device["nodes"]))
        if groups.setdefault(param, nodes) != nodes:
            raise StrapError(f"{shown(path)}: the plates of {param} do not share their nodes")
    return groups


def read_feeds(feeds, devices, path):
    drawn = {}
    for entry in feeds:
        if not isinstance(entry, dict) or not isinstance(entry.get("device"), str):
            raise StrapError(f"{shown(path)}: a feed without a device name: {entry!r}")
        key = entry["device"].lower()
        if key not in devices:
            raise StrapError(f"{shown(path)}: feed of {entry['device']}, which is no MIM of the schematic")
        if key in drawn:
            raise StrapError(f"{shown(path)}: two feeds for {entry['device']}")
        drawn[key] = positive(entry, "wfeed_um", f"{shown(path)}: {entry['device']}")
    for key, wfeed in drawn.items():
        device = devices[key]
        if device["model"] == "cap_rfcmim" and "wfeed" in device and not math.isclose(wfeed, device["wfeed"] / 1e-6, rel_tol=0.01):
            print(f"note: {device['name']} is drawn on a {wfeed:g} um feed, its schematic wfeed is "
                  f"{device['wfeed'] / 1e-6:g} um", file=sys.stderr)
    return drawn


def plate_group(cell, label, nodes, devices, drawn, path):
    members = [device for device in devices.values()
               if device["model"] == "cap_cmim" and sorted(n.lower() for n in device["nodes"]) == sorted(nodes)]
    if not members:
        raise StrapError(f"{shown(path)}: no cap_cmim between {' and '.join(nodes)} in the schematic of {cell}")
    admittance = 0.0
    shapes = set()
    for device in members:
        key = device["name"].lower()
        if key not in drawn:
            raise StrapError(f"{shown(path)}: no drawn feed for {device['name']}")
        length, width, wfeed = device["l"], device["w"], drawn[key] * 1e-6
        if not FEED_MIN_UM <= wfeed / 1e-6 <= min(FEED_MAX_UM, width / 1e-6 - FEED_MARGIN_UM) + 1e-9:
            raise StrapError(f"{shown(path)}: {device['name']} feed {wfeed / 1e-6:g} um is outside the kit's feed formula "
                             f"({FEED_MIN_UM:g} um to the lesser of {FEED_MAX_UM:g} um and w - {FEED_MARGIN_UM:g} um)")
        admittance += 1 / cmim_plate(length, width, wfeed)
        shapes.add(f"{length / 1e-6:g} by {width / 1e-6:g} um on {wfeed / 1e-6:g} um feeds")
    about = f"{label}, {len(members)} cap_cmim plates of {' and '.join(sorted(shapes))}, lplate + 2 lfeed each, in parallel"
    return 1 / admittance, about


def compute(layout, schematics):
    """Every drawn value by name, as (henry, comment), and the records read."""
    values = {}
    records = []
    for cell, names in STRAPS.items():
        path = Path(layout) / f"{cell}.straps.json"
        straps, feeds = read_record(path, cell)
        records.append(path)
        for entry in straps:
            name, value, about = read_strap(entry, path)
            if name not in names:
                raise StrapError(f"{shown(path)}: {name} is no strap of {cell} (expected {', '.join(names)})")
            if name in values:
                raise StrapError(f"{shown(path)}: {name} given twice")
            values[name] = (value, about)
        for name in names:
            if name not in values:
                raise StrapError(f"{shown(path)}: strap {name} is missing")
        devices = read_capacitors(Path(schematics) / f"{cell}.sp", cell)
        drawn = read_feeds(feeds, devices, path)
        for name, (plate_cell, label, nodes) in PLATES.items():
            if plate_cell == cell:
                values[name] = plate_group(cell, label, nodes, devices, drawn, path)
        for name, nodes in named_groups(feeds, devices, path).items():
            if name in values:
                raise StrapError(f"{shown(path)}: {name} given twice")
            values[name] = plate_group(cell, name, nodes, devices, drawn, path)
    return values, records


# STRAPS.SP
def render(values, records):
    sources = [shown(path) for path in records]
    lines = [f"* Generated by layout/straps.py from {sources[0]}"]
    lines += [f"* and {source}" for source in sources[1:]]
    lines[-1] += "."
    lines += ["* Do not edit: draw the blocks and run make straps.", ""]
    for name in ORDER + sorted(set(values) - set(ORDER)):
        value, about = values[name]
        lines.append(f".param {name} = {value * 1e12:.4f}p ; {about}")
    return "\n".join(lines) + "\n"


def write(values, records, target):
    target = Path(target)
    text = render(values, records)
    scratch = target.with_name(target.name + ".tmp")
    scratch.write_text(text)
    os.replace(scratch, target)


def read_committed(path):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{shown(path)}: missing; run make straps")
    committed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        try:
            committed[match.group(1)] = spice_number(match.group(2))
        except ValueError:
            raise StrapError(f"{shown(path)}:{number}: unread value {match.group(2)!r}") from None
    return committed


def picohenry(value):
    return "-" if value is None else f"{value:.4f}"


def check(values, target):
    """Print drawn against committed values, and return the names that drifted or are missing on either side."""
    committed = read_committed(target)
    failed = []
    print(f"{'param':<18}{'drawn pH':>10}{'committed pH':>14}")
    for name in ORDER + sorted(set(committed) - set(ORDER)):
        drawn = values[name][0] * 1e12 if name in values else None
        held = committed[name] * 1e12 if name in committed else None
        if drawn is None or held is None:
            verdict = "missing in the drawing" if drawn is None else "missing in " + shown(target)
        else:
            drift = abs(held - drawn)
            verdict = "drift" if drift > DRIFT_PH or drift > DRIFT_RATIO * abs(drawn) else ""
        print(f"{name:<18}{picohenry(drawn):>10}{picohenry(held):>14}  {verdict}".rstrip())
        if verdict:
            failed.append(name)
    return failed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.straps", description="strap inductances of the drawn core for the top netlist")
    parser.add_argument("--layout", default=ROOT / "build" / "layout", help="folder of the CELL.straps.json records")
    parser.add_argument("--schematics", default=ROOT / "spice", help="folder of the blocks' schematics")
    parser.add_argument("--straps", default=ROOT / "spice" / "straps.sp", help="the generated netlist")
    parser.add_argument("--check", action="store_true", help="compare the generated netlist with the drawing")
    options = parser.parse_args(arguments)
    try:
        values, records = compute(options.layout, options.schematics)
        if options.check:
            failed = check(values, options.straps)
            if failed:
                print(f"error: {shown(options.straps)} differs from the drawing in {', '.join(failed)}; run make straps",
                      file=sys.stderr)
                return 1
            return 0
        write(values, records, options.straps)
    except StrapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{shown(options.straps)}: {len(values)} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
