"""Datasheet plots doc/read_worst_corner.png, doc/butterfly_1v4.png and doc/offset_histogram.png.

Run as `python3 -m dingo.datasheet_plots` from the project root to simulate and plot (about
3.5 CPU-minutes), or with --replot to redraw from the runs already in build/plots/.
"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dingo.butterfly import lobe_squares, read_butterfly
from dingo.simulate import simulate
from dingo.sweep import SweepError, read_table

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/plots")
CONFIG = FOLDER / "plots.toml"
SCRIPT = "dingo/datasheet_plots.py"
# what the runs simulate, for the captions
SOURCES = ("cells", "benches", "signoff", "rtl", "layout")

# The read deck has no row, so it is added to a copy of the sign-off configuration.
READ_BENCH = """
# Waveforms for the datasheet, no row of their own
[[bench]]
name = "read_plot"
deck = "benches/read_plot.sp"
"""

READ_COLUMNS = ("time", "v(clk)", "v(rwl0)", "v(rwl1)", "v(rwl2)", "v(rbl0)", "v(rbl1)", "v(vref)",
                "v(sense_enable)", "v(data_out0)", "v(data_out1)")

# Measures of the read deck: word read, and the value that data_out0 and data_out1 take
READS = {
    "one_fall_a": (1, 0, 1), "two_rise_a": (1, 0, 1),
    "one_rise_b": (2, 1, 0), "two_fall_b": (2, 1, 0),
    "one_fall_c": (1, 0, 1), "two_rise_c": (1, 0, 1),
}
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+) targ=\s*([-+0-9.eE]+) trig=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class Run:
    """One signoff sim run that a plot is drawn from."""

    def __init__(self, key, bench, corner, at, samples, source):
        self.key = key
        self.bench = bench
        self.corner = corner
        self.at = at
        self.samples = samples
        self.source = source

    @property
    def out(self):
        return FOLDER / self.key

    def folders(self):
        return sorted((ROOT / self.out / "spec" / self.bench).glob("*/"))

    def describe(self):
        settings = ", ".join(f"{name} {values[0]:g}" for name, values in self.at)
        samples = f", {self.samples} samples" if self.samples else ""
        return f"signoff sim {self.bench} at {self.corner}, {settings}{samples}, {self.source}"


RUNS = {
    "read": Run("read", "read_plot", "ss", (("vdd", [1.62]), ("temp", [-40])), 0,
                "extracted column, schematic periphery"),
    "hold_snm": Run("hold_snm", "hold_snm", "sf", (("vdd", [1.4]), ("temp", [-40])), 30, "schematic cell"),
    "offset": Run("offset", "offset", "ff", (("temp", [125]),), 30, "extracted column"),
}


def write_config():
    text = (ROOT / "signoff/dingo_bank.toml").read_text()
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(text + READ_BENCH)


def run_all():
    write_config()
    for run in RUNS.values():
        print(f"running {run.describe()}", flush=True)
        simulate(CONFIG, [run.bench], [run.corner], run.out, at=run.at, samples=run.samples, root=ROOT)


def revision():
    """Commit and date of the runs, for the captions."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RuntimeError("git rev-parse failed, so the runs cannot be named")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True).stdout
    if changed.strip():
        # Each line is "XY path"; a strip of the whole text would cut the first line's X.
        paths = [line[3:] for line in changed.splitlines() if line.strip()]
        return f"working tree of {commit.stdout.strip()} with changes to {', '.join(paths)}"
    return f"working tree of {commit.stdout.strip()}"


def run_date(run):
    stamps = [path.stat().st_mtime for path in (ROOT / run.out / "spec").rglob("run.log")]
    if not stamps:
        raise SweepError(f"{run.out}: no run.log, so the run did not happen")
    return datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d")


def caption(run, revision_name):
    return f"{run.describe()}\n{revision_name}, {run_date(run)}, drawn by {SCRIPT}"


def slowest_read(log):
    """The read with the latest data_out edge, as (clock edge, access, word, bits read)."""
    found = {}
    for name, access, _, edge in MEASURE.findall(log.read_text(errors="replace")):
        if name in READS:
            if name in found:
                raise SweepError(f"{log}: {name} printed twice")
            found[name] = (float(edge), float(access))
    missing = sorted(set(READS) - set(found))
    if missing:
        raise SweepError(f"{log}: no result for {', '.join(missing)}, so a read failed")
    name = max(found, key=lambda key: found[key][1])
    word, bit0, bit1 = READS[name]
    return found[name][0], found[name][1], word, (bit0, bit1)


def plot_read(pyplot, run, revision_name):
    folders = run.folders()
    if len(folders) != 1:
        raise SweepError(f"{run.out}: {len(folders)} runs of {run.bench}, expected one")
    table = read_table(folders[0] / "read_plot.dat", READ_COLUMNS)
    edge, access, word, bits = slowest_read(folders[0] / "run.log")
    supply = table["v(rbl0)"][0]

    time = table["time"]
    window = (time >= edge - 1e-9) & (time <= edge + 6e-9)
    shown = (time[window] - edge) * 1e9

    figure, (logic, analog) = pyplot.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    logic.plot(shown, table["v(clk)"][window], color="black", linewidth=1, label="clk")
    logic.plot(shown, table[f"v(rwl{word})"][window], color="tab:green", linewidth=1, label=f"rwl{word}")
    logic.plot(shown, table["v(sense_enable)"][window], color="tab:purple", linewidth=1, label="sense_enable")
    logic.plot(shown, table["v(data_out0)"][window], color="tab:red", linewidth=1, label="data_out0")
    logic.plot(shown, table["v(data_out1)"][window], color="tab:blue", linewidth=1, label="data_out1")
    logic.axvline(access * 1e9, color="grey", linestyle=":", linewidth=1)
    logic.annotate(f"access {access * 1e9:.2f} ns", (access * 1e9, supply * 0.5), xytext=(6, 0),
                   textcoords="offset points", fontsize=8, va="center")
    logic.set_ylabel("V", fontsize=8)
    logic.legend(fontsize=7, loc="upper left", ncol=5, frameon=False, bbox_to_anchor=(0, 1.18))

    analog.plot(shown, table["v(rbl0)"][window], color="tab:red", linewidth=1, label=f"rbl0 (column 0 reads a {bits[0]})")
    analog.plot(shown, table["v(rbl1)"][window], color="tab:blue", linewidth=1, label=f"rbl1 (column 1 reads a {bits[1]})")
    analog.plot(shown, table["v(vref)"][window], color="grey", linestyle="--", linewidth=1, label="vref")
    analog.plot(shown, table["v(sense_enable)"][window], color="tab:purple", linewidth=0.6, alpha=0.5,
                label="sense_enable")
    analog.set_ylabel("V", fontsize=8)
    analog.set_xlabel("time after the rising clock edge at the pin (ns)", fontsize=8)
    analog.legend(fontsize=7, loc="lower left", frameon=False)

    for axis in (logic, analog):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"Read of word {word} at ss, -40 C, 1.62 V, the slowest access of the read sequence",
                    fontsize=10)
    figure.text(0.01, 0.01, caption(run, revision_name), fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(ROOT / "doc/read_worst_corner.png")
    pyplot.close(figure)
    return access, word


def plot_butterfly(pyplot, run, revision_name):
    folders = run.folders()
    if len(folders) != run.samples:
        raise SweepError(f"{run.out}: {len(folders)} samples of {run.bench}, expected {run.samples}")
    curves = []
    for folder in folders:
        q_table, qb_table, supply = read_butterfly(folder)
        squares = lobe_squares(q_table["v(xdut.q)"], q_table["v(xdut.qb)"], qb_table["v(xdut.qb)"],
                               qb_table["v(xdut.q)"], supply)
        curves.append((min(squares), squares, q_table, qb_table, supply))
    curves.sort(key=lambda curve: curve[0])
    state0 = np.array([curve[1][0] for curve in curves]) * 1e3
    state1 = np.array([curve[1][1] for curve in curves]) * 1e3

    figure, (axis, side) = pyplot.subplots(1, 2, figsize=(8, 5), dpi=100, gridspec_kw={"width_ratios": (1.4, 1)})
    side.axis("off")
    for _, _, q_table, qb_table, _ in curves[1:]:
        axis.plot(q_table["v(xdut.q)"], q_table["v(xdut.qb)"], color="tab:blue", linewidth=0.4, alpha=0.35)
        axis.plot(qb_table["v(xdut.q)"], qb_table["v(xdut.qb)"], color="tab:red", linewidth=0.4, alpha=0.35)
    _, worst, q_table, qb_table, supply = curves[0]
    axis.plot(q_table["v(xdut.q)"], q_table["v(xdut.qb)"], color="tab:blue", linewidth=1.4,
              label="qb against forced q")
    axis.plot(qb_table["v(xdut.q)"], qb_table["v(xdut.qb)"], color="tab:red", linewidth=1.4,
              label="q against forced qb")
    axis.set_xlim(0, supply)
    axis.set_ylim(0, supply)
    axis.set_aspect("equal")
    axis.set_xlabel("q (V)", fontsize=8)
    axis.set_ylabel("qb (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right", frameon=False)
    summary = (f"{len(curves)} samples, the one with the smallest lobe bold\n"
               f"hold SNM, q low: mean {state0.mean():.1f} mV, sigma {state0.std(ddof=1):.1f} mV\n"
               f"hold SNM, q high: mean {state1.mean():.1f} mV, sigma {state1.std(ddof=1):.1f} mV\n"
               f"bold sample: q low {worst[0] * 1e3:.1f} / q high {worst[1] * 1e3:.1f} mV")
    side.text(0.0, 0.5, summary, transform=side.transAxes, fontsize=8, va="center")
    figure.suptitle("Hold butterfly of the bitcell at 1.4 V, sf, -40 C, the corner of the smallest hold SNM",
                    fontsize=10)
    figure.text(0.01, 0.01, caption(run, revision_name), fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(ROOT / "doc/butterfly_1v4.png")
    pyplot.close(figure)
    return state0, state1


OFFSET = re.compile(r"^\s*offset_mv\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def plot_offset(pyplot, run, revision_name):
    folders = run.folders()
    if len(folders) != run.samples:
        raise SweepError(f"{run.out}: {len(folders)} samples of {run.bench}, expected {run.samples}")
    offsets = []
    for folder in folders:
        found = OFFSET.findall((folder / "run.log").read_text(errors="replace"))
        if len(found) != 1:
            raise SweepError(f"{folder}/run.log: {len(found)} offset_mv lines, expected one")
        offsets.append(float(found[0]))
    offsets = np.array(offsets)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)

    figure, axis = pyplot.subplots(figsize=(8, 5), dpi=100)
    axis.hist(offsets, bins=np.arange(-20, 20.5, 2), color="tab:blue", alpha=0.7, edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1)
    for sign in (-1, 1):
        axis.axvline(mean + sign * 5 * sigma, color="grey", linestyle=":", linewidth=1)
    axis.text(0.02, 0.95, f"{len(offsets)} samples\nmean {mean:.2f} mV\nsigma {sigma:.2f} mV "
              f"(limit 8 mV, stretch 5 mV)\ndotted: mean and five sigma",
              transform=axis.transAxes, fontsize=8, va="top")
    axis.set_xlabel("sense latch input offset, kick included (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    figure.suptitle("Sense latch offset at ff, 125 C, the corner of the largest sigma", fontsize=10)
    figure.text(0.01, 0.01, caption(run, revision_name), fontsize=6.5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(ROOT / "doc/offset_histogram.png")
    pyplot.close(figure)
    return mean, sigma


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--replot", action="store_true", help="redraw from the runs in build/plots/")
    arguments = parser.parse_args(argv[1:])

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        if not arguments.replot:
            run_all()
        revision_name = revision()
        access, word = plot_read(pyplot, RUNS["read"], revision_name)
        state0, state1 = plot_butterfly(pyplot, RUNS["hold_snm"], revision_name)
        mean, sigma = plot_offset(pyplot, RUNS["offset"], revision_name)
    except (SweepError, RuntimeError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"read of word {word} at ss, -40 C, 1.62 V: access {access * 1e9:.3f} ns")
    print(f"hold SNM at sf, -40 C, 1.4 V: q low {state0.mean():.1f} / {state0.std(ddof=1):.1f} mV, "
          f"q high {state1.mean():.1f} / {state1.std(ddof=1):.1f} mV (mean / sigma)")
    print(f"offset at ff, 125 C: mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
