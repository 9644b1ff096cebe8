"""Network loss against HBM peak over the size of the drawn pad diodes, on the extracted block."""
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

LOSS_BUDGET_DB = 2.2
NETWORK_ROW_DB = 2.5
HBM_LIMIT_V = 3.0
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
L_N_COARSE_PH = np.arange(16.0, 72.01, 4.0)   # at tt
L_N_FINE_STEP_PH = 1.0                          # two steps either side, every corner
PARALLEL_RUNS = 2

# Each scale keeps four D_N rows and two D_P rows and scales their fingers,
# an even count each. The rows of the layout script stop at 50 pmos fingers.
SCALES = (0.25, 0.5, 0.75, 1.0, 1.08)

# The smaller copies would stop at the cut rule of the claimed level, so each
# copy draws with the rule taken at this level. The copies are not the product.
COPY_RULE_KV = 0.1

COPIED = ("layout", "spice", "benches", "signoff", "rf", "tests/faults", "Makefile")
NMOS_ROW = re.compile(r"^NMOS_FINGERS = \(([\d, ]+)\)", re.MULTILINE)
PMOS_ROW = re.compile(r"^PMOS_FINGERS = \(([\d, ]+)\)", re.MULTILINE)
RULE = re.compile(r"^HBM_KV = [\d.]+", re.MULTILINE)
DIODE = re.compile(r"^(XD[pn])(\d+) (\S+ \S+ \S+ \S+ \S+) w=([\d.]+)u (l=\S+) ng=(\d+)", re.MULTILINE)
WIDTH = re.compile(r"^let (width_d[pn]) = [\d.]+", re.MULTILINE)
FIGURE = re.compile(r"^\S+ (\S+)(?: l_n=(\S+)p)?: (.*)$", re.MULTILINE)


def rows(text, pattern):
    match = pattern.search(text)
    if not match:
        raise RuntimeError(f"no {pattern.pattern} in layout/pad_protection.py")
    return [int(value) for value in match.group(1).split(",") if value.strip()]


def even(value):
    return max(2, 2 * round(value / 2))


def scaled_copy(scale, workdir):
    """A copy of the project's sources with the rows of every diode scaled, drawn and ready to extract."""
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        target = workdir / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)

    script = (workdir / "layout" / "pad_protection.py").read_text()
    nmos = [even(count * scale) for count in rows(script, NMOS_ROW)]
    pmos = [even(count * scale) for count in rows(script, PMOS_ROW)]
    script = NMOS_ROW.sub(f"NMOS_FINGERS = ({', '.join(map(str, nmos))})", script)
    script = PMOS_ROW.sub(f"PMOS_FINGERS = ({', '.join(map(str, pmos))})", script)
    script = RULE.sub(f"HBM_KV = {COPY_RULE_KV:g}", script)
    (workdir / "layout" / "pad_protection.py").write_text(script)

    schematic = (workdir / "spice" / "pad_protection.sp").read_text()
    counts = {"XDn": iter(nmos), "XDp": iter(pmos)}
    widths = {"width_dn": 0.0, "width_dp": 0.0}

    def resize(match):
        fingers = next(counts[match.group(1)])
        finger = float(match.group(4)) / int(match.group(6))
        widths["width_" + match.group(1)[1:].lower()] += finger * fingers
        return f"{match.group(1)}{match.group(2)} {match.group(3)} w={finger * fingers:g}u {match.group(5)} ng={fingers}"

    schematic = DIODE.sub(resize, schematic)
    (workdir / "spice" / "pad_protection.sp").write_text(schematic)
    bench = (workdir / "benches" / "hbm.sp").read_text()
    bench = WIDTH.sub(lambda match: f"let {match.group(1)} = {widths[match.group(1)]:g}", bench)
    (workdir / "benches" / "hbm.sp").write_text(bench)

    run(["make", "-s", "gds-pad_protection"], workdir)
    return nmos, pmos, widths


def run(command, workdir):
    result = subprocess.run(command, cwd=workdir, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (workdir / "sweep.log").open("a").write(f"$ {' '.join(command)}\n{result.stdout}\n")
    return result.stdout


def figures(log, bench):
    """Figures of each printed run, keyed by (corner, L_N in pH or None)."""
    found = {}
    for corner, l_n, values in FIGURE.findall(log):
        pairs = dict(item.split("=", 1) for item in values.split(", ") if "=" in item)
        found[(corner, float(l_n) if l_n else None)] = {key: float(value.split()[0]) for key, value in pairs.items()}
    if not found:
        raise RuntimeError(f"no {bench} figures in the log")
    return found


def wiring_ff(workdir):
    run(["signoff", "extract", "signoff/pad_protection.toml", "pad_protection"], workdir)
    text = (workdir / "build" / "extracted" / "pad_protection.spice").read_text()
    total = 0.0
    for first, second, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)", text, re.MULTILINE):
        if "pad" in (first, second) and {first, second} & {"vss", "vcc"}:
            total += float(value)
    return total * 1e15


def network_losses(workdir, corners, values):
    """Loss of each corner (rows) at each L_N (columns), two corners at a time."""
    text = ",".join(f"{value:g}p" for value in values)

    def one(corner):
        log = run(["signoff", "sim", "signoff/pad_protection.toml", "network", "--corner", corner,
                   "--at", f"l_n={text}", "--out", f"build/sweep/{corner}"], workdir)
        found = figures(log, "network")
        return [found[(corner, float(value))]["loss_db"] for value in values]

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return np.array(list(pool.map(one, corners)))


def scale_point(scale, base):
    workdir = base / f"scale_{scale:g}"
    nmos, pmos, widths = scaled_copy(scale, workdir)
    if not (workdir / "build" / "gds" / "pad_protection.gds").is_file():
        raise RuntimeError(f"scale {scale:g}: no GDS, see {workdir / 'sweep.log'}")
    wiring = wiring_ff(workdir)
    coarse = network_losses(workdir, ("tt",), L_N_COARSE_PH)[0]
    centre = L_N_COARSE_PH[int(np.argmin(coarse))]
    fine = centre + L_N_FINE_STEP_PH * np.arange(-2, 3)
    losses = network_losses(workdir, CORNERS, fine)
    worst = losses.max(axis=0)
    pick = int(np.argmin(worst))
    l_n = fine[pick]
    log = run(["signoff", "sim", "signoff/pa_driver.toml", "hbm", "--corner", "tt", "--at", f"l_n={l_n:g}p",
               "--out", "build/sweep/hbm"], workdir)
    hbm = figures(log, "hbm")[("tt", l_n)]
    point = {"scale": scale, "nmos": nmos, "pmos": pmos, "width_dn": widths["width_dn"], "width_dp": widths["width_dp"],
             "wiring_ff": wiring, "l_n_ph": l_n, "losses": losses[:, pick], "worst": worst[pick],
             **{key: hbm[key] for key in ("pd_peak_v", "ns_peak_v", "pd_peak_v_0p25kv", "ns_peak_v_0p25kv")}}
    print(row(point), flush=True)
    return point


HEADER = ("# scale  D_N_um  D_P_um  pad_fF  L_N_pH  " + " ".join(f"{corner:>9}" for corner in CORNERS)
          + "   worst  PD_2kV  NS_2kV  PD_0p25  NS_0p25")


def row(point):
    return (f"{point['scale']:7.2f} {point['width_dn']:7.0f} {point['width_dp']:7.0f} {point['wiring_ff']:7.1f} "
            f"{point['l_n_ph']:7.1f}  " + " ".join(f"{value:9.3f}" for value in point["losses"])
            + f" {point['worst']:7.3f} {point['pd_peak_v']:7.2f} {point['ns_peak_v']:7.2f}"
            f" {point['pd_peak_v_0p25kv']:8.2f} {point['ns_peak_v_0p25kv']:8.2f}")


def plot(table, out):
    """Draw the worst-corner loss against the 0.25 kV and 2 kV pad peaks from the sweep table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(table, comments="#", ndmin=2)
    if data.shape[1] != 15 or len(data) < 2:
        raise RuntimeError(f"{table}: expected at least two rows of 15 columns")
    scale, worst = data[:, 0], data[:, 10]
    figure, axis = plt.subplots(figsize=(6, 3.8), dpi=80)
    for column, style, label in ((11, "o-", "2 kV, PD"), (12, "s-", "2 kV, NS"),
                                 (13, "o--", "0.25 kV, PD"), (14, "s--", "0.25 kV, NS")):
        axis.plot(data[:, column], worst, style, label=label)
    for x, y, size in zip(data[:, 13], worst, scale):
        axis.annotate(f"{size:g}x", (x, y), textcoords="offset points", xytext=(4, -3), fontsize=7)
    axis.axvline(HBM_LIMIT_V, color="black", linestyle=":", linewidth=1, label="3.0 V rating")
    axis.axhline(LOSS_BUDGET_DB, color="grey", linestyle="--", linewidth=1, label="loss aim")
    axis.axhline(NETWORK_ROW_DB, color="grey", linestyle=":", linewidth=1, label="network loss row")
    axis.set_xlabel("HBM peak pad voltage at tt (V)")
    axis.set_ylabel("worst-corner network loss (dB)")
    axis.set_xlim(0, None)
    axis.set_ylim(0, None)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sizing" / "diode_scale"))
    parser.add_argument("--table", default=str(ROOT / "build" / "sizing" / "diode_tradeoff.txt"))
    parser.add_argument("--scale", action="store_true", help="draw, extract and simulate every scale")
    parser.add_argument("--plot", help="draw the table as this PNG; makes doc/diode_tradeoff.png")
    args = parser.parse_args()
    if not (args.scale or args.plot):
        parser.error("give --scale, --plot or both")
    if args.scale:
        base = Path(args.workdir)
        base.mkdir(parents=True, exist_ok=True)
        print(HEADER, flush=True)
        points = [scale_point(scale, base) for scale in SCALES]
        lines = ["# drawn rows scaled, extracted, L_N retuned for the least worst-corner loss, "
                 "hbm at tt with the whole driver", HEADER] + [row(point) for point in points]
        Path(args.table).parent.mkdir(parents=True, exist_ok=True)
        Path(args.table).write_text("\n".join(lines) + "\n")
    if args.plot:
        plot(args.table, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
