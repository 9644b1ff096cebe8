import sys

# CURRENT DENSITY
# SG13G2 Process Specification Rev. 1.2, section 2.15, DC limits for 11 years
# at 105 C: mA per um of line width and mA per cut.
MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
MA_PER_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}


class RuleError(SystemExit):
    """A drawn line or cut array below its rule; the layout script stops and writes no GDS."""

    # KLayout prints nothing for a SystemExit with a text, and exits 0, so the
    # message goes to stderr here. The Makefile checks that the GDS was written.
    def __init__(self, message):
        print(f"error: {message}", file=sys.stderr)
        super().__init__(message)


def allowance(layer, amount, current, table, what, saying):
    """The current in mA that amount of a layer may carry; fails below current."""
    if layer not in table:
        raise RuleError(f"no current rule for {layer}")
    allowed = amount * table[layer]
    if allowed < current - 1e-9:
        raise RuleError(f"{what + ': ' if what else ''}{saying} {allowed:.1f} mA, under {current} mA")
    return allowed


def carries(layer, width, current, table=MA_PER_UM, what=""):
    """Fail unless a line of this width carries the current in mA."""
    return allowance(layer, width, current, table, what, f"{layer} {width:.2f} um carries")


def cuts(layer, count, current, table=MA_PER_CUT, what=""):
    """Fail unless count cuts carry the current in mA; returns the count."""
    allowance(layer, count, current, table, what, f"{count} {layer} carry")
    return count
