import re
from pathlib import Path

import numpy as np

from rf import MeasurementError
from rf.compression import read_record

MODES = ("pd", "ns")
LEVELS = {"0p25kv": 0.25, "2kv": 2.0}  # records that the hbm testbench writes
PRINT_SLACK_V = 2e-3  # the testbench prints six significant digits

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def pad_peak(time, voltage, mode):
    """Peak pad voltage of one discharge, as a magnitude, and when it comes.

    PD drives the pad positive and NS negative, so each mode takes its own sign
    and ignores the overshoot of the other.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    if time.size < 2 or time.shape != voltage.shape:
        raise MeasurementError("a record needs at least two points of time and voltage")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("non-finite values in the record")

    signed = voltage if mode == "pd" else -voltage
    index = int(np.argmax(signed))
    if signed[index] <= 0:
        raise MeasurementError(f"the pad never moves the way a {mode.upper()} discharge drives it")
    return float(signed[index]), float(time[index])


def record_path(folder, mode, level):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    if level not in LEVELS:
        raise ValueError(f"level must be one of {tuple(LEVELS)}, not {level!r}")
    return Path(folder) / f"hbm_{mode}_{level}.dat"


def read_printed(path):
    """Figures that a run printed as 'name = number', from its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def read_discharges(folder):
    """Pad records of every mode and level, each checked against the peak that the run printed.

    Returns {(mode, level): (time, voltage, peak)}.
    """
    folder = Path(folder)
    printed = read_printed(folder / "run.log")
    records = {}
    for mode in MODES:
        for level in LEVELS:
            time, voltage = read_record(record_path(folder, mode, level))
            peak, _ = pad_peak(time, voltage, mode)
            name = f"{mode}_peak_v_{level}"
            if name not in printed:
                raise MeasurementError(f"{folder / 'run.log'}: {name} is not printed")
            if abs(peak - printed[name]) > PRINT_SLACK_V:
                raise MeasurementError(
                    f"{record_path(folder, mode, level)}: peak {peak:.4f} V, "
                    f"but the run printed {printed[name]:.4f} V")
            records[(mode, level)] = (time, voltage, peak)
    return records
