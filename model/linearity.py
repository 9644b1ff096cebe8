from dataclasses import dataclass

import numpy as np

from rf import MeasurementError
from rf.compression import compression_point

OVERDRIVE_DB = 10  # the sweep must reach this far past the input 1 dB point
SLOPE_TOLERANCE = 0.2  # third-order products must rise 3 +- this dB per dB


@dataclass
class AmAm:
    gain_small_db: float
    op1db_dbm: float
    ip1db_dbm: float
    psat_dbm: float
    overdrive_db: float  # top of the sweep past the input 1 dB point
    am_pm_p1db_deg: float
    am_pm_max_deg: float  # largest phase excursion from small signal, with its sign


@dataclass
class Intercept:
    oip3_dbm: float  # worst of the two sides
    iip3_dbm: float
    oip3_lower_dbm: float
    oip3_upper_dbm: float
    fundamental_slope: float
    im3_slope_lower: float
    im3_slope_upper: float
    slope_ok: bool


def sorted_by_input(input_dbm, *columns):
    input_dbm = np.asarray(input_dbm, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if input_dbm.ndim != 1 or any(column.shape != input_dbm.shape for column in columns):
        raise MeasurementError("every level needs one value in each column")
    if not (np.all(np.isfinite(input_dbm)) and all(np.all(np.isfinite(c)) for c in columns)):
        raise MeasurementError("non-finite level or result")
    if np.unique(input_dbm).size != input_dbm.size:
        raise MeasurementError("repeated input level")
    order = np.argsort(input_dbm)
    return [input_dbm[order]] + [column[order] for column in columns]


def am_am(input_dbm, output_dbm, phase_deg, overdrive_db=OVERDRIVE_DB):
    """Compression point, saturated power and AM-PM of a power sweep.

    The gain and phase of the lowest level are taken as small signal.
    """
    input_dbm, output_dbm, phase_deg = sorted_by_input(input_dbm, output_dbm, phase_deg)
    point = compression_point(input_dbm, output_dbm)
    overdrive = float(input_dbm[-1] - point.ip1db_dbm)
    if overdrive < overdrive_db:
        raise MeasurementError(
            f"the sweep ends {overdrive:.2f} dB past the input 1 dB point, "
            f"{overdrive_db} dB are needed")

    shift = np.degrees(np.unwrap(np.radians(phase_deg)))
    shift = shift - shift[0]
    worst = int(np.argmax(np.abs(shift)))
    return AmAm(gain_small_db=point.gain_small_db, op1db_dbm=point.op1db_dbm,
                ip1db_dbm=point.ip1db_dbm, psat_dbm=float(output_dbm.max()),
                overdrive_db=overdrive,
                am_pm_p1db_deg=float(np.interp(point.ip1db_dbm, input_dbm, shift)),
                am_pm_max_deg=float(shift[worst]))


def slope(input_dbm, output_dbm):
    return float(np.polyfit(input_dbm, output_dbm, 1)[0])


def intercept(input_dbm, tone_dbm, lower_dbm, upper_dbm, tolerance=SLOPE_TOLERANCE):
    """Output third-order intercept of a two-tone sweep in the small-signal region.

    input_dbm is the available power of each tone, tone_dbm the mean output of
    the two tones, lower_dbm and upper_dbm the products at 2 f1 - f2 and
    2 f2 - f1. Lines of slope 1 and 3 are fitted to the levels, and the
    intercept of the weaker side is returned.
    """
    input_dbm, tone_dbm, lower_dbm, upper_dbm = sorted_by_input(
        input_dbm, tone_dbm, lower_dbm, upper_dbm)
    if input_dbm.size < 3:
        raise MeasurementError(f"{input_dbm.size} levels, at least 3 are needed for a slope")

    fundamental_at = np.mean(tone_dbm - input_dbm)
    sides = []
    for product in (lower_dbm, upper_dbm):
        product_at = np.mean(product - 3 * input_dbm)
        iip3 = (fundamental_at - product_at) / 2
        sides.append((iip3 + fundamental_at, iip3))
    (oip3_lower, _), (oip3_upper, _) = sides
    oip3, iip3 = min(sides)

    slopes = [slope(input_dbm, lower_dbm), slope(input_dbm, upper_dbm)]
    fundamental_slope = slope(input_dbm, tone_dbm)
    slope_ok = all(abs(value - 3 * fundamental_slope) <= tolerance for value in slopes)
    return Intercept(oip3_dbm=float(oip3), iip3_dbm=float(iip3),
                     oip3_lower_dbm=float(oip3_lower), oip3_upper_dbm=float(oip3_upper),
                     fundamental_slope=fundamental_slope, im3_slope_lower=slopes[0],
                     im3_slope_upper=slopes[1], slope_ok=bool(slope_ok))
