import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.linearity import am_am, intercept
from model.tones import (PORT_OHM, available_power_dbm, emf_of, load_power_dbm, phase_deg, phasors,
                         read_columns, read_figures)
from rf import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "pa_driver.osdi"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
MODEL_NAME = "pa_driver_fit"

CENTRE_HZ = 60e9
STEPS_PER_PERIOD = 64  # simulator step limit, of the highest tone's period

# AM-AM
AMAM_LEVELS_DBM = np.arange(-30.0, 16.0, 1.0)
SETTLE_PERIODS = 60  # 1 ns at 60 GHz
WINDOW_PERIODS = 30
SETTLED_DB = 0.01  # the window before the last must agree this well
SETTLED_DEG = 0.1

# TWO TONES
SPACING_HZ = 100e6
TONE_OFFSETS_DB = (-35.0, -30.0, -25.0, -20.0)  # per tone, from the input 1 dB point
TONE_SETTLE_S = 1e-9
TONE_WINDOW_S = 20e-9  # two beat periods: 59.95 and 60.05 GHz are whole cycles only over 20 ns
TONE_STEPS_PER_PERIOD = 256  # at 64 the integration error put a floor near -82 dBc under the products

# BAND
BAND_HZ = np.linspace(57e9, 64e9, 15)
BAND_SMALL_DBM = -30.0
AC_POINTS = 141  # 50 MHz steps across the band

# Known harmless lines of an ngspice log. Every other warning is reported.
HARMLESS = (
    re.compile(r"^Note: No compatibility mode selected!"),
    re.compile(r"^Note: Simulation executed from \.control section"),
)
TROUBLE = re.compile(r"error|warning|nan|vmax|timestep too small|singular|abort", re.IGNORECASE)


# MODEL CARD
def check_card(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"model card {path}: missing")
    text = path.read_text()
    if not re.search(rf"^\s*\.model\s+{MODEL_NAME}\s+pa_driver_model\b", text,
                     re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"model card {path}: no '.model {MODEL_NAME} pa_driver_model' line")
    return path


def find_card(run_folder, corner):
    """The model testbench's card for one corner, from a signoff run folder."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise MeasurementError(
            f"no model testbench run in {run_folder}: run `signoff sim signoff/pa_driver.toml model "
            f"--corner {corner} --out {run_folder}` or give a card with MODEL_CARD")
    cards = [path for path in sorted(run_folder.glob("**/model_card.sp"))
             if corner in path.relative_to(run_folder).parts]
    if not cards:
        raise MeasurementError(f"no model_card.sp for {corner} under {run_folder}")
    if len(cards) > 1:
        listed = ", ".join(str(card) for card in cards)
        raise MeasurementError(f"{len(cards)} cards for {corner} under {run_folder}: {listed}")
    return check_card(cards[0])


# NGSPICE
def deck_head(title, card, sources):
    return "\n".join([
        title,
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".include {Path(card).resolve()}",
        *sources,
        f"rs src rfin {PORT_OHM:g}",
        f"n1 rfin pad 0 {MODEL_NAME}",
        f"rl pad 0 {PORT_OHM:g}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ])


def tran_line(highest_hz, stop_s, save_from_s, steps_per_period=STEPS_PER_PERIOD):
    # Saving starts a little early, because ngspice's first saved point falls after tstart.
    step = 1 / highest_hz / steps_per_period
    return f"tran {step:.9e} {stop_s:.9e} {0.9 * save_from_s:.9e} {step:.9e}"


def require_end(time, stop, name):
    """A transient that stopped early still leaves a record."""
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{name}: record ends at {time[-1] * 1e9:.4f} ns, "
                               f"before {stop * 1e9:.4f} ns")


def log_trouble(text):
    return [line.strip() for line in text.splitlines()
            if TROUBLE.search(line) and not any(rule.search(line.strip()) for rule in HARMLESS)]


def simulate(folder, name, text):
    """Run one deck in folder, and return the warnings of its log."""
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: missing, run `make model`")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log.write_text(result.stdout + result.stderr)
    trouble = log_trouble(log.read_text())
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    return trouble


def single_tone(folder, name, card, runs, settle_periods=SETTLE_PERIODS,
                window_periods=WINDOW_PERIODS):
    """Output power and phase of the fundamental for (frequency, available power) runs.

    The last window is compared with the one before it, and a run whose
    output still moves between them fails.
    """
    if settle_periods < window_periods:
        raise MeasurementError("the settling time must hold the comparison window")
    lines = [deck_head(f"{name} of the behavioural model", card,
                       ["vs src 0 dc 0 sin(0 1m 60g)"])]
    for index, (frequency, power) in enumerate(runs):
        period = 1 / frequency
        stop = (settle_periods + window_periods) * period
        lines += [f"alter @vs[sin] = [ 0 {emf_of(power):.9e} {frequency:.9e} ]",
                  tran_line(frequency, stop, (settle_periods - window_periods) * period),
                  f"wrdata {name}_{index:03d}.dat v(src) v(pad)"]
    warnings = simulate(folder, name, "\n".join(lines))

    rows = []
    for index, (frequency, power) in enumerate(runs):
        time, columns = read_columns(folder / f"{name}_{index:03d}.dat", ["v(src)", "v(pad)"])
        window = window_periods / frequency
        require_end(time, (settle_periods + window_periods) / frequency, f"{name} run {index}")
        source, = phasors(time, columns["v(src)"], [frequency], window)
        output, = phasors(time, columns["v(pad)"], [frequency], window)
        earlier, = phasors(time, columns["v(pad)"], [frequency], window, end=time[-1] - window)
        drift_db = abs(float(load_power_dbm(output) - load_power_dbm(earlier)))
        drift_deg = abs(float(phase_deg(output, earlier)))
        if drift_db > SETTLED_DB or drift_deg > SETTLED_DEG:
            raise MeasurementError(f"{name} run {index}: not settled, the last two windows differ "
                                   f"by {drift_db:.4f} dB and {drift_deg:.3f} deg")
        if abs(available_power_dbm(abs(source)) - power) > 0.01:
            raise MeasurementError(f"{name} run {index}: the source made "
                                   f"{available_power_dbm(abs(source)):.3f} dBm, not {power:.3f}")
        rows.append({"frequency_ghz": frequency / 1e9, "input_dbm": power,
                     "output_dbm": float(load_power_dbm(output)),
                     "phase_deg": float(phase_deg(output, source))})
    return rows, warnings


# RECORDS
def run_amam(folder, card):
    rows, warnings = single_tone(folder, "amam", card,
                                 [(CENTRE_HZ, float(level)) for level in AMAM_LEVELS_DBM])
    result = am_am([row["input_dbm"] for row in rows], [row["output_dbm"] for row in rows],
                   [row["phase_deg"] for row in rows])
    figures = {
        "gain_small_db": result.gain_small_db,
        "op1db_dbm": result.op1db_dbm,
        "ip1db_dbm": result.ip1db_dbm,
        "psat_dbm": result.psat_dbm,
        "overdrive_db": result.overdrive_db,
        "am_pm_p1db_deg": result.am_pm_p1db_deg,
        "am_pm_max_deg": result.am_pm_max_deg,
    }
    return figures, {"levels": rows}, warnings


def run_ip3(folder, card, amam_figures):
    low, high = CENTRE_HZ - SPACING_HZ / 2, CENTRE_HZ + SPACING_HZ / 2
    products = [2 * low - high, low, high, 2 * high - low]
    levels = [amam_figures["ip1db_dbm"] + offset for offset in TONE_OFFSETS_DB]

    lines = [deck_head("two tones into the behavioural model", card,
                       [f"vs1 src tone 0 sin(0 1m {low:.9e})", f"vs2 tone 0 0 sin(0 1m {high:.9e})"])]
    for index, level in enumerate(levels):
        amplitude = emf_of(level)
        lines += [f"alter @vs1[sin] = [ 0 {amplitude:.9e} {low:.9e} ]",
                  f"alter @vs2[sin] = [ 0 {amplitude:.9e} {high:.9e} ]",
                  tran_line(max(products), TONE_SETTLE_S + TONE_WINDOW_S, TONE_SETTLE_S,
                            TONE_STEPS_PER_PERIOD),
                  f"wrdata ip3_{index:03d}.dat v(src) v(pad)"]
    warnings = simulate(folder, "ip3", "\n".join(lines))

    rows = []
    for index, level in enumerate(levels):
        time, columns = read_columns(folder / f"ip3_{index:03d}.dat", ["v(src)", "v(pad)"])
        require_end(time, TONE_SETTLE_S + TONE_WINDOW_S, f"two-tone run {index}")
        source = phasors(time, columns["v(src)"], [low, high], TONE_WINDOW_S)
        for tone in source:
            if abs(available_power_dbm(abs(tone)) - level) > 0.01:
                raise MeasurementError(f"two-tone run {index}: a tone of "
                                       f"{available_power_dbm(abs(tone)):.3f} dBm, not {level:.3f}")
        lower, first, second, upper = load_power_dbm(
            phasors(time, columns["v(pad)"], products, TONE_WINDOW_S))
        rows.append({"input_dbm": level, "tone_low_dbm": float(first), "tone_high_dbm": float(second),
                     "im3_lower_dbm": float(lower), "im3_upper_dbm": float(upper)})

    # Mean tone power in watts, so that a lopsided pair does not bias the line.
    tone = [10 * np.log10((10 ** (row["tone_low_dbm"] / 10) + 10 ** (row["tone_high_dbm"] / 10)) / 2)
            for row in rows]
    result = intercept(levels, tone, [row["im3_lower_dbm"] for row in rows],
                       [row["im3_upper_dbm"] for row in rows])
    figures = {
        "oip3_dbm": result.oip3_dbm,
        "iip3_dbm": result.iip3_dbm,
        "oip3_lower_dbm": result.oip3_lower_dbm,
        "oip3_upper_dbm": result.oip3_upper_dbm,
        "fundamental_slope": result.fundamental_slope,
        "im3_slope_lower": result.im3_slope_lower,
        "im3_slope_upper": result.im3_slope_upper,
        "slope_ok": float(result.slope_ok),
        "oip3_minus_op1db_db": result.oip3_dbm - amam_figures["op1db_dbm"],
    }
    return figures, {"levels": rows, "tone_hz": products}, warnings


def run_ac(folder, card):
    lines = [deck_head("small-signal gain of the behavioural model", card,
                       ["vs src 0 dc 0 ac 1"]),
             f"ac lin {AC_POINTS} {BAND_HZ[0]:.6e} {BAND_HZ[-1]:.6e}",
             "let s21 = 2*v(pad)/v(src)",
             "let s11 = (v(rfin)/(v(src)-v(rfin)) - 1)/(v(rfin)/(v(src)-v(rfin)) + 1)",
             "let s21_re = real(s21)", "let s21_im = imag(s21)",
             "let s11_re = real(s11)", "let s11_im = imag(s11)",
             "wrdata ac.dat s21_re s21_im s11_re s11_im"]
    warnings = simulate(folder, "ac", "\n".join(lines))
    frequency, columns = read_columns(folder / "ac.dat",
                                      ["s21_re", "s21_im", "s11_re", "s11_im"], scale="frequency")
    if frequency.size != AC_POINTS:
        raise MeasurementError(f"ac.dat: {frequency.size} points, expected {AC_POINTS}")
    s21 = columns["s21_re"] + 1j * columns["s21_im"]
    s11 = columns["s11_re"] + 1j * columns["s11_im"]
    return frequency, s21, s11, warnings


def run_band(folder, card, amam_figures):
    compressed = amam_figures["ip1db_dbm"]
    runs = ([(float(frequency), BAND_SMALL_DBM) for frequency in BAND_HZ]
            + [(float(frequency), compressed) for frequency in BAND_HZ])
    rows, warnings = single_tone(folder, "band", card, runs)
    small, strong = rows[:len(BAND_HZ)], rows[len(BAND_HZ):]
    frequency, s21, s11, ac_warnings = run_ac(folder, card)

    gain_ac = 20 * np.log10(np.abs(s21))
    gain_at = np.interp(BAND_HZ, frequency, gain_ac)
    gain_tran = np.array([row["output_dbm"] - row["input_dbm"] for row in small])
    phase_ac = np.degrees(np.unwrap(np.angle(s21)))
    phase_tran = np.degrees(np.unwrap(np.radians([row["phase_deg"] for row in small])))
    phase_error = phase_tran - np.interp(BAND_HZ, frequency, phase_ac)
    phase_error = (phase_error + 180) % 360 - 180
    compression = np.array([a["output_dbm"] - a["input_dbm"] - b["output_dbm"] + b["input_dbm"]
                            for a, b in zip(small, strong)])
    centre = int(np.argmin(np.abs(BAND_HZ - CENTRE_HZ)))
    figures = {
        "gain_ac_60ghz_db": float(np.interp(CENTRE_HZ, frequency, gain_ac)),
        "gain_ac_min_db": float(gain_ac.min()),
        "gain_ac_max_db": float(gain_ac.max()),
        "s11_ac_max_db": float(20 * np.log10(np.abs(s11)).max()),
        "gain_tran_ac_error_db": float(np.max(np.abs(gain_tran - gain_at))),
        "phase_tran_ac_error_deg": float(np.max(np.abs(phase_error))),
        "pout_small_min_dbm": float(min(row["output_dbm"] for row in small)),
        "pout_p1db_min_dbm": float(min(row["output_dbm"] for row in strong)),
        "pout_p1db_max_dbm": float(max(row["output_dbm"] for row in strong)),
        "compression_60ghz_db": float(compression[centre]),
        "compression_band_max_db": float(compression.max()),
    }
    tables = {"small": small, "p1db": strong,
              "ac": {"frequency_ghz": (frequency / 1e9).tolist(), "gain_db": gain_ac.tolist(),
                     "s11_db": (20 * np.log10(np.abs(s11))).tolist()}}
    return figures, tables, warnings + ac_warnings


# OUTPUT
def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))


def plot(record, tables, figures, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if record == "band":
        figure, (axes, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    else:
        figure, axes = plt.subplots(figsize=(6.4, 4.0))
    if record == "amam":
        levels = tables["levels"]
        pin = [row["input_dbm"] for row in levels]
        phase = np.degrees(np.unwrap(np.radians([row["phase_deg"] for row in levels])))
        axes.plot(pin, [row["output_dbm"] for row in levels], "o-", markersize=3, label="output power")
        axes.axvline(figures["ip1db_dbm"], color="grey", linestyle=":", label="input 1 dB point")
        axes.set_xlabel("available input power at 60 GHz (dBm)")
        axes.set_ylabel("output power (dBm)")
        twin = axes.twinx()
        twin.plot(pin, phase - phase[0], "s--", color="tab:red", markersize=3, label="AM-PM")
        twin.set_ylabel("phase change (deg)", color="tab:red")
        axes.legend(loc="upper left")
    elif record == "ip3":
        levels = tables["levels"]
        pin = np.array([row["input_dbm"] for row in levels])
        axes.plot(pin, [row["tone_low_dbm"] for row in levels], "o", label="tone 59.95 GHz")
        axes.plot(pin, [row["im3_lower_dbm"] for row in levels], "v", label="IM3 59.85 GHz")
        axes.plot(pin, [row["im3_upper_dbm"] for row in levels], "^", label="IM3 60.15 GHz")
        line = np.linspace(pin[0], figures["iip3_dbm"] + 2, 50)
        fundamental_at = figures["oip3_dbm"] - figures["iip3_dbm"]
        axes.plot(line, line + fundamental_at, ":", color="grey")
        axes.plot(line, 3 * (line - figures["iip3_dbm"]) + figures["oip3_dbm"], ":", color="grey")
        axes.set_ylim(min(row["im3_lower_dbm"] for row in levels) - 5, figures["oip3_dbm"] + 5)
        axes.set_xlabel("available input power per tone (dBm)")
        axes.set_ylabel("output power (dBm)")
        axes.legend()
    else:
        for name, label in (("small", f"{BAND_SMALL_DBM:g} dBm in"),
                            ("p1db", f"{tables['p1db'][0]['input_dbm']:.1f} dBm in (60 GHz 1 dB point)")):
            rows = tables[name]
            frequency = [row["frequency_ghz"] for row in rows]
            axes.plot(frequency, [row["output_dbm"] for row in rows], "o-", markersize=3, label=label)
            lower.plot(frequency, [row["output_dbm"] - row["input_dbm"] for row in rows], "o",
                       markersize=3, label=f"transient, {label}")
        lower.plot(tables["ac"]["frequency_ghz"], tables["ac"]["gain_db"], color="black",
                   linewidth=1, label="small signal (.ac)")
        axes.set_ylabel("output power (dBm)")
        axes.legend(fontsize=8)
        lower.set_xlabel("frequency (GHz)")
        lower.set_ylabel("gain (dB)")
        lower.legend(fontsize=8)
        lower.grid(alpha=0.3)
    axes.grid(alpha=0.3)
    axes.set_title(f"behavioural model, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=["amam", "ip3", "band"])
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--card", help="a model card file, in place of the model testbench's")
    parser.add_argument("--run", help="signoff run folder of the model testbench, "
                        "build/model-card/CORNER if not given")
    parser.add_argument("--out", required=True, help="folder of the records")
    parser.add_argument("--figures", help="folder for the plot, the records folder if not given")
    options = parser.parse_args(arguments)

    try:
        run = options.run or f"build/model-card/{options.corner}"
        card = check_card(options.card) if options.card else find_card(run, options.corner)
        source = (f"card {options.card}" if options.card
                  else f"model testbench card {card}")
        out = Path(options.out)
        work = out / options.record
        work.mkdir(parents=True, exist_ok=True)

        if options.record == "amam":
            figures, tables, warnings = run_amam(work, card)
        else:
            amam_figures = read_figures(out / "amam.txt")
            for name in ("ip1db_dbm", "op1db_dbm"):
                if name not in amam_figures:
                    raise MeasurementError(f"{out / 'amam.txt'}: no {name}")
            runner = run_ip3 if options.record == "ip3" else run_band
            figures, tables, warnings = runner(work, card, amam_figures)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    write_figures(out / f"{options.record}.txt", figures)
    (out / f"{options.record}.json").write_text(json.dumps(
        {"corner": options.corner, "card": str(card), "source": source, "figures": figures,
         "tables": tables, "warnings": warnings}, indent=1))
    figures_folder = Path(options.figures) if options.figures else out
    figures_folder.mkdir(parents=True, exist_ok=True)
    plot(options.record, tables, figures, figures_folder / f"model_{options.record}.png",
         f"{options.corner}, {Path(card).name} ({'given' if options.card else 'model testbench'})")

    print(f"{options.record} at {options.corner} from {source}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for line in warnings:
        print(f"warning in the ngspice log: {line}")
    if options.record == "ip3" and not figures["slope_ok"]:
        print("error: the third-order products do not rise 3 dB per dB", file=sys.stderr)
        return 1
    return 1 if warnings else 0


if __name__ == "__main__":
    sys.exit(main())
