"""Single bench runs through `signoff sim`, for the sizing and crossing make targets."""

import re
import resource
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# one result line of `signoff sim`, for example
#   hold_snm sf temp=-40.0 vdd=1.4: snm_state0_mv=508.92, snm_state1_mv=508.92
# or, when the run gave none
#   retention sf: the post of bench retention exited with 1: retention: the state is lost at ...
RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.+-]+)(?P<at>(?: [^\s:]+)*): (?P<figures>.*)$")
# A name printed more than once shows as its range, low..high, which is kept as a pair
FIGURE = re.compile(r"([\w.]+)=([-+0-9.eE]+|nan|inf)")

# where the sign-off rows are written
ROW_FILES = ("signoff/dingo_bank.limits.toml", "signoff/dingo_bank.toml")


@dataclass
class Run:
    bench: str
    corner: str
    at: dict
    figures: dict = field(default_factory=dict)
    trouble: str = ""


@dataclass
class Outcome:
    command: list
    runs: list
    output: str
    status: int

    def find(self, bench, corner, **at):
        """The run of a bench at one corner whose settings include at, or None."""
        for run in self.runs:
            if run.bench == bench and run.corner == corner and all(
                    abs(run.at.get(name, float("nan")) - value) < 1e-9 for name, value in at.items()):
                return run
        return None


def command(config, benches, corners, out, at=(), defines=(), samples=0, cores=1):
    words = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", str(samples)]
    for name, values in at:
        words += ["--at", f"{name}={','.join(_number(value) for value in values)}"]
    for name, value in defines:
        words += ["-D", f"{name}={value}"]
    return words + ["-j", str(cores), "--out", str(out)]


def simulate(config, benches, corners, out, at=(), defines=(), samples=0, cores=1, root="."):
    """Run `signoff sim` once and read back every result line it prints."""
    words = command(config, benches, corners, out, at, defines, samples, cores)
    Path(root, out).parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(words, cwd=root, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(root, f"{out}.log").write_text(" ".join(words) + "\n\n" + output)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(words)} exited with {done.returncode}:\n{output[-2000:]}")
    runs = []
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] not in benches:
            continue
        settings = dict(pair.split("=", 1) for pair in match["at"].split() if "=" in pair)
        figures = {name: _value(value) for name, value in FIGURE.findall(match["figures"])}
        runs.append(Run(match["bench"], match["corner"], {name: float(value) for name, value in settings.items()},
                        figures, "" if figures else match["figures"]))
    return Outcome(words, runs, output, done.returncode)


def rows_of(figure, root="."):
    """The sign-off rows on one figure (BENCH.NAME), as read from the configuration files."""
    rows = []
    for name in ROW_FILES:
        with open(Path(root, name), "rb") as file:
            rows += [row for row in tomllib.load(file).get("spec", []) if row["figure"] == figure]
    return rows


def cpu_seconds():
    """User plus system CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _value(text):
    if ".." in text:
        low, high = text.split("..")
        return float(low), float(high)
    return float(text)


def _number(value):
    return value if isinstance(value, str) else f"{value:g}"
