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


# KIT MODEL'S BOTTOM PLATE
# A 10 by 10 um plate on a 5 um feed: Cox = 0.48922 + 0.0965145*20 +
# 0.00610947*100 + 0.017*25 = 3.455457 fF, Csub = 50.1021 + 0.277881*20 +
# 1.25023e-5*100 = 55.660970 fF, Rsub = 610.132 - 22.337 + 0.434371 =
# 588.229371 ohm.
def test_substrate_branch_by_hand():
    cox, csub, rsub = wiring.substrate_branch(10, 10, 5)
    assert cox / FF == pytest.approx(3.455457, abs=1e-6)
    assert csub / FF == pytest.approx(55.660970, abs=1e-6)
    assert rsub == pytest.approx(588.229371, abs=1e-6)


def test_bottom_plate_at_60_ghz_by_hand():
    # omega = 3.76991e11: Rsub/(1 + j omega Rsub Csub) = 3.8356 - j47.345 ohm,
    # and Cox is -j767.65 ohm, so Y = 1/(3.8356 - j814.995) and
    # C = Im(Y)/omega = 1.22697e-3/3.76991e11 = 3.2547 fF
    assert wiring.bottom_plate(10, 10, 5, 60e9) / FF == pytest.approx(3.2547, abs=2e-4)


def test_bottom_plate_far_from_the_substrate_corner():
    # Rsub shorts Csub at low frequency, so Cox alone is left. At high
    # frequency Csub carries the current, and Cox and Csub are in series:
    # 3.455457*55.660970/59.116427 = 3.253480 fF
    assert wiring.bottom_plate(10, 10, 5, 1e6) / FF == pytest.approx(3.455457, rel=1e-4)
    assert wiring.bottom_plate(10, 10, 5, 1e15) / FF == pytest.approx(3.253480, rel=1e-5)


def test_model_plates_by_bottom_node():
    nets = wiring.model_plates(ROOT / "tests" / "cases" / "wiring_plates.sp", 60e9)
    assert set(nets) == {"a", "b"}
    assert nets["b"][0] == 2 and nets["b"][1] / FF == pytest.approx(2 * 3.2547, abs=4e-4)
    assert nets["a"][0] == 1 and nets["a"][1] / FF == pytest.approx(3.2547, abs=2e-4)


def test_model_plates_table():
    code, output, error = table(ROOT / "tests" / "cases" / "wiring_plates.sp", "--plates")
    assert code == 0, error
    assert [line.split() for line in output.splitlines()[1:]] == [["b", "2", "6.51"], ["a", "1", "3.25"]]


@pytest.mark.parametrize("change, message", [
    (("wfeed=5u  ;", ";"), "XC2 gives no wfeed"),
    (("XC3 a b vss cap_rfcmim w=10u", "XC3 a b vss cap_rfcmim w=1o0u"), "XC3 has an unread w=1o0u"),
    (("cap_rfcmim", "cap_mim"), "no cap_rfcmim"),
])
def test_garbled_schematic_fails(tmp_path, change, message):
    path = tmp_path / "wiring_plates.sp"
    text = (ROOT / "tests" / "cases" / "wiring_plates.sp").read_text()
    path.write_text(text.replace(*change))
    code, _, error = table(path, "--plates")
    assert code != 0
    assert message in error


def test_missing_schematic_fails(tmp_path):
    code, _, error = table(tmp_path / "wiring_plates.sp", "--plates")
    assert code != 0
    assert "wiring_plates.sp: missing" in error
