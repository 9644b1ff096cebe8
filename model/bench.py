import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import fit
from model.tones import emf_of
from rf import MeasurementError
from rf.compression import compression_point, fundamental, power_dbm, read_record, require_end
from rf.touchstone import read_s2p

ROOT = Path(__file__).resolve().parents[1]
TOP_NETLIST = ROOT / "spice" / "pa_driver.sp"
VERILOG_A = ROOT / "model" / "pa_driver.va"
CELLS = ("input_match", "driver_stage", "output_stage", "bias_mirror", "pad_protection")

FUNDAMENTAL_HZ = 60e9
BLOCK_OHM = 50.0
DC_BLOCK_F = 100e-12
BOTH_BLOCKED = (DC_BLOCK_F, DC_BLOCK_F)

# The model's levels are short runs of their own, each read over the 6
# periods after 0.2 ns.
SETTLE_S = 0.2e-9
READ_PERIODS = 6
STOP_S = SETTLE_S + READ_PERIODS / FUNDAMENTAL_HZ
RECORD_FROM_S = 0.18e-9

# The blocks' bias drifts under drive with a time constant near 0.2 ns, so
# their levels are one staircase of 24 periods a step in a single transient.
# Each step starts from the drift of the one below, and is read over its last
# 6 periods.
STAIR_PERIODS = 24
STAIR_S = STAIR_PERIODS / FUNDAMENTAL_HZ

# Available input power of each level in dBm. Each list reaches at least 1 dB
# of compression of its stage at every corner.
DRIVER_LEVELS = (-30, -15, -12, -9, -6, -3, 0, 3)
OUTPUT_LEVELS = (-25, -10, -6, -2, 1, 4, 6, 8)
MODEL_LEVELS = (-30, *range(-24, 5))

# A Rapp fit further off its curve than this leaves the model's compression
# unfounded, and a compiled model further off the fitted cascade than this
# does not compute what the card says.
MAX_FIT_RMS_DB = 0.5
MAX_MODEL_DEPARTURE_DB = 0.01

WARNING_PATTERN = re.compile(r"warning|\bnan\b|timestep too small|vmax|singular", re.IGNORECASE)
# inductor_q12 comes with the header and again with each schematic cell that
# includes it, and ngspice keeps the first of these identical copies.
HARMLESS_REDEFINITIONS = ("inductor_q12",)


class SimulationError(MeasurementError):
    """ngspice or OpenVAF failed, or left no usable result."""


# TOP NETLIST WITHOUT ITS LEAVES
def top_netlist(text, straps_path):
    """The top netlist with its leaf includes dropped and straps.sp given by full path.

    The leaves come from $SIGNOFF_NETLIST instead, with the drawn blocks
    extracted, so a leaf include left here would put the schematic back.
    """
    lines = []
    dropped = set()
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match:
            name = Path(match.group(1)).stem
            if name in CELLS:
                dropped.add(name)
                continue
            if name == "straps":
                lines.append(f'.include "{straps_path}"')
                continue
            raise MeasurementError(f"top netlist includes {match.group(1)}, which the model testbench does not know")
        lines.append(line)
    if dropped != set(CELLS):
        raise MeasurementError(f"top netlist does not include every leaf: {sorted(set(CELLS) - dropped)}")
    for line in lines:
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).lower() in CELLS:
            raise MeasurementError(f"top netlist defines the leaf {match.group(1)} itself")
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"top netlist has no subcircuit {name}")
    return match.group(0)


def replace_one(text, pattern, replacement):
    new_text, count = re.subn(pattern, replacement, text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"expected one line matching {pattern!r} in signal_path, found {count}")
    return new_text


def split_paths(text):
    """signal_path with the interstage node cut into dout (driver side) and dout_out (output side).

    A second copy, signal_path_bare, has the pad network replaced by a DC
    path for the pad, for the driver's compression load.
    """
    path = subcircuit(text, "signal_path")
    split = replace_one(path, r"^(xout\s+)dout(\s)", r"\1dout_out\2")
    split = replace_one(split, r"^\.subckt\s+signal_path\s+rfin\s+pad\s",
                        ".subckt signal_path_split rfin dout dout_out pad ")
    split = replace_one(split, r"^\.ends\s+signal_path\s*$", ".ends signal_path_split")
    bare = replace_one(split, r"^xnet\s+pad\s+vcc\s+vss\s+pad_network\s*$",
                       "Rpad_dc pad vss 10k  ; DC path that the pad network's divider gives")
    bare = bare.replace("signal_path_split", "signal_path_bare")
    return split + "\n\n" + bare + "\n"


# DECKS
def common(title, header, netlist, top, bias=True):
    deck = f"""{title}
.include "{header}"
.include "{netlist}"
.include "{top}"
.options method=gear reltol=1e-4

* SUPPLY
Vsup vsrc 0 {{vdd}}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* REFERENCE
Iref iref 0 200u
Rref iref 0 100k
Cref iref 0 0.1p
"""
    if not bias:
        return deck
    return deck + """
* BIAS
* As in the top netlist's pa_driver.
xbias iref vb_driver vb_output vb_cascode vcc gnd_bias bias_mirror
Lret_bias gnd_bias 0 {strap_scale*l_ret_bias}
Cw_vbd vb_driver gnd_bias 5f
Cw_vbo vb_output gnd_bias 10f
Cw_vbc vb_cascode gnd_bias 10f
"""


def sweep_control(name):
    return f"""
.csparam Rbase=50
.control
set num_threads=1
sp lin 41 50e9 70e9
wrs2p {name}.s2p
.endc
.end
"""


def level_control(name, levels, probes):
    """A control block that runs one short transient per level and writes each probe."""
    lines = [".control", "set num_threads=1", f"save {' '.join(f'v({probe})' for probe in probes)}"]
    for index, power in enumerate(levels):
        amplitude = emf_of(power, BLOCK_OHM)
        lines.append(f"alter vs sin = [ 0 {amplitude:.6e} {FUNDAMENTAL_HZ:g} ]")
        lines.append(f"tran 0.25p {STOP_S:.6e} {RECORD_FROM_S:.6e} 0.25p")
        for probe in probes:
            lines.append(f"wrdata {name}_{index:02d}_{probe}.dat v({probe})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def staircase_source(levels):
    """Sine sources in series from s1 to ground, each adding the next level's amplitude at its step."""
    amplitudes = [emf_of(power, BLOCK_OHM) for power in levels]
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise MeasurementError("staircase levels must rise")
    lines = []
    for index, amplitude in enumerate(amplitudes):
        increment = amplitude - (amplitudes[index - 1] if index else 0)
        start = "s1" if index == 0 else f"stair{index}"
        end = "0" if index == len(amplitudes) - 1 else f"stair{index + 1}"
        lines.append(f"Vstep{index:02d} {start} {end} dc 0 sin(0 {increment:.6e} {FUNDAMENTAL_HZ:g} "
                     f"{index * STAIR_S:.9e})")
    return "\n".join(lines) + "\n"


def staircase_control(name, levels, probes):
    return "\n".join([
        ".control", "set num_threads=1", f"save {' '.join(f'v({probe})' for probe in probes)}",
        f"tran 0.25p {len(levels) * STAIR_S:.9e} 0 0.25p",
        *[f"wrdata {name}_{probe}.dat v({probe})" for probe in probes],
        ".endc", ".end", ""])


def driver_terminations():
    return """
* DRIVER SIDE, TERMINATED
Cterm_in rfin tin 100p
Rterm_in tin 0 50
Rterm_dout dout 0 50
"""


def output_terminations():
    return """
* OUTPUT SIDE, TERMINATED
Cterm_dout dout_out tout 100p
Rterm_dout tout 0 50
Cterm_pad pad tpad 100p
Rterm_pad tpad 0 50
"""


def driver_sweep_deck(includes):
    return (common("model_driver_y: input match and driver alone, rfin to the interstage node", *includes)
            + """
xpath rfin dout dout_out pad vb_driver vb_output vb_cascode vcc 0 signal_path_bare

* PORTS
* Port 2 has no DC block, because the interstage node's only other
* neighbours are capacitors, and a floating node there stopped the operating
* point at slow_cold.
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
Vp2 dout 0 dc 0 ac 0 portnum 2 z0 50
""" + output_terminations() + sweep_control("driver"))


def driver_loaded_sweep_deck(includes):
    # The output stage, on the same supply and mirror, carries the driver's
    # signal back to it through VCC. Its input admittance is taken off port 2
    # afterwards, from the output stage's own run.
    return (common("model_driver_loaded_y: input match and driver loaded by the output stage and pad network",
                   *includes)
            + """
xpath rfin dout dout pad vb_driver vb_output vb_cascode vcc 0 signal_path_split

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
Cblk2 dout p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cterm_pad pad tpad 100p
Rterm_pad tpad 0 50
""" + sweep_control("driver_loaded"))


def output_sweep_deck(includes):
    return (common("model_output_y: output stage with its network and the pad network, interstage node to pad",
                   *includes)
            + """
xpath rfin dout dout_out pad vb_driver vb_output vb_cascode vcc 0 signal_path_split

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 dout_out 100p
Cblk2 pad p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
""" + driver_terminations() + sweep_control("output"))


def whole_sweep_deck(includes):
    return (common("model_whole: the whole driver between 50 ohm ports, for the comparison only", *includes,
                   bias=False)
            + """
xdut rfin pad iref vcc 0 pa_driver

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
Cblk2 pad p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
""" + sweep_control("whole"))


def driver_levels_deck(includes):
    # The pad protection is left out of the driver's load, because it makes
    # the transient several times longer and hardly moves the output
    # stage's input admittance behind the cascode.
    return (common("model_driver_levels: driver at 60 GHz into the output stage, stepped through compression",
                   *includes)
            + """
xpath rfin dout dout pad vb_driver vb_output vb_cascode vcc 0 signal_path_bare

* SOURCE AND LOAD
Rs s1 p1 50
Cblk1 p1 rfin 100p
Cblk2 pad p2 100p
Rload p2 0 50
""" + staircase_source(DRIVER_LEVELS) + staircase_control("driver", DRIVER_LEVELS, ("rfin", "dout")))


def output_levels_deck(includes):
    return (common("model_output_levels: output stage at 60 GHz into the pad, stepped through compression",
                   *includes)
            + """
xpath rfin dout dout_out pad vb_driver vb_output vb_cascode vcc 0 signal_path_split

* SOURCE AND LOAD
Rs s1 p1 50
Cblk1 p1 dout_out 100p
Cblk2 pad p2 100p
Rload p2 0 50
""" + driver_terminations() + staircase_source(OUTPUT_LEVELS)
            + staircase_control("output", OUTPUT_LEVELS, ("dout_out", "pad")))


def model_sweep_deck():
    return """model_sweep: the fitted Verilog-A model between 50 ohm ports
.include model_card.sp
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 rfin 100p
N1 rfin pad 0 pa_driver_fit
Cblk2 pad p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
.control
pre_osdi pa_driver.osdi
set num_threads=1
sp lin 41 50e9 70e9
wrs2p model.s2p
.endc
.end
"""


def model_levels_deck():
    control = level_control("model", MODEL_LEVELS, ("p2",)).replace(
        ".control\n", ".control\npre_osdi pa_driver.osdi\n", 1)
    return """model_levels: the fitted Verilog-A model at 60 GHz, stepped through compression
.include model_card.sp
Vs s1 0 dc 0 sin(0 1m 60e9)
Rs s1 p1 50
Cblk1 p1 rfin 100p
N1 rfin pad 0 pa_driver_fit
Cblk2 pad p2 100p
Rload p2 0 50
""" + control


# RUNS
def simulate(folder, name, deck):
    """Run one deck in ngspice, fail on an error, and report every warning on stderr."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    print(f"{name}: {time.monotonic() - start:.1f} s", file=sys.stderr)
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "run simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}; "
                              + "; ".join(errors[:5]) + f" (see {log_path})")

    at_operating_point, in_transient = read_warnings(text)
    if in_transient:
        raise SimulationError(f"{name}: warning inside a transient: {in_transient[0]} (see {log_path})")
    for warning, count in at_operating_point.items():
        print(f"{name}: {warning} ({count} times, at an operating point)", file=sys.stderr)


def read_warnings(text):
    """Warnings of an ngspice log, counted by text, and those that stand inside a transient.

    Between "Initial Transient Solution" and "No. of Data Rows" the transient
    steps run. Every other warning belongs to an operating point, where the
    first Newton attempt and gmin stepping print the kit's rppd vmax warning
    and the HBT thermal NaN, and it converged if the run went on.
    """
    at_operating_point = {}
    in_transient = []
    stepping = False
    for line in text.splitlines():
        if "Initial Transient Solution" in line:
            stepping = True
        elif "No. of Data Rows" in line:
            stepping = False
        redefined = re.search(r"redefinition of \.subckt (\w+)", line, re.IGNORECASE)
        if redefined:
            cell = redefined.group(1).lower()
            if cell in CELLS:
                raise SimulationError(f"{line.strip()}, so a leaf is not the sign-off netlist's")
            if cell in HARMLESS_REDEFINITIONS:
                continue
        if WARNING_PATTERN.search(line):
            if stepping:
                in_transient.append(line.strip())
            else:
                text_only = re.sub(r"^\S*OSDI\(debug\) \S+: ", "", line.strip())
                at_operating_point[text_only] = at_operating_point.get(text_only, 0) + 1
    return at_operating_point, in_transient


def compile_model(folder):
    target = folder / "pa_driver.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True,
                            text=True, timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")


def curve(folder, name, levels, probes):
    """Fundamental amplitude at each probe for each level."""
    amplitudes = np.zeros((len(levels), len(probes)))
    for index in range(len(levels)):
        for column, probe in enumerate(probes):
            moments, voltage = read_record(folder / f"{name}_{index:02d}_{probe}.dat")
            require_end(moments, STOP_S)
            amplitudes[index, column] = fundamental(moments, voltage, FUNDAMENTAL_HZ, periods=READ_PERIODS)
    if np.any(amplitudes <= 0):
        raise MeasurementError(f"{name}: a level has no signal at the fundamental")
    return amplitudes


def staircase_curve(folder, name, levels, probes):
    """Fundamental amplitude at each probe over the last periods of each step."""
    amplitudes = np.zeros((len(levels), len(probes)))
    for column, probe in enumerate(probes):
        moments, voltage = read_record(folder / f"{name}_{probe}.dat")
        require_end(moments, len(levels) * STAIR_S)
        for index in range(len(levels)):
            inside = moments <= (index + 1) * STAIR_S * (1 + 1e-9)
            amplitudes[index, column] = fundamental(moments[inside], voltage[inside], FUNDAMENTAL_HZ,
                                                    periods=READ_PERIODS)
    if np.any(amplitudes <= 0):
        raise MeasurementError(f"{name}: a level has no signal at the fundamental")
    return amplitudes


def stage_compression(amplitudes, forward):
    """Drive of the forward current and gain ratio to the weakest level, for the Rapp fit."""
    gain = amplitudes[:, 1] / amplitudes[:, 0]
    return np.abs(forward) * amplitudes[:, 0], gain / gain[0]


def print_curve(name, levels, drive, ratio):
    print(f"{name}: pin_dbm drive_ma gain_change_db", file=sys.stderr)
    for power, current, change in zip(levels, drive, ratio):
        print(f"{name}: {power:7.1f} {current * 1e3:9.3f} {20 * np.log10(change):8.3f}", file=sys.stderr)


def measure(folder):
    includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], str(folder / "top.sp"))
    for path in includes[:2]:
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: missing")
    text = TOP_NETLIST.read_text()
    top = top_netlist(text, ROOT / "spice" / "straps.sp")
    (folder / "top.sp").write_text(top + "\n* MODEL TESTBENCH SPLIT AT THE INTERSTAGE NODE\n"
                                   + split_paths(top))

    # SMALL SIGNAL
    simulate(folder, "driver_y", driver_sweep_deck(includes))
    simulate(folder, "driver_loaded_y", driver_loaded_sweep_deck(includes))
    simulate(folder, "output_y", output_sweep_deck(includes))
    simulate(folder, "whole", whole_sweep_deck(includes))
    names = ("driver", "driver_loaded", "output", "whole")
    networks = {name: read_s2p(folder / f"{name}.s2p") for name in names}
    grid = networks["driver_loaded"].f
    if not np.allclose(grid, networks["output"].f, rtol=1e-9):
        raise MeasurementError("the driver's and the output stage's sweeps differ")

    def driver_in_place(index):
        pad_load = 1 / (BLOCK_OHM + 1 / (1j * 2 * np.pi * grid[index] * DC_BLOCK_F))
        return fit.without_next_stage(fit.y_point(networks["driver_loaded"], index, BOTH_BLOCKED),
                                      fit.y_point(networks["output"], index, BOTH_BLOCKED), pad_load)

    low, centre, high = fit.neighbours(networks["output"])
    y_driver = driver_in_place(centre)
    slope_driver = fit.slope(driver_in_place(low), driver_in_place(high), grid[low], grid[high])
    y_output = fit.y_at(networks["output"], blocks=BOTH_BLOCKED)
    slope_output = fit.susceptance_slope(networks["output"], blocks=BOTH_BLOCKED)
    y_driver_alone = fit.y_at(networks["driver"], blocks=(DC_BLOCK_F, None))
    driver_s21_db = fit.gain_db(fit.y_at(networks["whole"]))

    # COMPRESSION
    simulate(folder, "driver_levels", driver_levels_deck(includes))
    simulate(folder, "output_levels", output_levels_deck(includes))
    driver_drive, driver_ratio = stage_compression(
        staircase_curve(folder, "driver", DRIVER_LEVELS, ("rfin", "dout")), y_driver[1, 0])
    output_drive, output_ratio = stage_compression(
        staircase_curve(folder, "output", OUTPUT_LEVELS, ("dout_out", "pad")), y_output[1, 0])
    print_curve("driver", DRIVER_LEVELS, driver_drive, driver_ratio)
    print_curve("output", OUTPUT_LEVELS, output_drive, output_ratio)

    # FIT
    parameters = {}
    parameters.update(fit.stage_parameters("driver", y_driver, slope_driver, outer=("input",)))
    parameters.update(fit.stage_parameters("output", y_output, slope_output, outer=("output",)))
    fit.interstage_conductance(parameters)
    driver_saturation, driver_sharpness, driver_soft, driver_misfit = fit.fit_rapp(driver_drive, driver_ratio)
    output_saturation, output_sharpness, output_soft, output_misfit = fit.fit_rapp(output_drive, output_ratio)
    for name, misfit in (("driver", driver_misfit), ("output", output_misfit)):
        if misfit > MAX_FIT_RMS_DB:
            raise MeasurementError(f"{name}: the Rapp law misses the compression curve by {misfit:.2f} dB rms")
    parameters.update(driver_saturation_current_a=driver_saturation, driver_knee_sharpness=driver_sharpness,
                      driver_soft_saturation_current_a=driver_soft,
                      output_saturation_current_a=output_saturation, output_knee_sharpness=output_sharpness,
                      output_soft_saturation_current_a=output_soft)
    fit.write_card(folder / "model_card.sp", parameters)
    cascade_db = fit.gain_db(fit.cascade(y_driver, y_output))

    # MODEL
    compile_model(folder)
    simulate(folder, "model_sweep", model_sweep_deck())
    simulate(folder, "model_levels", model_levels_deck())
    model_network = read_s2p(folder / "model.s2p")
    gain_db = fit.gain_db(fit.y_at(model_network))
    if abs(gain_db - cascade_db) > MAX_MODEL_DEPARTURE_DB:
        raise MeasurementError(f"the compiled model gives {gain_db:.3f} dB where its card's cascade gives "
                               f"{cascade_db:.3f} dB")
    load = curve(folder, "model", MODEL_LEVELS, ("p2",))[:, 0]
    point = compression_point(MODEL_LEVELS, [power_dbm(amplitude) for amplitude in load])

    return {
        "gain_error_db": (abs(gain_db - driver_s21_db), ".3f"),
        "gain_db": (gain_db, ".3f"),
        "driver_s21_db": (driver_s21_db, ".3f"),
        "cascade_db": (cascade_db, ".3f"),
        "op1db_dbm": (point.op1db_dbm, ".3f"),
        "cascade_alone_db": (fit.gain_db(fit.cascade(y_driver_alone, y_output)), ".3f"),
        "driver_gain_db": (fit.gain_db(y_driver), ".3f"),
        "output_gain_db": (fit.gain_db(y_output), ".3f"),
        "driver_saturation_ma": (driver_saturation * 1e3, ".3f"),
        "driver_knee_sharpness": (driver_sharpness, ".3f"),
        "driver_soft_saturation_ma": (driver_soft * 1e3, ".3f"),
        "driver_fit_rms_db": (driver_misfit, ".3f"),
        "output_saturation_ma": (output_saturation * 1e3, ".3f"),
        "output_knee_sharpness": (output_sharpness, ".3f"),
        "output_soft_saturation_ma": (output_soft * 1e3, ".3f"),
        "output_fit_rms_db": (output_misfit, ".3f"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not Path(folder).is_dir():
            raise MeasurementError("SIGNOFF_DIR is not a folder")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        figures = measure(Path(folder))
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    for name, (value, form) in figures.items():
        if not np.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            sys.exit(2)
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    main()
