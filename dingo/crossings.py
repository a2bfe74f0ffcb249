"""Each block's shortest bench at the crossings of the specification's ranges, tabulated in doc/crossings.md.

Run as `python3 -m dingo.crossings` (make crossings), by hand and not in CI, or with --replot to
rewrite the table from the last run's results. The row limits are read from the sign-off's own
configuration files.
"""

import argparse
import datetime
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dingo.simulate import Run, cpu_seconds, rows_of, simulate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("benches/crossings.toml")
FOLDER = Path("build/corners/crossings")
DOC = Path("doc/crossings.md")
RESULTS = FOLDER / "results.json"
JOBS = 2


@dataclass(frozen=True)
class Bench:
    name: str
    blocks: str
    shown: tuple
    # "fast" runs at the corner's vdd, "lv" at its vdd_lv, "any" at both
    supply: str


BENCHES = {bench.name: bench for bench in (
    Bench("hold_snm", "bitcell", ("snm_state0_mv", "snm_state1_mv"), "any"),
    Bench("write_margin", "bitcell", ("margin_write0_mv", "margin_write1_mv"), "any"),
    Bench("offset", "sense latch", ("offset_mv", "kick_mv"), "any"),
    Bench("access", "column, decoder, delay line, reference", ("access_ns",), "fast"),
    Bench("rbl_fast", "column, decoder, delay line, reference", ("signal_one_mv", "signal_zero_mv", "signal_mv", "kick_mv"), "fast"),
    Bench("rbl_lv", "column, decoder, delay line, reference", ("signal_one_mv", "signal_zero_mv", "signal_mv", "kick_mv"), "lv"),
    Bench("mode_change", "sequencer, delay line", ("errors", "tap_error_ns"), "lv"),
    Bench("reset_write", "sequencer, decoder", ("errors",), "fast"),
)}

EVERY_BLOCK = ("hold_snm", "write_margin", "offset", "access", "rbl_fast", "reset_write", "rbl_lv", "mode_change")
# the bitcell holds no passives, so it repeats the plain corner there
WITH_PASSIVES = ("offset", "access", "rbl_fast", "reset_write", "rbl_lv", "mode_change")

CASES = (
    ("Slow and cold", "ss_cold", EVERY_BLOCK),
    ("Fast and hot at low supply", "ff_hot", EVERY_BLOCK),
    ("Fast and hot at low supply", "fs_hot", EVERY_BLOCK),
    ("Passives against transistors", "ff_passives_high", WITH_PASSIVES),
    ("Passives against transistors", "ss_passives_low", WITH_PASSIVES),
    ("Delay-line bias, tap 1 and tap 2", "ss_cold_bias_low", ("access", "rbl_fast", "rbl_lv")),
    ("Delay-line bias, tap 1 and tap 2", "fs_hot_bias_high", ("rbl_fast", "rbl_lv")),
)


@dataclass
class Job:
    case: str
    corner: str
    bench: Bench
    supply: float
    at: tuple

    def out(self):
        suffix = "".join(f"_{name}_{value:g}" for name, value in self.at)
        return FOLDER / self.corner / f"{self.bench.name}{suffix}"

    def run_words(self):
        at = "".join(f" --at {name}={value:g}" for name, value in self.at)
        return f"{self.bench.name} --corner {self.corner}{at}"


def corners():
    with open(ROOT / CONFIG, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def jobs(table):
    planned = []
    for case, name, benches in CASES:
        corner = table[name]
        low = corner["params"]["vdd_lv"]
        for bench_name in benches:
            bench = BENCHES[bench_name]
            if bench.supply in ("fast", "any"):
                planned.append(Job(case, name, bench, corner["vdd"], ()))
            if bench.supply == "lv":
                planned.append(Job(case, name, bench, low, ()))
            if bench.supply == "any":
                planned.append(Job(case, name, bench, low, (("vdd", low),)))
    return planned


def bounds(bench, figure):
    """The rows that one sample without mismatch can be held to: no stretch and no sigma rows."""
    return [row for row in rows_of(f"{bench}.{figure}", ROOT)
            if not row.get("stretch") and row.get("statistic") != "sigma"]


def judge(job, run):
    """(figures text, limits text, result, note)"""
    if run is None or not run.figures:
        return "none", limits_text(job.bench), "miss", run.trouble if run else "no result line"
    shown = ", ".join(f"{name} = {_text(run.figures[name])}" for name in job.bench.shown if name in run.figures)
    missed = []
    for name in job.bench.shown:
        value = run.figures.get(name)
        values = value if isinstance(value, tuple) else (value,)
        for row in bounds(job.bench.name, name):
            low, high = row.get("min", -math.inf), row.get("max", math.inf)
            if value is None or not all(low <= each <= high for each in values):
                missed.append(f"{row['name']} ({name} = {_text(value)})")
    return shown, limits_text(job.bench), "miss" if missed else "pass", "; ".join(missed)


def _text(value):
    if value is None:
        return "none"
    if isinstance(value, tuple):
        return f"{value[0]:g} to {value[1]:g}"
    return f"{value:g}"


def limits_text(bench):
    texts = []
    for name in bench.shown:
        for row in bounds(bench.name, name):
            unit = row.get("unit", "")
            if "min" in row and "max" in row:
                texts.append(f"{row['name']}: {row['min']} to {row['max']} {unit}")
            elif "min" in row:
                texts.append(f"{row['name']}: at least {row['min']} {unit}")
            else:
                texts.append(f"{row['name']}: at most {row['max']} {unit}")
    return "<br>".join(texts) or "no row"


def check_bias(table, done):
    """For each corner that moves ibias, the last .param ibias line of one of its decks as run."""
    lines = []
    for name, corner in table.items():
        value = corner.get("params", {}).get("ibias")
        job = next((job for job, _ in done if job.corner == name and job.bench.name in ("access", "rbl_fast", "rbl_lv")), None)
        if value is None or job is None:
            continue
        decks = sorted((ROOT / job.out()).glob("spec/*/*/run.sp"))
        if not decks:
            raise RuntimeError(f"{job.out()}: no run.sp")
        text = decks[0].read_text()
        settings = list(re.finditer(r"(?im)^\.param\s+ibias\s*=\s*(\S+)", text))
        default = text.find("ibias_source")
        if not settings or settings[-1].start() < default or abs(_spice_number(settings[-1][1]) - value) > 1e-12:
            raise RuntimeError(f"{decks[0]}: ibias of corner {name} does not override the deck's default")
        lines.append(f"- {name}: `{settings[-1][0].strip()}` is the last ibias line of "
                     f"{decks[0].relative_to(ROOT)}, after the deck's own `.param ibias = 10u`.")
    return lines


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def corner_table(table):
    lines = ["| Corner | Process | Temperature | vdd (fast mode) | vdd_lv (LV mode) | Resistors, capacitors | ibias |",
             "|---|---|---|---|---|---|---|"]
    for _, name, _ in CASES:
        corner = table[name]
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical"
        ibias = corner["params"].get("ibias", 10e-6) * 1e6
        lines.append(f"| {name} | {corner['process']} | {corner['temp']} C | {corner['vdd']} V | "
                     f"{corner['params']['vdd_lv']} V | {passives} | {ibias:g} uA |")
    return lines


def write_doc(table, done, cpu, date):
    misses = []
    lines = [
        "# Crossings",
        "",
        "The sign-off's corners pair each process corner with one end of the supply and, at slow and fast, "
        "with matching passives. Here each block's shortest bench runs once at the combinations that the "
        "specification's ranges allow and the sign-off does not run: slow and cold at both mode supplies, "
        "fast and hot at low supply, passives against the transistors, and the delay-line bias at 9 and "
        "11 uA where each tap is tightest.",
        "",
        "The fast-mode benches (access, rbl_fast, reset_write) run from the corner's vdd and the low-voltage "
        "ones (rbl_lv, mode_change) from its vdd_lv. The cell and latch benches run at both. The passives "
        "corners leave the bitcell out, because it holds no resistor or capacitor, so its figures there are "
        "those of the plain device corner.",
        "",
        f"Every figure of the column benches comes from the extracted column with the schematic periphery, and those of hold_snm and write_margin from the schematic cell, each line from one run without mismatch, in `make crossings` "
        f"(dingo/crossings.py) of {date}, which took {cpu / 60:.1f} CPU-minutes. Each line is "
        "`signoff sim benches/crossings.toml` with the options in its Run column and `--samples 0`. "
        "The limits are those of the sign-off's rows on the same figure. Sigma and stretch rows are left out, "
        "because one sample cannot be held to them. This file is written by the make target.",
        "",
        "## Corners",
        "",
        *corner_table(table),
        "",
        "## Results",
        "",
        "| Case | Corner | Supply | Bench | Figures | Row limits | Result | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for job, run in done:
        shown, limits, result, note = judge(job, run)
        if result == "miss":
            misses.append(f"- {job.corner}, {job.supply} V, {job.bench.name} ({job.bench.blocks}): {note}")
        lines.append(f"| {job.case} | {job.corner} | {job.supply} V | {job.bench.name} | {shown} | {limits} | "
                     f"{'**miss**' if result == 'miss' else result} | `{job.run_words()}` |")
    lines += ["", "## Misses", ""]
    lines += misses or ["None."]
    lines += ["", "## Bias override", "",
              "The bias corners set ibias in their params. signoff writes those as .param lines both before and "
              "after the deck, and ngspice takes the last, so a corner's value replaces the 10 uA default of "
              "benches/read_path.spice. The target checks this in the decks as run:", ""]
    lines += check_bias(table, done)
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    return misses


def run_all(planned):
    # the long low-voltage benches first, to keep both jobs busy to the end
    order = sorted(planned, key=lambda job: job.bench.supply != "lv")
    start = cpu_seconds()

    def one(job):
        at = [(name, (value,)) for name, value in job.at]
        outcome = simulate(CONFIG, [job.bench.name], [job.corner], job.out(), at=at, cores=1, root=ROOT)
        settings = {name: value for name, value in job.at}
        return job, outcome.find(job.bench.name, job.corner, **settings)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        finished = dict((id(job), (job, run)) for job, run in pool.map(one, order))
    results = {"date": datetime.date.today().isoformat(), "cpu_s": round(cpu_seconds() - start, 1), "runs": [
        None if run is None else {"figures": run.figures, "trouble": run.trouble} for run in
        (finished[id(job)][1] for job in planned)]}
    (ROOT / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    return results


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dingo.crossings")
    parser.add_argument("--replot", action="store_true", help="rewrite the table from the last results")
    arguments = parser.parse_args(argv[1:])
    os.chdir(ROOT)
    table = corners()
    planned = jobs(table)
    if arguments.replot:
        results = json.loads((ROOT / RESULTS).read_text())
    else:
        results = run_all(planned)
    done = []
    for job, entry in zip(planned, results["runs"], strict=True):
        figures = {name: tuple(value) if isinstance(value, list) else value for name, value in entry["figures"].items()} if entry else {}
        done.append((job, None if entry is None else Run(job.bench.name, job.corner, dict(job.at), figures, entry["trouble"])))
    cpu = results["cpu_s"]
    misses = write_doc(table, done, cpu, results["date"])
    print(f"crossings: {len(done)} runs, {len(misses)} missed, {cpu:.0f} CPU-s, table in {DOC}")
    for miss in misses:
        print(miss)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
