import re
from pathlib import Path

import numpy as np

from rf import MeasurementError

PORT_OHM = 50.0
SAMPLES_PER_PERIOD = 64  # of the highest frequency asked for
MAX_STEP_PER_PERIOD = 1 / 16  # coarser simulator steps blur the highest tone


def read_columns(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0].split()
    expected = [scale, *names]
    if [name.lower() for name in header] != expected:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(expected):
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {len(expected)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no record")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: {scale} runs backwards")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def phasors(time, signal, frequencies, window, end=None):
    """Complex peak amplitude of each frequency over the window seconds before end.

    Every frequency must make a whole number of cycles in the window, so that
    no tone leaks into another. The phase is that of a cosine at the start of
    the window. The window ends with the record unless end is given.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be records of the same length")
    if window <= 0 or np.any(frequencies <= 0):
        raise MeasurementError("window and frequencies must be positive")

    cycles = frequencies * window
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * np.maximum(cycles, 1)):
        bad = frequencies[np.abs(cycles - np.round(cycles)) > 1e-6 * np.maximum(cycles, 1)][0]
        raise MeasurementError(
            f"{bad / 1e9:.6g} GHz makes {bad * window:.6g} cycles in {window * 1e9:.6g} ns, "
            "a whole number is needed")

    if end is None:
        end = time[-1]
    if end > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"record ends at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    start = end - window
    shortest = 1 / frequencies.max()
    if time[0] > start + 1e-3 * shortest:
        raise MeasurementError(
            f"record of {(end - time[0]) * 1e9:.4g} ns, a window of {window * 1e9:.4g} ns is needed")

    # Repeated time points (ngspice breakpoints) are dropped so that interpolation is single valued.
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left") + 1, time.size)
    steps = np.diff(time[first:last])
    if steps.size == 0 or steps.max() > MAX_STEP_PER_PERIOD * shortest:
        raise MeasurementError(
            f"time step up to {np.max(steps, initial=np.inf) / shortest:.3f} periods of the "
            f"highest tone, at most {MAX_STEP_PER_PERIOD} is needed")

    count = int(np.ceil(window / shortest * SAMPLES_PER_PERIOD))
    grid = start + np.arange(count) * (window / count)
    samples = np.interp(grid, time, signal)
    offset = grid - start
    return np.array([2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * offset))
                     for frequency in frequencies])


def available_power_dbm(emf_amplitude, source_ohm=PORT_OHM):
    return float(10 * np.log10(emf_amplitude ** 2 / (8 * source_ohm) / 1e-3))


def emf_of(available_dbm, source_ohm=PORT_OHM):
    """Peak open-circuit voltage of a source that makes the available power."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (available_dbm / 10)))


def load_power_dbm(amplitude, load_ohm=PORT_OHM):
    amplitude = np.abs(amplitude)
    if np.any(amplitude <= 0):
        raise MeasurementError("no output at a tone")
    return 10 * np.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def phase_deg(output, reference):
    """Phase of output against reference, wrapped to (-180, 180]."""
    angle = np.degrees(np.angle(np.asarray(output) / np.asarray(reference)))
    return np.where(angle <= -180, angle + 360, angle)


def unwrap_deg(phase):
    return np.degrees(np.unwrap(np.radians(np.asarray(phase, dtype=float))))


def read_figures(path):
    """name = value lines, as the record targets write them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: expected 'name = value', got {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures
