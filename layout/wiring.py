import argparse
import math
import sys
from pathlib import Path

from layout.straps import StrapError, read_capacitors, shown, spice_number


class WiringError(Exception):
    pass


# NETLIST
def statements(path):
    """Lines of a SPICE netlist with comments dropped and continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError(f"{shown(path)}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def read_capacitance(path):
    """Capacitance in farad of every net pair, nodes sorted, both orders summed together."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{shown(path)}: missing; extract the block first (signoff extract)")
    pairs = {}
    for number, line in statements(path):
        tokens = line.split()
        if tokens[0][0] not in "cC":
            continue
        if len(tokens) < 4:
            raise WiringError(f"{shown(path)}:{number}: capacitor {tokens[0]} has no two nodes and a value")
        value = tokens[3].split("=", 1)[1] if tokens[3].lower().startswith("c=") else tokens[3]
        try:
            farad = spice_number(value)
        except ValueError:
            raise WiringError(f"{shown(path)}:{number}: capacitor {tokens[0]} has an unread value {tokens[3]!r}") from None
        if farad < 0:
            raise WiringError(f"{shown(path)}:{number}: capacitor {tokens[0]} is negative")
        key = tuple(sorted((tokens[1], tokens[2])))
        pairs[key] = pairs.get(key, 0.0) + farad
    if not pairs:
        raise WiringError(f"{shown(path)}: no capacitor found")
    return pairs


# KIT RFCMIM SUBSTRATE BRANCH
# capacitors_mod.lib, cap_rfcmim: Cox from the bottom plate to an inner node,
# then Csub in parallel with Rsub to the substrate node bn. Lengths in um.
def substrate_branch(length, width, wfeed):
    """Cox and Csub in farad and Rsub in ohm of one cap_rfcmim plate."""
    cox = (0.48922 + 0.0965145 * (width + length) + 0.00610947 * width * length + 0.017 * wfeed * 5) * 1e-15
    csub = (50.1021 + 0.277881 * (width + length) + 1.25023e-5 * width * length) * 1e-15
    rsub = 610.132 - 1.11685 * (width + length) + 0.00434371 * width * length
    return cox, csub, rsub


def bottom_plate(length, width, wfeed, frequency):
    """Capacitance in farad that the kit's cap_rfcmim puts from its bottom plate to bn at this frequency."""
    cox, csub, rsub = substrate_branch(length, width, wfeed)
    omega = 2 * math.pi * frequency
    branch = 1 / (1j * omega * cox) + rsub / (1 + 1j * omega * rsub * csub)
    return (1 / branch).imag / omega


def model_plates(schematic, frequency):
    """Per bottom-plate net: the count of cap_rfcmim plates and the capacitance their model holds to bn."""
    path = Path(schematic)
    try:
        devices = read_capacitors(path, path.stem)
    except StrapError as error:
        raise WiringError(str(error)) from None
    nets = {}
    for device in devices.values():
        if device["model"] != "cap_rfcmim":
            continue
        if "wfeed" not in device:
            raise WiringError(f"{shown(path)}: {device['name']} gives no wfeed")
        capacitance = bottom_plate(device["l"] / 1e-6, device["w"] / 1e-6, device["wfeed"] / 1e-6, frequency)
        count, total = nets.get(device["nodes"][1], (0, 0.0))
        nets[device["nodes"][1]] = (count + 1, total + capacitance)
    if not nets:
        raise WiringError(f"{shown(path)}: no cap_rfcmim")
    return nets


# TABLE
def rows(pairs, nets=(), floor=0.0):
    """Pairs that touch one of the nets (all when none is given), largest first, from floor farad up."""
    chosen = [(key, value) for key, value in pairs.items()
              if value >= floor and (not nets or key[0] in nets or key[1] in nets)]
    return sorted(chosen, key=lambda item: (-item[1], item[0]))


def render(chosen):
    width = max([len(name) for key, _ in chosen for name in key] + [3])
    lines = [f"{'net':<{width}}  {'net':<{width}}  {'fF':>9}"]
    lines += [f"{first:<{width}}  {second:<{width}}  {value * 1e15:9.2f}" for (first, second), value in chosen]
    lines.append(f"{'total':<{2 * width + 2}}  {sum(value for _, value in chosen) * 1e15:9.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.wiring",
                                     description="extracted capacitance of a block summed by net pair")
    parser.add_argument("netlist", help="an extracted netlist, such as build/extracted/CELL.spice, or a schematic with --plates")
    parser.add_argument("--plates", action="store_true",
                        help="the bottom-plate capacitance that the kit's cap_rfcmim model holds, by net, from a schematic")
    parser.add_argument("--frequency", type=float, default=60e9, help="for --plates, in Hz")
    parser.add_argument("--net", action="append", default=[], help="only pairs on this net (repeatable)")
    parser.add_argument("--floor", type=float, default=0.0, help="leave out pairs under this many fF")
    options = parser.parse_args(arguments)
    try:
        if options.plates:
            nets = model_plates(options.netlist, options.frequency)
            print(f"{'bottom plate':<14}{'plates':>7}{'fF':>9}")
            for net, (count, total) in sorted(nets.items(), key=lambda item: -item[1][1]):
                print(f"{net:<14}{count:>7}{total * 1e15:9.2f}")
            return 0
        pairs = read_capacitance(options.netlist)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(rows(pairs, set(options.net), options.floor * 1e-15)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
