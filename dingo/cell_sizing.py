"""Bitcell size sweeps against cell ratio and pull-up ratio, their tables in doc/cell_sizing.md and their plots doc/cell_sizing_*.png.

Run as `python3 -m dingo.cell_sizing` (make cell-sizing), or with --replot to redraw the tables
and plots from the last run's results.
"""

import argparse
import datetime
import json
import os
import sys
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from dingo.simulate import cpu_seconds, rows_of, simulate

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/corners/sizing")
CONFIG = FOLDER / "corners_sizing.toml"
RESULTS = FOLDER / "results.json"
DOC = Path("doc/cell_sizing.md")
TABLES_START = "<!-- sweep tables, written by make cell-sizing (dingo/cell_sizing.py) -->"
TABLES_END = "<!-- end of sweep tables -->"

# Source and drain of a one-contact device, as drawn for every device in cells/
DIFFUSION = 0.29
HOLD_SUPPLY = 1.4


@dataclass(frozen=True)
class Device:
    width: float
    length: float

    def ratio(self):
        return self.width / self.length

    def line(self, name, drain, gate, source, bulk, model):
        area = _um(self.width * DIFFUSION)
        perimeter = _um(2 * (self.width + DIFFUSION))
        return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={_um(self.width)} l={_um(self.length)} "
                f"ad={area} as={area} pd={perimeter} ps={perimeter} nf=1")

    def text(self):
        return f"{_um(self.width)}/{_um(self.length)}"


@dataclass(frozen=True)
class Sizes:
    pull_down: Device
    access: Device
    pull_up: Device
    read: Device

    def cell_ratio(self):
        return self.pull_down.ratio() / self.access.ratio()

    def pull_up_ratio(self):
        return self.pull_up.ratio() / self.access.ratio()

    def name(self):
        return "_".join(f"{part[0]}{_um(device.width)}x{_um(device.length)}"
                        for part, device in zip(("d", "a", "u", "r"), (self.pull_down, self.access, self.pull_up, self.read)))


PRESENT = Sizes(pull_down=Device(0.84, 0.3), access=Device(0.84, 0.3), pull_up=Device(0.84, 0.17), read=Device(1.68, 0.15))


@dataclass(frozen=True)
class Sweep:
    key: str
    title: str
    ratio: str
    varied: str
    axis: str
    points: tuple


SWEEPS = (
    Sweep("cell_ratio", "Cell ratio", "cell_ratio", "pull_down", "cell ratio (pull-down width at 0.3 um)",
          tuple(replace(PRESENT, pull_down=Device(width, 0.3)) for width in (0.42, 0.55, 0.64, 0.84, 1.05, 1.26, 1.68))),
    Sweep("pull_up_ratio", "Pull-up ratio", "pull_up_ratio", "pull_up", "pull-up ratio (pull-up width at 0.17 um)",
          tuple(replace(PRESENT, pull_up=Device(width, 0.17)) for width in (0.42, 0.55, 0.63, 0.84, 1.05, 1.26, 1.68))),
)


@dataclass(frozen=True)
class Figure:
    bench: str
    title: str
    corners: tuple
    names: tuple
    states: tuple
    supply: float = None


# The corners that bound each figure over the sign-off's corners and temperature ends. sf at
# -40 C is added to retention because it bounds the figure as soon as the pull-up is longer.
FIGURES = (
    Figure("hold_snm", "Hold SNM", (("sf", -40), ("ss", -40)), ("snm_state0_mv", "snm_state1_mv"), ("q low", "q high"), HOLD_SUPPLY),
    Figure("write_margin", "Write margin", (("fs", 125), ("sf", 125)), ("margin_write0_mv", "margin_write1_mv"), ("write 0", "write 1"), HOLD_SUPPLY),
    Figure("retention", "Retention voltage", (("fs", -40), ("fs", 125), ("sf", -40)), ("drv_state0_mv", "drv_state1_mv"), ("q low", "q high")),
)


def netlist(sizes, origin):
    pull_down, access, pull_up, read = sizes.pull_down, sizes.access, sizes.pull_up, sizes.read
    lines = [
        f"* dingo-bank 8T bitcell, size variant {sizes.name()}",
        f"* written by {origin}",
        ".subckt bitcell wwl rwl wbl wblb rbl vdd vss",
        pull_up.line("XPUL", "q", "qb", "vdd", "vdd", "pfet_01v8"),
        pull_up.line("XPUR", "qb", "q", "vdd", "vdd", "pfet_01v8"),
        pull_down.line("XPDL", "q", "qb", "vss", "vss", "nfet_01v8"),
        pull_down.line("XPDR", "qb", "q", "vss", "vss", "nfet_01v8"),
        access.line("XAXL", "wbl", "wwl", "q", "vss", "nfet_01v8"),
        access.line("XAXR", "wblb", "wwl", "qb", "vss", "nfet_01v8"),
        read.line("XRD", "rstack", "qb", "vss", "vss", "nfet_01v8"),
        read.line("XRA", "rbl", "rwl", "rstack", "vss", "nfet_01v8"),
        ".ends bitcell",
    ]
    return "\n".join(lines) + "\n"


def write_variant(sizes, folder, origin="dingo/cell_sizing.py"):
    """Write one size variant's bitcell.spice under folder/NAME and return NAME."""
    path = ROOT / folder / sizes.name() / "bitcell.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sizes, origin))
    return sizes.name()


def write_config(path, folder):
    """A private configuration with the sign-off's cell benches and a variant of the bitcell."""
    with open(ROOT / "signoff/dingo_bank.toml", "rb") as file:
        benches = {bench["name"]: bench for bench in tomllib.load(file)["bench"]}
    lines = [
        "# bitcell size variants on the sign-off's cell benches, written by dingo/cell_sizing.py",
        'kind = "models"',
        'kit = "sky130"',
        "",
        "[vars]",
        f'variant = "{PRESENT.name()}"',
        "",
        "[models]",
        'no_liberty = "bitcell size sweeps, judged by no row"',
    ]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        lines += ["", "[[corner]]", f'name = "{process}"', f'process = "{process}"', f"vdd = {HOLD_SUPPLY}", "temp = 27"]
    lines += ["", "[library]", 'cells = ["bitcell"]', 'schematic = "cells/{cell}.spice"',
              "", "[[cell]]", 'name = "bitcell"', f'schematic = "{folder}/$variant/bitcell.spice"']
    for figure in FIGURES:
        bench = benches[figure.bench]
        lines += ["", "[[bench]]", f'name = "{bench["name"]}"', f'deck = "{bench["deck"]}"', f'post = "{bench["post"]}"']
    (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / path).write_text("\n".join(lines) + "\n")


def measure(variant, figure):
    """{corner key: {figure name: mV or None}, ...} and the notes of runs that gave none."""
    values, notes = {}, {}
    for temp in dict.fromkeys(temp for _, temp in figure.corners):
        processes = [process for process, corner_temp in figure.corners if corner_temp == temp]
        at = [("temp", (temp,))]
        if figure.supply is not None:
            at.append(("vdd", (figure.supply,)))
        out = FOLDER / "runs" / variant / f"{figure.bench}_{temp}"
        outcome = simulate(CONFIG, [figure.bench], processes, out, at=at, defines=[("variant", variant)],
                           cores=2, root=ROOT)
        for process in processes:
            key = corner_key(process, temp)
            run = outcome.find(figure.bench, process, temp=temp)
            values[key] = {name: (run.figures.get(name) if run else None) for name in figure.names}
            if run is None or run.trouble:
                notes[key] = run.trouble if run else "no result line"
    return values, notes


def corner_key(process, temp):
    return f"{process} {temp} C"


def run_sweeps():
    write_config(CONFIG, FOLDER)
    variants = {}
    for sweep in SWEEPS:
        for sizes in sweep.points:
            variants[write_variant(sizes, FOLDER)] = sizes

    start = cpu_seconds()
    jobs = [(variant, figure) for variant in variants for figure in FIGURES]
    measured = [measure(variant, figure) for variant, figure in jobs]

    results = {"date": datetime.date.today().isoformat(), "cpu_s": round(cpu_seconds() - start, 1), "variants": {}}
    for (variant, figure), (values, notes) in zip(jobs, measured):
        entry = results["variants"].setdefault(variant, {"sizes": asdict(variants[variant]), "figures": {}, "notes": {}})
        entry["figures"][figure.bench] = values
        if notes:
            entry["notes"][figure.bench] = notes
    (ROOT / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return results


def bound_of(figure):
    """The limit drawn on a figure's plot: the bound of its mean row."""
    for row in rows_of(f"{figure.bench}.{figure.names[0]}", ROOT):
        if row.get("statistic") == "mean":
            return row.get("min", row.get("max")), "stretch" if row.get("stretch") else "limit"
    return None, None


def tables(results):
    lines = [TABLES_START, ""]
    lines.append(f"From `make cell-sizing` of {results['date']}: `signoff sim` of the hold_snm, write_margin and "
                 f"retention benches on the schematic cell, without mismatch, {results['cpu_s'] / 60:.1f} CPU-minutes. "
                 f"Hold SNM and write margin are at {HOLD_SUPPLY} V. Each cell gives the two lobes, directions or "
                 "states in the order of the column heading, in mV. The present sizes are in bold.")
    for sweep in SWEEPS:
        lines += ["", f"### {sweep.title} sweep", ""]
        header = [sweep.title, f"{sweep.varied.replace('_', '-')} W/L (um)"]
        for figure in FIGURES:
            for process, temp in figure.corners:
                header.append(f"{figure.title}, {process} {temp} C ({' / '.join(figure.states)})")
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        notes = []
        for sizes in sweep.points:
            entry = results["variants"][sizes.name()]
            ratio = getattr(sizes, sweep.ratio)()
            cells = [f"{ratio:.2f}", getattr(sizes, sweep.varied).text()]
            for figure in FIGURES:
                for process, temp in figure.corners:
                    key = corner_key(process, temp)
                    values = entry["figures"][figure.bench][key]
                    cells.append(" / ".join("fails" if values[name] is None else f"{values[name]:.1f}" for name in figure.names))
                    note = entry["notes"].get(figure.bench, {}).get(key)
                    if note:
                        notes.append(f"{sweep.title} {ratio:.2f}, {figure.bench} at {key}: {note}")
            if sizes == PRESENT:
                cells = [f"**{cell}**" for cell in cells]
            lines.append("| " + " | ".join(cells) + " |")
        if notes:
            lines += ["", "Runs that gave no figure:", ""] + [f"- {note}" for note in notes]
    lines += ["", TABLES_END]
    return "\n".join(lines)


def write_tables(results):
    path = ROOT / DOC
    text = path.read_text()
    start, end = text.index(TABLES_START), text.index(TABLES_END) + len(TABLES_END)
    path.write_text(text[:start] + tables(results) + text[end:])


def plot(results):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from matplotlib.lines import Line2D

    styles = ("-", "--")
    colours = ("tab:blue", "tab:red", "tab:green")
    for sweep in SWEEPS:
        figure_window, axes = pyplot.subplots(1, len(FIGURES), figsize=(10, 3.6), dpi=90)
        ratios = [getattr(sizes, sweep.ratio)() for sizes in sweep.points]
        for axis, figure in zip(axes, FIGURES):
            keys = []
            for colour, (process, temp) in zip(colours, figure.corners):
                for style, name in zip(styles, figure.names):
                    values = [results["variants"][sizes.name()]["figures"][figure.bench][corner_key(process, temp)][name]
                              for sizes in sweep.points]
                    points = [(ratio, value) for ratio, value in zip(ratios, values) if value is not None]
                    axis.plot(*zip(*points), style, color=colour, marker="o", markersize=3, linewidth=1)
                keys.append(Line2D([], [], color=colour, marker="o", markersize=3, linewidth=1, label=f"{process} {temp} C"))
            for style, state in zip(styles, figure.states):
                keys.append(Line2D([], [], color="black", linestyle=style, linewidth=1, label=state))
            bound, kind = bound_of(figure)
            if bound is not None:
                axis.axhline(bound, color="grey", linestyle=":", linewidth=1)
                keys.append(Line2D([], [], color="grey", linestyle=":", linewidth=1, label=kind))
            axis.axvline(getattr(PRESENT, sweep.ratio)(), color="black", linewidth=0.8, alpha=0.5)
            keys.append(Line2D([], [], color="black", linewidth=0.8, alpha=0.5, label="present sizes"))
            axis.set_title(f"{figure.title}" + (f" at {figure.supply} V" if figure.supply else ""), fontsize=9)
            axis.set_xlabel(sweep.axis, fontsize=8)
            axis.set_ylabel("mV", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
            axis.legend(handles=keys, fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3, frameon=False)
        figure_window.suptitle(f"Bitcell {sweep.title.lower()} sweep, schematic, no mismatch "
                               f"(make cell-sizing, {results['date']})", fontsize=9)
        figure_window.tight_layout()
        figure_window.savefig(ROOT / f"doc/cell_sizing_{sweep.key}.png")
        pyplot.close(figure_window)


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dingo.cell_sizing")
    parser.add_argument("--replot", action="store_true", help="redraw tables and plots from the last results")
    arguments = parser.parse_args(argv[1:])
    os.chdir(ROOT)
    if arguments.replot:
        results = json.loads((ROOT / RESULTS).read_text())
    else:
        results = run_sweeps()
    write_tables(results)
    plot(results)
    print(f"cell sizing: {len(results['variants'])} variants, {results['cpu_s']:.0f} CPU-s, tables in {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
