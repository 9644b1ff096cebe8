import importlib.util
import shutil

import numpy as np
import pytest

from rf import MeasurementError
from rf.discharge import pad_peak, read_discharges, read_printed
from rf.results import (Value, bench_cells, group, read_table, read_values, spec_rows,
                        summarize)

from conftest import CASES, ROOT

SMALL = CASES / "datasheet"


def load_generator():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# PAD PEAK OF A DISCHARGE
TIME = np.array([0, 1, 2, 3, 4]) * 1e-9


def test_peak_known():
    assert pad_peak(TIME, [0, 1.5, 2.9, 2.0, -0.4], "pd") == (2.9, pytest.approx(2e-9))
    assert pad_peak(TIME, [0, -1.5, -2.9, -2.0, 0.4], "ns") == (2.9, pytest.approx(2e-9))


def test_peak_takes_its_own_sign_in_both_orders():
    first_positive = [0, 3.5, 1.0, -2.0, 0]
    first_negative = [0, -2.0, 1.0, 3.5, 0]
    for record in (first_positive, first_negative):
        assert pad_peak(TIME, record, "pd")[0] == 3.5
        assert pad_peak(TIME, record, "ns")[0] == 2.0
    assert pad_peak(TIME, first_positive, "pd")[1] == pytest.approx(1e-9)
    assert pad_peak(TIME, first_negative, "pd")[1] == pytest.approx(3e-9)


def test_peak_refuses_bad_records():
    with pytest.raises(MeasurementError):
        pad_peak(TIME, [0, 1, np.nan, 1, 0], "pd")
    with pytest.raises(MeasurementError):
        pad_peak(TIME, [0, 1, 2], "pd")
    with pytest.raises(MeasurementError):
        pad_peak(TIME, [0, -1, -2, -1, 0], "pd")
    with pytest.raises(ValueError):
        pad_peak(TIME, [0, 1, 2, 1, 0], "ps")


# PRINTED FIGURES AND RECORDS
LOG = """Warning: redefinition of .subckt inductor_q12, ignored
pd_peak_v_0p25kv = 2.92093
ns_peak_v_0p25kv = 2.90121
No. of Data Rows : 315
pd_peak_v_2kv = 11.9519
ns_peak_v_2kv = 12.547
pd_cb_vce_v = 3.26703E-06
"""


def write_run(folder, log=LOG):
    peaks = {"pd_0p25kv": 2.92093, "ns_0p25kv": 2.90121, "pd_2kv": 11.9519, "ns_2kv": 12.547}
    time = np.linspace(0, 6e-9, 61)
    for name, peak in peaks.items():
        shape = np.sin(np.pi * time / 12e-9)  # peaks at 6 ns, the record's end
        voltage = peak * shape if name.startswith("pd") else -peak * shape
        np.savetxt(folder / f"hbm_{name}.dat", np.column_stack([time, voltage]))
    (folder / "run.log").write_text(log)
    return folder


def test_printed_known(tmp_path):
    figures = read_printed(write_run(tmp_path) / "run.log")
    assert figures["ns_peak_v_2kv"] == 12.547
    assert figures["pd_cb_vce_v"] == pytest.approx(3.26703e-6)
    assert "No. of Data Rows" not in figures


def test_printed_refuses_garbled_and_missing(tmp_path):
    (tmp_path / "run.log").write_text("pd_peak_v = 1.2.3\n")
    with pytest.raises(MeasurementError):
        read_printed(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("pd_peak_v = 1.2\npd_peak_v = 1.3\n")
    with pytest.raises(MeasurementError):
        read_printed(tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        read_printed(tmp_path / "missing.log")


def test_discharges_match_the_printed_peaks(tmp_path):
    records = read_discharges(write_run(tmp_path))
    assert records[("ns", "2kv")][2] == pytest.approx(12.547, abs=1e-6)
    assert records[("pd", "0p25kv")][2] == pytest.approx(2.92093, abs=1e-6)


def test_discharges_refuse_a_record_off_its_peak_or_missing(tmp_path):
    write_run(tmp_path, LOG.replace("12.547", "12.647"))
    with pytest.raises(MeasurementError):
        read_discharges(tmp_path)
    write_run(tmp_path)
    (tmp_path / "hbm_pd_2kv.dat").unlink()
    with pytest.raises(MeasurementError):
        read_discharges(tmp_path)
    write_run(tmp_path)
    (tmp_path / "hbm_ns_0p25kv.dat").write_text("0 0\n1e-9 abc\n")
    with pytest.raises(MeasurementError):
        read_discharges(tmp_path)


# SIGN-OFF VALUES AND TABLE
def test_rows_in_order_with_included_first():
    rows = spec_rows(SMALL / "signoff" / "small.toml")
    assert [row["name"] for row in rows] == ["gain", "power_spread", "match", "ringing"]


def test_rows_refuse_a_repeated_name(tmp_path):
    shutil.copytree(SMALL / "signoff", tmp_path / "signoff")
    config = tmp_path / "signoff" / "small.toml"
    config.write_text(config.read_text().replace('name = "ringing"', 'name = "gain"'))
    with pytest.raises(MeasurementError):
        spec_rows(config)


def test_summary_of_corners():
    rows = group(read_values(SMALL / "values.csv"))
    gain = summarize(rows["gain"])
    assert (gain.least, gain.typical, gain.greatest, gain.typical_kind) == (12.25, 15.5, 18.0, "tt")
    ringing = summarize(rows["ringing"])
    assert ringing.typical is None and ringing.least == ringing.greatest == 3e-5


def test_summary_of_3sigma_in_both_orders():
    rows = group(read_values(SMALL / "values.csv"))
    for values in (rows["power_spread"], rows["power_spread"][::-1]):
        spread = summarize(values, "3sigma")
        assert (spread.least, spread.typical, spread.greatest) == (60.0, 72.0, 84.0)
    with pytest.raises(MeasurementError):
        summarize(rows["gain"], "3sigma")


def test_summary_of_samples_in_both_orders():
    samples = [Value("spread", f"tt sample {n}", value, "mW", "schematic")
               for n, value in enumerate([70.0, 80.0, 75.0, 71.0], start=1)]
    for values in (samples, samples[::-1]):
        spread = summarize(values)
        assert (spread.least, spread.typical, spread.greatest) == (70.0, 74.0, 80.0)
        assert spread.typical_kind == "mean"
    mixed = samples + [Value("spread", "fast_cold", 60.0, "mW", "schematic")]
    with pytest.raises(MeasurementError):
        summarize(mixed)


def test_values_refuse_garbled_and_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(SMALL / "values_garbled.csv")
    (tmp_path / "values.csv").write_text("row,value\ngain,1\n")
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "missing.csv")


def test_table_matched_by_order_and_text(tmp_path):
    rows = spec_rows(SMALL / "signoff" / "small.toml")
    table = read_table(SMALL / "table.md", rows)
    assert table["match"]["Status"] == "missed (stretch)"
    assert table["match"]["Row"] == "highest |S22| in band"
    with pytest.raises(MeasurementError):
        read_table(SMALL / "table.md", rows[::-1])
    with pytest.raises(MeasurementError):
        read_table(SMALL / "table.md", rows[:-1])
    lines = (SMALL / "table.md").read_text().splitlines()
    (tmp_path / "table.md").write_text("\n".join(lines[:3] + ["| broken |"] + lines[4:]))
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "table.md", rows)


def test_bench_cells(tmp_path):
    for corner in ("tt", "fast_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "cells.spice").write_text(
            "* The cells of bench sparam\n* output_stage, extracted by Magic\n.subckt output_stage a\n"
            ".ends\n* bias_mirror\n.subckt bias_mirror a\n* not a cell line\n.ends\n")
    assert bench_cells(tmp_path) == {"output_stage": "extracted", "bias_mirror": "schematic"}
    (tmp_path / "tt" / "cells.spice").write_text("* The cells of bench sparam\n* output_stage\n")
    with pytest.raises(MeasurementError):
        bench_cells(tmp_path)


# GENERATED SECTIONS
def test_section_replaced_between_its_markers():
    generator = load_generator()
    text = ("intro\n<!-- generated by doc/datasheet.py: results -->\nold\n"
            "<!-- end of generated results -->\nafter\n")
    new = generator.replace_section(text, "results", "new table")
    assert new == ("intro\n<!-- generated by doc/datasheet.py: results -->\nnew table\n"
                   "<!-- end of generated results -->\nafter\n")
    assert generator.replace_section(new, "results", "new table") == new


def test_section_refuses_missing_or_repeated_markers():
    generator = load_generator()
    begin = "<!-- generated by doc/datasheet.py: results -->\n"
    end = "<!-- end of generated results -->\n"
    for text in ("no markers\n", begin + "x\n", end + begin, begin + end + begin + end):
        with pytest.raises(MeasurementError):
            generator.replace_section(text, "results", "new")
