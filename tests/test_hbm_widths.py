import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def drain_width_um(prefix, text=None):
    """Total drain width of the rows XDp1, XDp2 ... (or XDn...), from their w= in um."""
    if text is None:
        text = (ROOT / "spice" / "pad_protection.sp").read_text()
    lines = re.findall(rf"^{prefix}\d+\s.*$", text, re.MULTILINE)
    if not lines:
        raise ValueError(f"no {prefix} rows")
    total = 0.0
    for line in lines:
        if re.search(r"\bm=", line):
            raise ValueError(f"{line.split()[0]} carries m=, which the rows do not use")
        total += float(re.search(r"\bw=([\d.]+)u", line).group(1))
    return total


def bench_width_um(vector):
    text = (ROOT / "benches" / "hbm.sp").read_text()
    return float(re.search(rf"^let {vector} = ([\d.]+)", text, re.MULTILINE).group(1))


def test_hbm_bench_widths_follow_the_netlist():
    assert bench_width_um("width_dp") == drain_width_um("XDp")
    assert bench_width_um("width_dn") == drain_width_um("XDn")


def test_rows_add_up():
    text = "XDn1 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22\nXDn2 pad vss vss vss sg13_hv_nmos w=40u l=0.45u ng=20\n"
    assert drain_width_um("XDn", text) == 84.0


def test_missing_rows_fail():
    with pytest.raises(ValueError):
        drain_width_um("XDp", "XDn1 pad vss vss vss sg13_hv_nmos w=44u l=0.45u ng=22\n")
