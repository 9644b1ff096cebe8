import subprocess
import sys
from pathlib import Path

import pytest

from layout import wiring

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "wiring_small.spice"
FF = 1e-15


def table(*arguments):
    result = subprocess.run([sys.executable, "-m", "layout.wiring", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_sums_by_hand():
    # a-vss 1.5 + 2.5, a-b 0.25 + 0.75, b-vss 10 on a continued line
    pairs = wiring.read_capacitance(SMALL)
    assert set(pairs) == {("a", "vss"), ("a", "b"), ("b", "vss")}
    assert pairs[("a", "vss")] / FF == pytest.approx(4.0, abs=1e-9)
    assert pairs[("a", "b")] / FF == pytest.approx(1.0, abs=1e-9)
    assert pairs[("b", "vss")] / FF == pytest.approx(10.0, abs=1e-9)


def test_both_node_orders_sum_together(tmp_path):
    turned = tmp_path / "turned.spice"
    lines = []
    for line in SMALL.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("C") and len(tokens) >= 4:
            tokens[1], tokens[2] = tokens[2], tokens[1]
        lines.append(" ".join(tokens))
    turned.write_text("\n".join(lines) + "\n")
    assert wiring.read_capacitance(turned) == pytest.approx(wiring.read_capacitance(SMALL))


def test_table_largest_first_with_total():
    code, output, error = table(SMALL)
    assert code == 0, error
    lines = output.splitlines()
    assert lines[1].split() == ["b", "vss", "10.00"]
    assert lines[2].split() == ["a", "vss", "4.00"]
    assert lines[3].split() == ["a", "b", "1.00"]
    assert lines[4].split() == ["total", "15.00"]


def test_table_of_one_net_and_a_floor():
    code, output, _ = table(SMALL, "--net", "b", "--floor", "2")
    assert code == 0
    assert [line.split()[:2] for line in output.splitlines()[1:]] == [["b", "vss"], ["total", "10.00"]]


def test_garbled_value_fails():
    code, output, error = table(ROOT / "tests" / "cases" / "wiring_garbled.spice")
    assert code != 0
    assert "wiring_garbled.spice:4: capacitor C1 has an unread value '2..5f'" in error
    assert output == ""


def test_capacitor_without_a_value_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt block a vss\nC0 a vss\n.ends block\n")
    with pytest.raises(wiring.WiringError, match="C0 has no two nodes and a value"):
        wiring.read_capacitance(path)


def test_missing_file_fails(tmp_path):
    code, _, error = table(tmp_path / "block.spice")
    assert code != 0
    assert "block.spice: missing" in error


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt block a vss\nR0 a vss 10\n.ends block\n")
    code, _, error = table(path)
    assert code != 0
    assert "no capacitor found" in error
