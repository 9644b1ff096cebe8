import numpy as np

from rf import MeasurementError

FIT_HZ = 60e9
Z0 = 50.0

# Levels compressed by more than this are left out of the Rapp fit, because a
# transistor stage folds over past its knee where the Rapp law only flattens.
MAX_FIT_DROP_DB = 4.0
LEAST_DROP_DB = 1.0  # a curve that never compresses this far fixes no knee

SHARPNESS_RANGE = (0.5, 20.0)  # the model's own bounds on the knee sharpness
PHASE_POINTS = 512
SOFT_SPAN = 30.0  # the soft saturation current's range over the strongest drive


# TWO-PORT ALGEBRA
def y_from_s(s, z0=Z0):
    """Y matrix (siemens) of an S matrix taken with z0 at both ports."""
    s = np.asarray(s, dtype=complex)
    identity = np.eye(2)
    return np.linalg.solve((identity + s).T, (identity - s).T).T / z0


def s_from_y(y, z0=Z0):
    y = np.asarray(y, dtype=complex)
    identity = np.eye(2)
    normalised = y * z0
    return np.linalg.solve((identity + normalised).T, (identity - normalised).T).T


def remove_series(y, impedance_1, impedance_2):
    """Y of a two-port measured behind a series impedance at each port, with both taken out."""
    z = np.linalg.inv(np.asarray(y, dtype=complex))
    return np.linalg.inv(z - np.diag([impedance_1, impedance_2]))


def cascade(y_first, y_second):
    """Y of two two-ports that share only the node between them (port 2 of the first)."""
    y_first = np.asarray(y_first, dtype=complex)
    y_second = np.asarray(y_second, dtype=complex)
    shared = y_first[1, 1] + y_second[0, 0]
    if shared == 0:
        raise MeasurementError("the shared node has no admittance to ground")
    return np.array([
        [y_first[0, 0] - y_first[0, 1] * y_first[1, 0] / shared,
         -y_first[0, 1] * y_second[0, 1] / shared],
        [-y_second[1, 0] * y_first[1, 0] / shared,
         y_second[1, 1] - y_second[1, 0] * y_second[0, 1] / shared],
    ])


def gain_db(y, z0=Z0):
    """|S21| in dB between z0 ports."""
    return float(20 * np.log10(np.abs(s_from_y(y, z0)[1, 0])))


def y_point(network, index, blocks=(None, None)):
    """Y at one sweep point, with the ideal DC block (farad, or None) at each port taken out."""
    y = y_from_s(network.s[index])
    if blocks == (None, None):
        return y
    omega = 2 * np.pi * network.f[index]
    impedances = [0 if block is None else 1 / (1j * omega * block) for block in blocks]
    return remove_series(y, *impedances)


def _index(network, frequency):
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"no sweep point at {frequency / 1e9:g} GHz")
    return index


def y_at(network, frequency=FIT_HZ, blocks=(None, None)):
    """Y at one sweep point of a scikit-rf network, which must lie on the grid."""
    return y_point(network, _index(network, frequency), blocks)


def neighbours(network, frequency=FIT_HZ):
    """Sweep indices just below, at and just above frequency."""
    index = _index(network, frequency)
    if index == 0 or index == len(network.f) - 1:
        raise MeasurementError(f"{frequency / 1e9:g} GHz has no sweep point on each side")
    return index - 1, index, index + 1


def slope(y_low, y_high, frequency_low, frequency_high):
    """dB/domega of each Y entry between two frequencies."""
    return (np.imag(y_high) - np.imag(y_low)) / (2 * np.pi * (frequency_high - frequency_low))


def susceptance_slope(network, frequency=FIT_HZ, blocks=(None, None)):
    """dB/domega of each Y entry at frequency, by central difference between its neighbours."""
    low, _, high = neighbours(network, frequency)
    return slope(y_point(network, low, blocks), y_point(network, high, blocks),
                 network.f[low], network.f[high])


def input_admittance(y, load):
    """Admittance into port 1 of a two-port with the admittance load on port 2."""
    return y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + load)


def without_next_stage(y_loaded, y_next, load):
    """Y of a stage measured with its next stage (loaded by load) on port 2, that stage taken off."""
    y = np.array(y_loaded, dtype=complex)
    y[1, 1] -= input_admittance(y_next, load)
    return y


# SELF ADMITTANCE
def shunt_lc(susceptance, slope, frequency=FIT_HZ):
    """C and L of B = wC - 1/(wL) that give B and dB/dw, both at least zero.

    Where the slope asks for a negative element, that one is set to zero and
    the other matches B alone. L = 0 stands for no coil.
    """
    omega = 2 * np.pi * frequency
    if not (np.isfinite(susceptance) and np.isfinite(slope)):
        raise MeasurementError("susceptance or its slope is not finite")
    inverse_inductance = omega * (omega * slope - susceptance) / 2
    capacitance = (omega * slope + susceptance) / (2 * omega)
    if capacitance < 0 or inverse_inductance < 0:
        if susceptance >= 0:
            capacitance, inverse_inductance = susceptance / omega, 0.0
        else:
            capacitance, inverse_inductance = 0.0, -omega * susceptance
    inductance = 1 / inverse_inductance if inverse_inductance > 0 else 0.0
    return capacitance, inductance


# RAPP LAW
def rapp(x, saturation, sharpness):
    x = np.asarray(x, dtype=float)
    return x / (1 + np.abs(x / saturation) ** (2 * sharpness)) ** (1 / (2 * sharpness))


def forward_law(x, saturation, sharpness, soft=np.inf):
    """The model's forward current: the soft law of sharpness 1, then the knee."""
    return rapp(rapp(x, soft, 1.0), saturation, sharpness)


def describing_gain(amplitude, saturation, sharpness, soft=np.inf):
    """Fundamental out over amplitude in of the forward law on a sine, for each amplitude."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    phase = 2 * np.pi * (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
    sine = np.sin(phase)
    output = forward_law(amplitude[:, None] * sine[None, :], saturation, sharpness, soft)
    return 2 * np.mean(output * sine[None, :], axis=1) / amplitude


def _misfit(drive, ratio_db, saturation, sharpness, soft):
    model_db = 20 * np.log10(describing_gain(drive, saturation, sharpness, soft))
    return float(np.sum((model_db - ratio_db) ** 2))


def fit_rapp(drive, ratio):
    """Knee saturation current, knee sharpness and soft saturation current from a compression curve.

    drive is the amplitude of the forward current that the linear stage would
    give (|Y21| times the input amplitude), ratio the stage's voltage gain at
    that level over its gain at the weakest level. A grid search is refined by
    shrinking steps in the logarithms of the two currents and in sharpness.
    Returns the three and the rms misfit in dB.
    """
    drive = np.asarray(drive, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if drive.ndim != 1 or drive.shape != ratio.shape or drive.size < 3:
        raise MeasurementError("a compression curve needs at least three levels of drive and gain")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(ratio))):
        raise MeasurementError("compression curve has non-finite values")
    if np.any(drive <= 0) or np.any(ratio <= 0):
        raise MeasurementError("compression curve has a level without signal")
    order = np.argsort(drive)
    drive, ratio = drive[order], ratio[order]
    if np.any(np.diff(drive) <= 0):
        raise MeasurementError("two levels of the compression curve have the same drive")

    ratio_db = 20 * np.log10(ratio)
    drop = -ratio_db
    if drop.max() < LEAST_DROP_DB:
        raise MeasurementError(
            f"the stage compresses by {drop.max():.2f} dB at most, {LEAST_DROP_DB} dB is needed")
    keep = drop <= MAX_FIT_DROP_DB
    keep[: np.argmax(drop >= LEAST_DROP_DB) + 1] = True
    drive, ratio_db = drive[keep], ratio_db[keep]

    # The soft current runs from the strongest drive, where it would set the
    # whole curve, to SOFT_SPAN times it, where its cubic term is below 0.01 dB.
    low, high = SHARPNESS_RANGE
    soft_low, soft_high = np.log(drive.max()), np.log(drive.max() * SOFT_SPAN)
    best = None
    for log_soft in np.linspace(soft_low, soft_high, 16):
        for log_saturation in np.linspace(np.log(drive.min()), np.log(drive.max()) + np.log(10), 31):
            for sharpness in np.geomspace(low, high, 21):
                misfit = _misfit(drive, ratio_db, np.exp(log_saturation), sharpness, np.exp(log_soft))
                if best is None or misfit < best[0]:
                    best = (misfit, log_saturation, sharpness, log_soft)

    misfit, log_saturation, sharpness, log_soft = best
    log_step, sharpness_step, soft_step = 0.1, 0.1 * sharpness, 0.2
    for _ in range(80):
        moved = False
        for d_log, d_sharp, d_soft in ((log_step, 0, 0), (-log_step, 0, 0), (0, sharpness_step, 0),
                                       (0, -sharpness_step, 0), (0, 0, soft_step), (0, 0, -soft_step)):
            trial_sharpness = min(max(sharpness + d_sharp, low), high)
            trial_soft = min(max(log_soft + d_soft, soft_low), soft_high)
            trial = _misfit(drive, ratio_db, np.exp(log_saturation + d_log), trial_sharpness, np.exp(trial_soft))
            if trial < misfit:
                misfit, log_saturation, sharpness, log_soft = (trial, log_saturation + d_log,
                                                                trial_sharpness, trial_soft)
                moved = True
        if not moved:
            log_step /= 2
            sharpness_step /= 2
            soft_step /= 2
    return (float(np.exp(log_saturation)), float(sharpness), float(np.exp(log_soft)),
            float(np.sqrt(misfit / drive.size)))


# MODEL CARD
def stage_parameters(prefix, y, slope, frequency=FIT_HZ, outer=("input", "output")):
    """The model's parameters of one stage from its Y and dB/dw at the fit frequency.

    A conductance at a port in outer must not be negative. The port at the
    interstage node is left to interstage_conductance, which checks the two
    stages' conductances there together.
    """
    omega = 2 * np.pi * frequency
    input_c, input_l = shunt_lc(y[0, 0].imag, slope[0, 0], frequency)
    output_c, output_l = shunt_lc(y[1, 1].imag, slope[1, 1], frequency)
    for name, value in (("input", y[0, 0].real), ("output", y[1, 1].real)):
        if name in outer and value < 0:
            raise MeasurementError(f"{prefix} {name} conductance {value * 1e3:.3f} mS is negative")
    return {
        f"{prefix}_input_conductance_s": y[0, 0].real,
        f"{prefix}_input_capacitance_f": input_c,
        f"{prefix}_input_inductance_h": input_l,
        f"{prefix}_reverse_conductance_s": y[0, 1].real,
        f"{prefix}_reverse_capacitance_f": y[0, 1].imag / omega,
        f"{prefix}_forward_conductance_s": y[1, 0].real,
        f"{prefix}_forward_capacitance_f": y[1, 0].imag / omega,
        f"{prefix}_output_conductance_s": y[1, 1].real,
        f"{prefix}_output_capacitance_f": output_c,
        f"{prefix}_output_inductance_h": output_l,
    }


def interstage_conductance(parameters):
    """The conductance at the interstage node, which must not be negative."""
    total = parameters["driver_output_conductance_s"] + parameters["output_input_conductance_s"]
    if total < 0:
        raise MeasurementError(f"interstage conductance {total * 1e3:.3f} mS is negative")
    return total


def model_y(parameters, frequency=FIT_HZ):
    """Y of each stage that a card gives at frequency, as the Verilog-A model computes it."""
    omega = 2 * np.pi * frequency

    def shunt(prefix, side):
        inductance = parameters[f"{prefix}_{side}_inductance_h"]
        coil = 1 / (1j * omega * inductance) if inductance > 0 else 0
        return (parameters[f"{prefix}_{side}_conductance_s"]
                + 1j * omega * parameters[f"{prefix}_{side}_capacitance_f"] + coil)

    stages = []
    for prefix in ("driver", "output"):
        stages.append(np.array([
            [shunt(prefix, "input"),
             parameters[f"{prefix}_reverse_conductance_s"]
             + 1j * omega * parameters[f"{prefix}_reverse_capacitance_f"]],
            [parameters[f"{prefix}_forward_conductance_s"]
             + 1j * omega * parameters[f"{prefix}_forward_capacitance_f"],
             shunt(prefix, "output")],
        ]))
    return stages


def write_card(path, parameters, name="pa_driver_fit"):
    lines = [f".model {name} pa_driver_model"]
    for key in sorted(parameters):
        value = parameters[key]
        if not np.isfinite(value):
            raise MeasurementError(f"{key} is not finite")
        lines.append(f"+ {key}={value:.9e}")
    path.write_text("\n".join(lines) + "\n")
