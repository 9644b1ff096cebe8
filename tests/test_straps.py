import json
import math
import shutil
import subprocess
import sys

from pathlib import Path

import numpy as np
import pytest

from layout import straps

ROOT = Path(__file__).resolve().parents[1]

SMALL = "tests/cases/straps_small"
ESTIMATES = "tests/cases/straps_estimates"
UM = 1e-6
PH = 1e-12


def generate(*arguments):
    result = subprocess.run([sys.executable, "-m", "layout.straps", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def staged(tmp_path, case=SMALL):
    folder = tmp_path / "layout"
    shutil.copytree(ROOT / case, folder)
    return folder


def edit(folder, cell, change):
    path = folder / f"{cell}.straps.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


# THIN TAPE, EXACT
# Partial self-inductance of a tape of zero thickness with uniform current,
# the Neumann integral in closed form, with u = length/width. Piatek and
# Baron give the thin strip for any length ("Exact Closed Form Formula for
# Self Inductance of Conductor of Rectangular Cross Section", Progress In
# Electromagnetics Research M 26, 2012, Section 4).
def tape(length, width):
    u = length / width
    return 2e-7 * length * (math.asinh(u) + u * math.asinh(1 / u) + 1 / (3 * u) + u * u / 3
                            - (1 + u * u) ** 1.5 / (3 * u))


def tape_quadrature(length, width, points=2000):
    """The same integral, 4/w^2 times the double integral of (l - x)(w - y)/r, on a midpoint grid."""
    x = (np.arange(points) + 0.5) / points * length
    y = (np.arange(points) + 0.5) / points * width
    gx, gy = np.meshgrid(x, y, indexing="ij")
    weight = (length - gx) * (width - gy) / np.hypot(gx, gy)
    return 1e-7 * 4 / width**2 * weight.sum() * (length / points) * (width / points)


@pytest.mark.parametrize("length, width", [(10 * UM, 10 * UM), (100 * UM, 5 * UM)])
def test_tape_closed_form_matches_its_integral(length, width):
    assert tape(length, width) == pytest.approx(tape_quadrature(length, width), rel=2e-3)


def test_bar_matches_a_long_thin_tape():
    # 100 um by 1 um: 116.03 pH exact
    assert straps.bar(100 * UM, 1 * UM, 0) == pytest.approx(tape(100 * UM, 1 * UM), rel=1e-3)
    assert tape(100 * UM, 1 * UM) / PH == pytest.approx(116.03, abs=0.01)


@pytest.mark.parametrize("length", [10, 12, 15, 20, 40])
def test_bar_near_a_short_wide_tape(length):
    # within the 7% stated in the netlist, at the aspect ratios of the drawn straps
    assert straps.bar(length * UM, 30 * UM, 0) == pytest.approx(tape(length * UM, 30 * UM), rel=0.075)


def test_bar_with_thickness_matches_a_long_square_bar():
    # A square of side a has a geometric mean distance of 0.44705 a (Rosa and
    # Grover, "Formulas and Tables for the Calculation of Mutual and
    # Self-Inductance", Bulletin of the Bureau of Standards 8, 1912), and a
    # bar much longer than that has 2e-7 l (ln(2 l / R) - 1).
    side, length = 3 * UM, 1000 * UM
    distance = 0.44705 * side
    expected = 2e-7 * length * (math.log(2 * length / distance) - 1)
    assert straps.bar(length, side, side) == pytest.approx(expected, rel=1e-3)
    assert straps.bar(length, side, 0) > 1.05 * expected


def test_thicker_bar_reads_lower():
    values = [straps.bar(20 * UM, 10 * UM, straps.THICKNESS_UM[layer] * UM)
              for layer in ("Metal1", "Metal5", "TopMetal1", "TopMetal2")]
    assert values == sorted(values, reverse=True)
    assert values[0] > values[-1] * 1.1


# SERIES AND PARALLEL
def test_segments_add_and_copies_divide():
    first = (12 * UM, 40 * UM, 3 * UM)
    second = (4 * UM, 20 * UM, 2 * UM)
    assert straps.strap([first, second]) == pytest.approx(straps.bar(*first) + straps.bar(*second), rel=1e-12)
    assert straps.strap([first], 3) == pytest.approx(straps.bar(*first) / 3, rel=1e-12)
    assert straps.strap([first, second], 2) == pytest.approx((straps.bar(*first) + straps.bar(*second)) / 2, rel=1e-12)


# KIT PLATE AND FEED
# capacitors_mod.lib, cap_rfcmim: lplate = 0.353158 l + 0.485684 l/w and
# lfeed = 6.03468 + 0.0814268 w - 0.821243 ln(wfeed)/ln(1.55), pH and um.
def test_plate_by_hand():
    # 0.353158*10 + 0.485684*10/20 = 3.53158 + 0.242842
    assert straps.plate(10 * UM, 20 * UM) / PH == pytest.approx(3.774422, abs=1e-6)


def test_feed_by_hand():
    # wfeed 1 um: the logarithm is zero, 6.03468 + 0.0814268*20
    assert straps.feed(20 * UM, 1 * UM) / PH == pytest.approx(7.663216, abs=1e-6)
    # wfeed 1.55^2 um: the logarithm ratio is 2, 7.663216 - 1.642486
    assert straps.feed(20 * UM, 1.55**2 * UM) / PH == pytest.approx(6.020730, abs=1e-6)


def test_cmim_plate_carries_two_feeds():
    # 3.774422 + 2*6.020730
    assert straps.cmim_plate(10 * UM, 20 * UM, 1.55**2 * UM) / PH == pytest.approx(15.815882, abs=1e-6)


def test_thickness_from_the_kit_stack():
    assert straps.THICKNESS_UM["TopMetal2"] == 3.0
    assert straps.THICKNESS_UM["TopMetal1"] == 2.0
    assert straps.THICKNESS_UM["Metal5"] == 0.49
    assert straps.THICKNESS_UM["Metal1"] == 0.42


# GENERATOR
def test_generator_on_the_small_case(tmp_path):
    target = tmp_path / "straps.sp"
    code, _, error = generate("--layout", SMALL, "--schematics", SMALL, "--straps", target)
    assert code == 0, error
    assert target.read_text() == (ROOT / SMALL / "straps.sp").read_text()
    assert not (tmp_path / "straps.sp.tmp").exists()


def test_small_case_values_by_formula():
    committed = straps.read_committed(ROOT / SMALL / "straps.sp")
    emit = straps.bar(12 * UM, 40 * UM, 3 * UM) + straps.bar(4 * UM, 20 * UM, 2 * UM)
    assert committed["l_strap_emit"] == pytest.approx(emit, abs=1e-16)
    assert committed["l_strap_byp"] == pytest.approx(straps.bar(30 * UM, 10 * UM, 0.49 * UM) / 2, abs=1e-16)
    plates = 1 / (1 / straps.cmim_plate(18.3 * UM, 18.3 * UM, 17.1 * UM) + 1 / straps.cmim_plate(12 * UM, 10 * UM, 5 * UM))
    assert committed["l_cn"] == pytest.approx(plates, abs=1e-16)


def test_estimates_case_gives_the_schematic_estimates(tmp_path):
    # The floor-plan estimates that the top netlist held before the drawing, in
    # pH. The return had no floor plan, so the case draws it 31 um by 80 um on
    # TopMetal2 for its 5 pH.
    target = tmp_path / "straps.sp"
    code, _, error = generate("--layout", ESTIMATES, "--schematics", ESTIMATES, "--straps", target)
    assert code == 0, error
    committed = straps.read_committed(target)
    expected = {"l_strap_emit": 1.72255, "l_strap_byp": 2.68917, "l_strap_dec": 1.47355, "l_ret_out": 5.0,
                "l_strap_esd_dec": 6.59382, "l_strap_tank": 1.39116, "l_cn": 0.94652}
    assert set(committed) == set(expected)
    for name, value in expected.items():
        assert committed[name] / PH == pytest.approx(value, abs=0.01), name
    assert committed["l_ret_out"] / PH >= 5.0


@pytest.mark.parametrize("damage, message", [
    (lambda record: record["straps"].pop(1), "strap l_strap_byp is missing"),
    (lambda record: record["straps"][0]["segments"][0].update(layer="Metal7"), "unknown layer 'Metal7'"),
    (lambda record: record["straps"][0]["segments"][0].update(width_um="40u"), "width_um must be a positive number"),
    (lambda record: record["straps"][1].update(parallel=0), "parallel must be a whole number"),
    (lambda record: record["straps"][2].update(segments=[]), "l_strap_dec: no segments"),
    (lambda record: record["straps"].append(dict(record["straps"][0])), "l_strap_emit given twice"),
    (lambda record: record["straps"][3].update(param="l_ret_in"), "l_ret_in is no strap of output_stage"),
    (lambda record: record.update(cell="pad_protection"), "expected a record of cell output_stage"),
    (lambda record: record["feeds"].append({"device": "XCx9", "wfeed_um": 2.0}), "XCx9, which is no MIM"),
])
def test_damaged_record_fails_and_writes_nothing(tmp_path, damage, message):
    folder = staged(tmp_path)
    edit(folder, "output_stage", damage)
    target = tmp_path / "straps.sp"
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", target)
    assert code != 0
    assert message in error
    assert not target.exists()


@pytest.mark.parametrize("damage, message", [
    (lambda record: record["feeds"].pop(1), "no drawn feed for XCn2"),
    (lambda record: record["feeds"][0].update(wfeed_um=17.5), "XCn1 feed 17.5 um is outside the kit's feed formula"),
])
def test_plate_feeds_must_be_drawn_and_in_range(tmp_path, damage, message):
    folder = staged(tmp_path)
    edit(folder, "pad_protection", damage)
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", tmp_path / "straps.sp")
    assert code != 0
    assert message in error


def test_garbled_json_fails_and_keeps_the_old_file(tmp_path):
    folder = staged(tmp_path)
    path = folder / "pad_protection.straps.json"
    path.write_text(path.read_text()[:-40])
    target = tmp_path / "straps.sp"
    target.write_text("* old\n")
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", target)
    assert code != 0
    assert "not JSON" in error
    assert target.read_text() == "* old\n"


def test_missing_record_fails(tmp_path):
    folder = staged(tmp_path)
    (folder / "output_stage.straps.json").unlink()
    target = tmp_path / "straps.sp"
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", target)
    assert code != 0
    assert "output_stage.straps.json: missing" in error
    assert not target.exists()


def test_feed_off_the_schematic_is_noted(tmp_path):
    folder = staged(tmp_path)
    edit(folder, "output_stage", lambda record: record["feeds"][0].update(wfeed_um=12.0))
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", tmp_path / "straps.sp")
    assert code == 0
    assert "XCbyp1 is drawn on a 12 um feed, its schematic wfeed is 15.1 um" in error


def test_very_short_segment_is_noted(tmp_path):
    folder = staged(tmp_path)
    edit(folder, "pad_protection", lambda record: record["straps"][1]["segments"].append(
        {"layer": "TopMetal2", "length_um": 2.0, "width_um": 40.0}))
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", tmp_path / "straps.sp")
    assert code == 0
    assert "l_strap_tank has a TopMetal2 segment 2 um long and 40 um wide" in error


# DRIFT CHECK
def planted(tmp_path, name, factor):
    text = (ROOT / SMALL / "straps.sp").read_text()
    value = straps.read_committed(ROOT / SMALL / "straps.sp")[name] / PH
    lines = [f".param {name} = {value * factor:.4f}p ; planted" if line.startswith(f".param {name} ") else line
             for line in text.splitlines()]
    target = tmp_path / "straps.sp"
    target.write_text("\n".join(lines) + "\n")
    return target


def check(target, layout=SMALL):
    return generate("--check", "--layout", layout, "--schematics", SMALL, "--straps", target)


def test_check_passes_on_the_generated_file():
    code, output, error = check(ROOT / SMALL / "straps.sp")
    assert code == 0, output + error
    assert "l_strap_tank" in output and "1.3993" in output


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_check_catches_drift_both_ways(tmp_path, factor):
    code, output, error = check(planted(tmp_path, "l_strap_tank", factor))
    assert code != 0
    assert "l_strap_tank" in error
    assert "drift" in output


@pytest.mark.parametrize("drift, fails", [(0.15, True), (-0.15, True), (0.05, False)])
def test_check_holds_a_long_strap_to_0p1_ph(tmp_path, drift, fails):
    # Metal1 40 by 2 um reads about 32 pH, where 0.1 pH is under 1%
    folder = staged(tmp_path)
    edit(folder, "output_stage", lambda record: record["straps"][2].update(
        segments=[{"layer": "Metal1", "length_um": 40.0, "width_um": 2.0}]))
    target = tmp_path / "straps.sp"
    code, _, error = generate("--layout", folder, "--schematics", SMALL, "--straps", target)
    assert code == 0, error
    value = straps.read_committed(target)["l_strap_dec"] / PH
    assert value > 20
    target.write_text(target.read_text().replace(f"{value:.4f}p", f"{value + drift:.4f}p"))
    code, output, _ = generate("--check", "--layout", folder, "--schematics", SMALL, "--straps", target)
    assert (code != 0) == fails, output


def test_check_allows_rounding(tmp_path):
    code, output, error = check(planted(tmp_path, "l_cn", 1.0002))
    assert code == 0, output + error


def test_check_catches_a_strap_missing_from_the_file(tmp_path):
    target = tmp_path / "straps.sp"
    lines = (ROOT / SMALL / "straps.sp").read_text().splitlines()
    target.write_text("\n".join(line for line in lines if not line.startswith(".param l_strap_dec ")) + "\n")
    code, output, _ = check(target)
    assert code != 0
    assert "missing in" in output


def test_check_catches_a_strap_missing_from_the_drawing(tmp_path):
    target = tmp_path / "straps.sp"
    target.write_text((ROOT / SMALL / "straps.sp").read_text() + ".param l_strap_extra = 1p\n")
    code, output, _ = check(target)
    assert code != 0
    assert "l_strap_extra" in output and "missing in the drawing" in output


def test_check_fails_without_a_record(tmp_path):
    folder = staged(tmp_path)
    (folder / "pad_protection.straps.json").unlink()
    code, _, error = check(ROOT / SMALL / "straps.sp", folder)
    assert code != 0
    assert "pad_protection.straps.json: missing" in error


def test_check_fails_without_the_file(tmp_path):
    code, _, error = check(tmp_path / "straps.sp")
    assert code != 0
    assert "missing" in error
