import shutil
import subprocess

import numpy as np
import pytest

from model import bench, fit
from rf import MeasurementError
from rf.touchstone import read_s2p

OMEGA = 2 * np.pi * fit.FIT_HZ


def pi_y(shunt1, series, shunt2):
    return np.array([[1 / shunt1 + 1 / series, -1 / series],
                     [-1 / series, 1 / shunt2 + 1 / series]])


def abcd_s21(*elements):
    """S21 of shunt and series resistors in a chain, from ABCD matrices, in 50 ohm."""
    total = np.eye(2)
    for kind, value in elements:
        step = [[1, value], [0, 1]] if kind == "series" else [[1, 0], [1 / value, 1]]
        total = total @ np.array(step)
    a, b, c, d = total.ravel()
    return 2 / (a + b / 50 + c * 50 + d)


# Y FROM S ON THE PI ATTENUATOR
def test_y_from_s_forward(cases):
    network = read_s2p(cases / "attenuator_forward.s2p")
    assert np.allclose(fit.y_at(network), pi_y(100, 30, 200), atol=1e-6)


def test_y_from_s_reverse(cases):
    network = read_s2p(cases / "attenuator_reverse.s2p")
    assert np.allclose(fit.y_at(network), pi_y(200, 30, 100), atol=1e-6)


def test_s_from_y_round_trip(cases):
    network = read_s2p(cases / "attenuator_forward.s2p")
    assert np.allclose(fit.s_from_y(fit.y_from_s(network.s[0])), network.s[0], atol=1e-12)
    assert fit.gain_db(pi_y(100, 30, 200)) == pytest.approx(20 * np.log10(16 / 31), abs=1e-9)


# CASCADE
def test_cascade_of_two_pi_sections():
    first, second = pi_y(100, 30, 200), pi_y(300, 10, 150)
    expected = abcd_s21(("shunt", 100), ("series", 30), ("shunt", 120), ("series", 10), ("shunt", 150))
    assert fit.s_from_y(fit.cascade(first, second))[1, 0] == pytest.approx(expected, abs=1e-12)


def test_cascade_in_both_orders():
    first, second = pi_y(100, 30, 200), pi_y(300, 10, 150)
    swap = np.array([[0, 1], [1, 0]])
    forward = fit.cascade(first, second)
    backward = fit.cascade(swap @ second @ swap, swap @ first @ swap)
    assert np.allclose(swap @ backward @ swap, forward, atol=1e-12)
    assert not np.allclose(fit.cascade(second, first), forward)


def test_cascade_keeps_direction():
    # A unilateral gain stage then an attenuator: only the forward path has gain.
    stage = np.array([[0.02, 0], [0.1, 0.02]])
    total = fit.cascade(stage, pi_y(100, 30, 200))
    s = fit.s_from_y(total)
    assert abs(s[1, 0]) > 1 and abs(s[0, 1]) == 0


def test_remove_series():
    bare = pi_y(100, 30, 200)
    measured = np.linalg.inv(np.linalg.inv(bare) + np.diag([7.0, -3j]))
    assert np.allclose(fit.remove_series(measured, 7.0, -3j), bare, atol=1e-12)


# SHUNT C AND L
def test_shunt_lc_recovers_both():
    capacitance, inductance = 80e-15, 120e-12
    susceptance = OMEGA * capacitance - 1 / (OMEGA * inductance)
    slope = capacitance + 1 / (OMEGA ** 2 * inductance)
    assert fit.shunt_lc(susceptance, slope) == pytest.approx((capacitance, inductance), rel=1e-9)


def test_shunt_lc_clips_to_match_susceptance():
    # A slope below B/w asks for a negative coil, a negative B with a flat slope for a negative C.
    capacitance, inductance = fit.shunt_lc(0.01, 0.0)
    assert (capacitance, inductance) == pytest.approx((0.01 / OMEGA, 0.0))
    capacitance, inductance = fit.shunt_lc(-0.01, 0.0)
    assert capacitance == 0 and inductance == pytest.approx(1 / (OMEGA * 0.01))


def test_shunt_lc_rejects_nan():
    with pytest.raises(MeasurementError):
        fit.shunt_lc(float("nan"), 1e-13)


# RAPP DESCRIBING FUNCTION
def test_describing_gain_limits():
    assert fit.describing_gain(1e-6, 1.0, 2.0)[0] == pytest.approx(1, abs=1e-9)
    # a hard limiter driven far past its level gives 4/pi of the level
    amplitude = 1000.0
    gain = fit.describing_gain(amplitude, 1.0, 20.0)[0]
    assert gain * amplitude == pytest.approx(4 / np.pi, rel=0.02)


@pytest.mark.parametrize("saturation, sharpness", [(0.03, 2.5), (0.06, 1.2)])
def test_fit_rapp_recovers_known_law(saturation, sharpness):
    drive = np.geomspace(2e-3, 2.2 * saturation, 9)
    ratio = fit.describing_gain(drive, saturation, sharpness)
    found_saturation, found_sharpness, found_soft, misfit = fit.fit_rapp(drive, ratio)
    assert found_saturation == pytest.approx(saturation, rel=0.03)
    # a weak soft law trades a little sharpness; it stays well clear of the drive
    assert found_sharpness == pytest.approx(sharpness, rel=0.15)
    assert found_soft > 2 * drive.max()
    assert misfit < 0.01


# a sharp knee at 20 mA behind a soft law of 45 mA, as the driver stage shows
def test_fit_rapp_recovers_soft_law():
    drive = np.geomspace(1e-3, 0.04, 10)
    ratio = fit.describing_gain(drive, 0.02, 6.0, 0.045)
    found_saturation, found_sharpness, found_soft, misfit = fit.fit_rapp(drive, ratio)
    assert found_soft == pytest.approx(0.045, rel=0.1)
    assert found_saturation == pytest.approx(0.02, rel=0.1)
    assert misfit < 0.01


def test_soft_law_cubic_term():
    # 3/8 of (A/soft)^2 off the gain at small signal
    gain = fit.describing_gain(0.005, 1e3, 2.0, 0.05)[0]
    assert 1 - gain == pytest.approx(3 / 8 * 0.1 ** 2, rel=0.05)


def test_fit_rapp_in_any_order():
    drive = np.geomspace(2e-3, 0.07, 9)
    ratio = fit.describing_gain(drive, 0.03, 2.5)
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert fit.fit_rapp(drive[order], ratio[order]) == pytest.approx(fit.fit_rapp(drive, ratio), rel=1e-9)


def test_fit_rapp_needs_compression():
    drive = np.geomspace(1e-3, 5e-3, 6)
    with pytest.raises(MeasurementError):
        fit.fit_rapp(drive, fit.describing_gain(drive, 0.1, 2.0))


@pytest.mark.parametrize("ratio", [[1, 0.9, float("nan"), 0.5], [1, 0.9, 0, 0.5], [1, 0.9]])
def test_fit_rapp_rejects_garbled_curve(ratio):
    with pytest.raises(MeasurementError):
        fit.fit_rapp(np.geomspace(1e-3, 1e-1, len(ratio)), np.array(ratio, dtype=float))


# CARD
def test_card_gives_fitted_y():
    stage = np.array([[0.02 - 0.01j, 0.001 + 0.002j], [-0.08 + 0.05j, 0.01 + 0.03j]])
    slope = np.array([[1e-12, 0.0], [0.0, 2e-13]])
    parameters = fit.stage_parameters("driver", stage, slope)
    parameters.update(fit.stage_parameters("output", stage, slope))
    driver, output = fit.model_y(parameters)
    assert np.allclose(driver, stage, atol=1e-12) and np.allclose(output, stage, atol=1e-12)


def test_card_refuses_negative_conductance():
    stage = np.array([[-0.001 + 0.01j, 0], [0.1, 0.01]])
    with pytest.raises(MeasurementError):
        fit.stage_parameters("driver", stage, np.zeros((2, 2)))


# The driver's output conductance may go negative at the interstage node
# while the output stage's input outweighs it, in either order of size.
@pytest.mark.parametrize("driver_g, output_g, passes", [(-0.0001, 0.02, True), (-0.02, 0.0001, False),
                                                        (0.02, -0.0001, True), (0.0001, -0.02, False)])
def test_interstage_conductance_sum(driver_g, output_g, passes):
    zero = np.zeros((2, 2))
    parameters = fit.stage_parameters("driver", np.array([[0.02, 0], [0.1, driver_g]]), zero, outer=("input",))
    parameters.update(fit.stage_parameters("output", np.array([[output_g, 0], [0.1, 0.02]]), zero, outer=("output",)))
    if passes:
        assert fit.interstage_conductance(parameters) == pytest.approx(driver_g + output_g)
    else:
        with pytest.raises(MeasurementError):
            fit.interstage_conductance(parameters)


# SIMULATION OUTPUT
def test_curve_of_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        bench.curve(tmp_path, "driver", (-30, -20), ("rfin", "dout"))


def test_curve_of_garbled_record(tmp_path, cases):
    for probe in ("rfin", "dout"):
        shutil.copy(cases / "model_record_garbled.dat", tmp_path / f"driver_00_{probe}.dat")
    with pytest.raises(MeasurementError):
        bench.curve(tmp_path, "driver", (-30,), ("rfin", "dout"))


def test_top_netlist_must_name_every_leaf(cases):
    with pytest.raises(MeasurementError):
        bench.top_netlist((cases / "model_top_no_leaves.sp").read_text(), "straps.sp")


def test_top_netlist_drops_leaves():
    top = bench.top_netlist(bench.TOP_NETLIST.read_text(), "/abs/straps.sp")
    assert '.include "/abs/straps.sp"' in top
    for cell in bench.CELLS:
        assert f"{cell}.sp" not in top
    split = bench.split_paths(top)
    assert "xout dout_out " in split and "Rpad_dc pad vss 10k" in split


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_raises(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.simulate(tmp_path, "broken", "broken deck\nR1 a 0 1k\nQbad a b c no_such_model\n"
                                           ".control\nop\n.endc\n.end\n")


# COMPILED MODEL
@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="openvaf or ngspice is not installed")
def test_compiled_model_known_gain(tmp_path, cases):
    # Y21 of the pair is -(0.1 x 0.1)/(20 mS + 20 mS) = -0.25 S with 20 mS at
    # each end, so S21 = 2 x 0.25 x 50 / (2 x 2) = 6.25, or 15.918 dB.
    bench.compile_model(tmp_path)
    shutil.copy(cases / "model_conductance_card.sp", tmp_path / "model_card.sp")
    deck = bench.model_sweep_deck().replace("Cblk1 p1 rfin 100p", "Vlink1 p1 rfin 0") \
        .replace("Cblk2 pad p2 100p", "Vlink2 pad p2 0")
    bench.simulate(tmp_path, "known", deck)
    network = read_s2p(tmp_path / "model.s2p")
    gain = fit.gain_db(fit.y_at(network))
    assert gain == pytest.approx(20 * np.log10(6.25), abs=1e-3)


def test_dc_blocks_taken_out(cases):
    # The attenuator file read as if measured behind 100 pF at port 1 only.
    network = read_s2p(cases / "attenuator_forward.s2p")
    omega = 2 * np.pi * network.f[0]
    bare = fit.y_at(network, frequency=network.f[0])
    blocked = fit.y_at(network, frequency=network.f[0], blocks=(100e-12, None))
    assert np.allclose(np.linalg.inv(blocked) + np.diag([1 / (1j * omega * 100e-12), 0]),
                       np.linalg.inv(bare), atol=1e-9)


def test_next_stage_taken_off():
    # The pi of 100, 30 and 200 ohm with 50 ohm on its far port shows
    # 100 || (30 + 200 || 50) = 100 || 70 ohm at its near port.
    next_stage = pi_y(100, 30, 200)
    assert fit.input_admittance(next_stage, 1 / 50) == pytest.approx(1 / 100 + 1 / 70, abs=1e-15)
    stage = np.array([[0.02 - 0.01j, 0.001 + 0.002j], [-0.08 + 0.05j, 0.01 + 0.03j]])
    loaded = stage + np.diag([0, 1 / 100 + 1 / 70])
    assert np.allclose(fit.without_next_stage(loaded, next_stage, 1 / 50), stage, atol=1e-15)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_redefined_leaf_raises(tmp_path):
    cell = ".subckt output_stage a b\nR1 a b 1k\n.ends output_stage\n"
    deck = ("leaf defined twice\n" + cell + cell + "X1 n1 0 output_stage\nV1 n1 0 1\n"
            ".control\nop\n.endc\n.end\n")
    with pytest.raises(bench.SimulationError, match="redefinition"):
        bench.simulate(tmp_path, "twice", deck)


def test_warnings_sorted_by_place(cases):
    at_operating_point, in_transient = bench.read_warnings(
        (cases / "model_log_transient_warning.log").read_text())
    assert list(at_operating_point.values()) == [1]
    assert "vmax" in next(iter(at_operating_point))
    assert len(in_transient) == 1 and "timestep too small" in in_transient[0]


# STAIRCASE
def write_staircase(folder, name, probe, amplitudes, phase=0.3):
    period = 1 / bench.FUNDAMENTAL_HZ
    moments = np.arange(0, len(amplitudes) * bench.STAIR_S + period / 512, period / 128)
    step = np.minimum((moments / bench.STAIR_S).astype(int), len(amplitudes) - 1)
    voltage = np.array(amplitudes)[step] * np.sin(2 * np.pi * bench.FUNDAMENTAL_HZ * moments + phase)
    np.savetxt(folder / f"{name}_{probe}.dat", np.column_stack([moments, voltage]))


def test_staircase_curve_reads_each_step(tmp_path):
    write_staircase(tmp_path, "driver", "rfin", [0.01, 0.1, 0.3])
    write_staircase(tmp_path, "driver", "dout", [0.05, 0.4, 0.6], phase=-1.0)
    amplitudes = bench.staircase_curve(tmp_path, "driver", (-30, -10, 0), ("rfin", "dout"))
    assert np.allclose(amplitudes, [[0.01, 0.05], [0.1, 0.4], [0.3, 0.6]], rtol=1e-2)


def test_staircase_curve_of_short_record(tmp_path):
    write_staircase(tmp_path, "driver", "rfin", [0.01, 0.1])
    write_staircase(tmp_path, "driver", "dout", [0.05, 0.4])
    with pytest.raises(MeasurementError):
        bench.staircase_curve(tmp_path, "driver", (-30, -10, 0), ("rfin", "dout"))


def test_staircase_source_must_rise():
    with pytest.raises(MeasurementError):
        bench.staircase_source((-30, -10, -20))
