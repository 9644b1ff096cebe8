import numpy as np
import pytest

from model import records
from model.linearity import am_am, intercept
from model.tones import (emf_of, available_power_dbm, load_power_dbm, phase_deg, phasors,
                         read_columns, read_figures)
from rf import MeasurementError

FREQUENCY = 60e9
LOW, HIGH = 59.95e9, 60.05e9
PRODUCTS = [2 * LOW - HIGH, LOW, HIGH, 2 * HIGH - LOW]
WINDOW = 20e-9


def uneven_grid(stop, step, seed=3):
    """Simulator-like steps between half and all of step, with one repeated breakpoint."""
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(step * generator.uniform(0.5, 1.0, int(2.1 * stop / step)))])
    time = np.append(time[time < stop], stop)
    return np.insert(time, len(time) // 2, time[len(time) // 2])


def dbm_of(amplitude):
    return float(load_power_dbm(amplitude))


# FUNDAMENTAL AND PHASE
@pytest.mark.parametrize("phase", [40.0, -40.0])
def test_phasor_amplitude_and_phase(phase):
    period = 1 / FREQUENCY
    time = uneven_grid(40 * period, period / 64)
    signal = (0.3 * np.cos(2 * np.pi * FREQUENCY * time + np.radians(phase))
              + 0.05 * np.cos(6 * np.pi * FREQUENCY * time - 0.2) + 0.02)
    value, = phasors(time, signal, [FREQUENCY], 20 * period)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(phase, abs=0.1)


def test_phase_against_reference_both_orders():
    reference = np.exp(1j * np.radians(-170))
    output = np.exp(1j * np.radians(160))
    assert phase_deg(output, reference) == pytest.approx(-30)
    assert phase_deg(reference, output) == pytest.approx(30)


def test_phasor_reads_only_the_last_window():
    period = 1 / FREQUENCY
    time = uneven_grid(40 * period, period / 64)
    amplitude = np.where(time < 20 * period, 1.0, 0.5)
    value, = phasors(time, amplitude * np.sin(2 * np.pi * FREQUENCY * time), [FREQUENCY], 20 * period)
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-90, abs=0.1)


def test_phasor_of_an_earlier_window():
    period = 1 / FREQUENCY
    time = uneven_grid(40 * period, period / 64)
    amplitude = np.where(time < 20 * period, 1.0, 0.5)
    signal = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    value, = phasors(time, signal, [FREQUENCY], 10 * period, end=15 * period)
    assert abs(value) == pytest.approx(1.0, rel=2e-3)
    with pytest.raises(MeasurementError, match="before"):
        phasors(time, signal, [FREQUENCY], 10 * period, end=41 * period)


def test_partial_cycles_are_refused():
    time = np.linspace(0, 11e-9, 200001)
    with pytest.raises(MeasurementError, match="whole number"):
        phasors(time, np.cos(2 * np.pi * LOW * time), [LOW], 10e-9)


def test_short_record_is_refused():
    period = 1 / FREQUENCY
    time = uneven_grid(10 * period, period / 64)
    with pytest.raises(MeasurementError, match="window"):
        phasors(time, np.cos(2 * np.pi * FREQUENCY * time), [FREQUENCY], 20 * period)


def test_coarse_steps_are_refused():
    period = 1 / FREQUENCY
    time = np.arange(0, 30.01 * period, period / 8)
    with pytest.raises(MeasurementError, match="time step"):
        phasors(time, np.cos(2 * np.pi * FREQUENCY * time), [FREQUENCY], 20 * period)


def test_power_conversions():
    assert available_power_dbm(emf_of(-9.5)) == pytest.approx(-9.5)
    assert dbm_of(np.sqrt(0.1)) == pytest.approx(0.0)  # 1 mW in 50 ohm
    assert emf_of(0.0) == pytest.approx(2 * np.sqrt(0.1))
    with pytest.raises(MeasurementError):
        load_power_dbm(0.0)


# TWO TONES THROUGH A CUBIC
# y = a1 x + a3 x^3 puts the input intercept at an amplitude of sqrt(4 a1 / (3 |a3|)).
GAIN = 6.0
CUBIC = -2.0
INPUT_IP3_DBM = dbm_of(np.sqrt(4 * GAIN / (3 * abs(CUBIC))))
OUTPUT_IP3_DBM = INPUT_IP3_DBM + 20 * np.log10(GAIN)


def cubic_two_tone(amplitude):
    step = 1 / HIGH / 32
    time = np.arange(0, 21e-9, step)
    tones = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 0.7))
    output = GAIN * tones + CUBIC * tones ** 3
    lower, first, second, upper = load_power_dbm(phasors(time, output, PRODUCTS, WINDOW))
    return first, second, lower, upper


def test_cubic_intercept():
    backoffs = [40, 35, 30, 25]
    levels = [INPUT_IP3_DBM - backoff for backoff in backoffs]
    rows = [cubic_two_tone(np.sqrt(0.1) * 10 ** (level / 20)) for level in levels]
    tone = [(first + second) / 2 for first, second, _, _ in rows]
    result = intercept(levels, tone, [row[2] for row in rows], [row[3] for row in rows])
    assert OUTPUT_IP3_DBM == pytest.approx(31.58, abs=0.01)
    assert result.oip3_dbm == pytest.approx(OUTPUT_IP3_DBM, abs=0.1)
    assert result.iip3_dbm == pytest.approx(INPUT_IP3_DBM, abs=0.1)
    assert result.im3_slope_lower == pytest.approx(3, abs=0.05)
    assert result.slope_ok


def synthetic_sweep(lower_offset_db=0.0, im3_slope=3.0):
    levels = np.array([-40.0, -35.0, -30.0, -25.0])
    tone = levels + 16
    upper = 21 + im3_slope * (levels - 5)  # meets the tone line at 5 dBm in, 21 dBm out
    return levels, tone, upper - lower_offset_db, upper


def test_intercept_of_lines():
    levels, tone, lower, upper = synthetic_sweep()
    result = intercept(levels, tone, lower, upper)
    assert result.iip3_dbm == pytest.approx(5.0)
    assert result.oip3_dbm == pytest.approx(21.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worse_side_in_both_orders(reverse):
    levels, tone, lower, upper = synthetic_sweep(lower_offset_db=-2.0)  # lower side 2 dB stronger
    order = slice(None, None, -1) if reverse else slice(None)
    result = intercept(levels[order], tone[order], lower[order], upper[order])
    assert result.oip3_lower_dbm == pytest.approx(20.0)
    assert result.oip3_upper_dbm == pytest.approx(21.0)
    assert result.oip3_dbm == pytest.approx(20.0)

    swapped = intercept(levels[order], tone[order], upper[order], lower[order])
    assert swapped.oip3_upper_dbm == pytest.approx(20.0)
    assert swapped.oip3_dbm == pytest.approx(20.0)


@pytest.mark.parametrize("im3_slope, passes", [(3.0, True), (5.0, False), (2.0, False)])
def test_slope_check(im3_slope, passes):
    levels, tone, lower, upper = synthetic_sweep(im3_slope=im3_slope)
    result = intercept(levels, tone, lower, upper)
    assert result.im3_slope_upper == pytest.approx(im3_slope)
    assert result.slope_ok is passes


def test_intercept_needs_clean_input():
    levels, tone, lower, upper = synthetic_sweep()
    with pytest.raises(MeasurementError, match="at least 3"):
        intercept(levels[:2], tone[:2], lower[:2], upper[:2])
    with pytest.raises(MeasurementError):
        intercept(levels, tone[:3], lower, upper)
    with pytest.raises(MeasurementError, match="non-finite"):
        intercept(levels, np.append(tone[:3], np.nan), lower, upper)
    with pytest.raises(MeasurementError, match="repeated"):
        intercept(np.array([-40.0, -40, -30, -25]), tone, lower, upper)


# COMPRESSION AND AM-PM
# Static Rapp law of smoothness 2 on the output amplitude: 16 dB gain, 12 dBm saturation, so the
# 1 dB point is closed form. The phase law turns by PHASE_TURN degrees towards saturation.
RAPP_GAIN_DB = 16.0
SATURATION = np.sqrt(0.1) * 10 ** (12 / 20)
SMOOTHNESS = 2
PHASE_TURN = 8.0


def rapp_sweep(levels, phase_turn=PHASE_TURN):
    levels = np.asarray(levels, dtype=float)
    linear = np.sqrt(0.1) * 10 ** ((levels + RAPP_GAIN_DB) / 20)
    ratio = (linear / SATURATION) ** (2 * SMOOTHNESS)
    output = linear / (1 + ratio) ** (1 / (2 * SMOOTHNESS))
    phase = -35 + phase_turn * ratio / (1 + ratio)
    return levels, load_power_dbm(output), phase


def rapp_op1db():
    exponent = 2 * SMOOTHNESS
    drive = (10 ** (exponent / 20) - 1) ** (1 / exponent)
    return dbm_of(SATURATION * drive) - 1


@pytest.mark.parametrize("reverse", [False, True])
def test_known_compression_point(reverse):
    levels, output, phase = rapp_sweep(np.arange(-30.0, 6.0, 1.0))
    order = slice(None, None, -1) if reverse else slice(None)
    result = am_am(levels[order], output[order], phase[order])
    assert rapp_op1db() == pytest.approx(9.835, abs=1e-3)
    assert result.op1db_dbm == pytest.approx(rapp_op1db(), abs=0.05)
    assert result.ip1db_dbm == pytest.approx(rapp_op1db() + 1 - RAPP_GAIN_DB, abs=0.05)
    assert result.gain_small_db == pytest.approx(RAPP_GAIN_DB, abs=0.01)
    assert result.psat_dbm == pytest.approx(output.max())
    ratio = (10 ** ((result.op1db_dbm + 1) / 20) * np.sqrt(0.1) / SATURATION) ** (2 * SMOOTHNESS)
    assert result.am_pm_p1db_deg == pytest.approx(PHASE_TURN * ratio / (1 + ratio), abs=0.15)


@pytest.mark.parametrize("turn", [PHASE_TURN, -PHASE_TURN])
def test_am_pm_sign(turn):
    levels, output, phase = rapp_sweep(np.arange(-30.0, 6.0, 1.0), phase_turn=turn)
    result = am_am(levels, output, phase)
    assert np.sign(result.am_pm_max_deg) == np.sign(turn)
    assert abs(result.am_pm_max_deg) == pytest.approx(abs(turn), rel=0.1)


def test_am_pm_across_the_phase_wrap():
    levels, output, phase = rapp_sweep(np.arange(-30.0, 6.0, 1.0))
    wrapped = phase_deg(np.exp(1j * np.radians(phase - 150)), 1)  # crosses -180
    assert am_am(levels, output, wrapped).am_pm_max_deg == pytest.approx(
        am_am(levels, output, phase).am_pm_max_deg)


def test_sweep_short_of_overdrive_is_refused():
    levels, output, phase = rapp_sweep(np.arange(-30.0, -2.0, 1.0))
    with pytest.raises(MeasurementError, match="past the input 1 dB point"):
        am_am(levels, output, phase)


def test_sweep_without_compression_is_refused():
    levels, output, phase = rapp_sweep(np.arange(-40.0, -20.0, 1.0))
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        am_am(levels, output, phase)


# FILES
def test_card_from_a_run_folder(tmp_path):
    card = "* card\n.model pa_driver_fit pa_driver_model driver_forward_conductance_s=0.1\n"
    for corner in ("tt", "slow_hot"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_card.sp").write_text(card)
    assert records.find_card(tmp_path, "slow_hot") == tmp_path / "spec/model/slow_hot/model_card.sp"
    with pytest.raises(MeasurementError, match="no model_card.sp for fast_cold"):
        records.find_card(tmp_path, "fast_cold")

    (tmp_path / "copy" / "tt").mkdir(parents=True)
    (tmp_path / "copy" / "tt" / "model_card.sp").write_text(card)
    with pytest.raises(MeasurementError, match="2 cards for tt"):
        records.find_card(tmp_path, "tt")


def test_missing_or_garbled_card(tmp_path):
    with pytest.raises(MeasurementError, match="no model testbench run"):
        records.find_card(tmp_path / "absent", "tt")
    with pytest.raises(MeasurementError, match="missing"):
        records.check_card(tmp_path / "absent.sp")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".model pa_driver_other pa_driver_model\n")
    with pytest.raises(MeasurementError, match="no '.model pa_driver_fit"):
        records.check_card(garbled)


def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(src) v(pad)\n 0 1 2\n 1e-12 3 4\n")
    time, columns = read_columns(path, ["v(src)", "v(pad)"])
    assert list(time) == [0, 1e-12]
    assert list(columns["v(pad)"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(pad) v(src)\n 0 1 2\n 1e-12 3 4\n", "columns"),
    (" time v(src) v(pad)\n 0 1 2\n 1e-12 3\n", "columns"),
    (" time v(src) v(pad)\n 0 1 2\n 1e-12 x 4\n", "unparsed"),
    (" time v(src) v(pad)\n 0 1 2\n 1e-12 nan 4\n", "non-finite"),
    (" time v(src) v(pad)\n 1e-12 1 2\n 0 3 4\n", "backwards"),
])
def test_garbled_columns(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_columns(path, ["v(src)", "v(pad)"])


def test_read_figures(tmp_path):
    path = tmp_path / "amam.txt"
    path.write_text("op1db_dbm = 5.8194\nip1db_dbm = -9.0917\n")
    assert read_figures(path) == {"op1db_dbm": 5.8194, "ip1db_dbm": -9.0917}
    for text in ("op1db_dbm: 5.8\n", "op1db_dbm = five\n", "op1db_dbm = nan\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_figures(path)
    with pytest.raises(MeasurementError, match="missing"):
        read_figures(tmp_path / "absent.txt")


def test_log_trouble():
    log = ("Note: No compatibility mode selected!\n"
           "Warning: vmax exceeded in n1\n"
           "No. of Data Rows : 3881\n"
           "Error: timestep too small\n")
    assert records.log_trouble(log) == ["Warning: vmax exceeded in n1", "Error: timestep too small"]


# THE MODEL IN NGSPICE
def test_hand_card_small_signal_matches_ac(tmp_path, cases):
    """The transient fundamental of a small input must give the .ac gain and phase at 60 GHz."""
    card = cases / "model_card_typical.sp"
    rows, warnings = records.single_tone(tmp_path, "check", card, [(FREQUENCY, -40.0)])
    frequency, s21, _, ac_warnings = records.run_ac(tmp_path, card)
    assert not warnings and not ac_warnings
    centre = int(np.argmin(np.abs(frequency - FREQUENCY)))
    assert frequency[centre] == pytest.approx(FREQUENCY)
    assert rows[0]["output_dbm"] + 40 == pytest.approx(20 * np.log10(abs(s21[centre])), abs=0.02)
    assert rows[0]["phase_deg"] == pytest.approx(np.degrees(np.angle(s21[centre])), abs=0.3)
