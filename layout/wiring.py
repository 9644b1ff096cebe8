import argparse
import sys
from pathlib import Path

from layout.straps import shown, spice_number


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
    parser.add_argument("netlist", help="an extracted netlist, such as build/extracted/CELL.spice")
    parser.add_argument("--net", action="append", default=[], help="only pairs on this net (repeatable)")
    parser.add_argument("--floor", type=float, default=0.0, help="leave out pairs under this many fF")
    options = parser.parse_args(arguments)
    try:
        pairs = read_capacitance(options.netlist)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(rows(pairs, set(options.net), options.floor * 1e-15)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
