"""Gate-level run of the routed sequencer in Icarus with the flow's SDF at its slow and fast corners."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH = ROOT / "benches/sequencer_bench.sv"

# Liberty corner of each run and the flow session that wrote its SDF
CORNERS = {
    "ss_n40C_1v60": "measure_fast_ss_n40C_1v60",
    "ss_n40C_1v40": "measure_lv_ss_n40C_1v40",
    "ff_n40C_1v95": "measure_fast_ff_n40C_1v95",
}

# Icarus runs no timing checks, which OpenSTA does. Anything else it prints about the cell
# models or the SDF is a cell or arc left at zero delay, and fails the run.
ALLOWED_COMPILE = ("warning: Timing checks are not supported", "warning: Choosing typ expression")
NUMBER = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def run(words, cwd, log):
    done = subprocess.run(words, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{words[0]} exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr


def aliased_ports(netlist):
    """Output ports that the routed netlist assigns from another net, as read_enable from precharge_n."""
    return set(re.findall(r"^\s*assign\s+(\w+)\s*=\s*\w+\s*;", netlist.read_text(), re.MULTILINE))


def typ_sdf(source, target):
    """The SDF with a typical value in its header triples, where Icarus takes its values from."""
    lines = []
    for line in source.read_text().splitlines():
        if re.match(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line):
            line = re.sub(r"([-\d.]+)::([-\d.]+)", r"\1:\1:\2", line)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def annotation_trouble(output, sdf, aliases):
    """Lines of the run that report a cell or arc the SDF did not reach, and the count of each kind."""
    sdf_lines = sdf.read_text().splitlines()
    trouble, skipped, alias_wires = [], 0, 0
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if "TIMINGCHECK not supported" in line:
            skipped += 1
            continue
        match = re.search(r"SDF (ERROR|WARNING): .*?:(\d+): (.*)$", line)
        if match:
            text = sdf_lines[int(match[2]) - 1].strip()
            wire = re.match(r"\(INTERCONNECT \S+ (\w+) ", text)
            if "Could not find intermodpath" in match[3] and wire and wire[1] in aliases:
                alias_wires += 1
                continue
            trouble.append(f"{line.strip()} [{text}]")
            continue
        if line.startswith("VPI error: Could not insert intermodpath"):
            ports = " ".join(lines[index + 1:index + 3])
            port = re.search(r"port2 = (\w+)", ports)
            if port and port[1] in aliases:
                continue
            trouble.append(f"{line.strip()} {ports.strip()}")
            continue
        if re.search(r"\b(error|sorry)\b", line, re.IGNORECASE):
            trouble.append(line.strip())
    return trouble, skipped, alias_wires


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/sequencer_gates")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # routed netlist and its SDF from the flow, in this folder
    flow = folder / "flow"
    done = subprocess.run(["bash", "flow/run.sh", str(flow)], cwd=ROOT, capture_output=True, text=True)
    (folder / "flow_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh failed, see {folder / 'flow_run.log'}")
    netlist = flow / "orfs/results/sky130hd/sequencer/base/6_final.v"
    aliases = aliased_ports(netlist)

    output = run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-DGATE_LEVEL", "-s", "sequencer_bench",
                  "-o", "sequencer_gates.vvp", str(netlist), str(CELLS / "primitives.v"),
                  str(CELLS / "sky130_fd_sc_hd.v"), str(BENCH)], folder, folder / "compile.log")
    other = [line for line in output.splitlines()
             if line.strip() and not any(allowed in line for allowed in ALLOWED_COMPILE)]
    if other:
        raise BenchError("Icarus compile: " + "; ".join(other[:3]))

    total, unannotated, skipped_total = 0, 0, 0
    figures = []
    for corner, session in CORNERS.items():
        sdf = folder / f"sequencer_{corner}.sdf"
        source = flow / "sessions" / f"{session}.sdf"
        if not source.is_file():
            raise BenchError(f"the flow wrote no {source}")
        typ_sdf(source, sdf)
        output = run(["vvp", "-n", "sequencer_gates.vvp", f"+sdf={sdf.name}"], folder, folder / f"run_{corner}.log")
        trouble, skipped, alias_wires = annotation_trouble(output, sdf, aliases)
        for line in trouble:
            print(f"{corner}: not annotated: {line}", file=sys.stderr)
        values = {}
        for line in output.splitlines():
            match = NUMBER.match(line.strip())
            if match:
                if match[1] in values:
                    raise BenchError(f"run at {corner} printed {match[1]} twice")
                values[match[1]] = int(match[2])
        if "failures" not in values or "checks" not in values or "slowest_phase_rise_ps" not in values:
            raise BenchError(f"run at {corner} ended without its counts, see {folder / f'run_{corner}.log'}")
        if values["slowest_phase_rise_ps"] <= 0:
            trouble.append("the phase outputs rose with the clock, so the SDF gave them no delay")
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{corner}: {line}", file=sys.stderr)
        total += values["failures"] + len(trouble)
        unannotated += len(trouble)
        skipped_total += skipped
        figures += [(f"failures_{corner}", values["failures"]), (f"checks_{corner}", values["checks"]),
                    (f"reads_started_{corner}", values["reads_started"]),
                    (f"writes_started_{corner}", values["writes_started"]),
                    (f"slowest_phase_rise_ps_{corner}", values["slowest_phase_rise_ps"]),
                    (f"sdf_alias_wires_{corner}", alias_wires)]

    for name, value in figures:
        print(f"{name} = {value}")
    print(f"sdf_unannotated = {unannotated}")
    print(f"sdf_timing_checks_skipped = {skipped_total}")
    print(f"gates_wall_s = {round(time.time() - start)}")
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer_gates: {error}", file=sys.stderr)
        sys.exit(1)
