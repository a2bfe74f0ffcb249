"""Command bench of the real-number model: its block runs, marches and the extracted access."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl/dingo_bank_model.sv"
SEQUENCER = ROOT / "rtl/sequencer.sv"

# Blocks that $SIGNOFF_NETLIST holds, so the decks must not include their files again
LEAVES = {"bitcell", "precharge", "write_driver", "sense_latch", "reference", "column", "row_decoder",
          "delay_line"}

# Fast mode below this supply is out of range, as in cells/periphery.spice
LV_SUPPLY_LIMIT = 1.61

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class BenchError(Exception):
    pass


@dataclass
class Mode:
    name: str
    supply: float
    mode_pin: int
    period_ns: float
    tap_window_ns: float


# deck assembly

def expand(path, seen=()):
    """The deck text with $ROOT resolved, leaf includes dropped and other includes inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if match:
            name = match[1].strip("'\"")
            target = ROOT / name[len("$ROOT/"):] if name.startswith("$ROOT/") else Path(path).parent / name
            if target.parent.name == "cells" and target.stem in LEAVES:
                continue
            if target in seen:
                raise BenchError(f"{path} includes {target} twice")
            lines += expand(target, seen + (target,)).splitlines()
            continue
        if line.strip().lower() == ".end":
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def flat_names(text):
    """Inner nets of the extracted column are flat: xcol.xcell0.q becomes xcol.xcell0_q."""
    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)", r"\1.\2_\3", text)


def compose(title, fragment, params, flat, ics=(), control=()):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = expand(fragment)
    if control:
        body = body.replace(".control\n", ".control\n" + "".join(f"set {name} = {value}\n" for name, value in control), 1)
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params]
    text = "\n".join(lines) + "\n" + body + "".join(line + "\n" for line in ics) + ".end\n"
    return flat_names(text) if flat else text


def run_deck(folder, name, text, may_fail=()):
    """Run one deck in batch mode and return every `name = number` it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    trouble = [line for line in output.splitlines()
               if re.search(r"\berror\b|failed|no such vector|not found|singular", line, re.IGNORECASE)
               and not any(name in line.lower() for name in may_fail)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice on {deck} exited with {done.returncode}: "
                         + "; ".join(trouble[:3] or output.splitlines()[-3:]))
    figures = {}
    for line in output.splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} gave no {', '.join(missing)}")
    return [figures[name] for name in names]


def cell_ics(instance, stored, supply, words=range(16)):
    high = {1: supply, 0: 0}
    return [f".ic v({instance}.xcell{word}.q)={high[stored]} v({instance}.xcell{word}.qb)={high[1 - stored]}"
            for word in words]


# block runs

def periphery_delays(folder, mode, flat, wire_rwl, wire_sense):
    # The delays do not depend on the clock period, so both modes run at 50 MHz here.
    params = [("supply", mode.supply), ("period", "20n"), ("mode_level", mode.mode_pin),
              ("tap_window", f"{mode.tap_window_ns}n"), ("wire_rwl", wire_rwl), ("wire_sense", wire_sense)]
    text = compose(f"periphery delays, {mode.name} mode", ROOT / "benches/model_periphery.spice", params, flat)
    figures = run_deck(folder, f"periphery_{mode.name}", text)
    control, sense_start, wordline, sense_enable = need(
        figures, ["clock_to_control", "clock_to_sense_start", "clock_to_wordline", "clock_to_sense_enable"],
        f"periphery_{mode.name}")
    return {
        "clock_to_control_ns": control * 1e9,
        "clock_to_sense_start_ns": sense_start * 1e9,
        "decoder_delay_ns": (wordline - control) * 1e9,
        "tap_ns": (sense_enable - sense_start) * 1e9,
    }


def column_figures(folder, mode, flat):
    params = [("supply", mode.supply)]
    ics = cell_ics("xcol", 0, mode.supply)
    text = compose(f"column figures, {mode.name} mode", ROOT / "benches/model_column.spice", params, flat, ics)
    figures = run_deck(folder, f"column_{mode.name}", text)
    full, half, quarter, leak_all, charge, vref = need(
        figures, ["read_full", "read_half", "read_quarter", "leakage_all", "ramp_charge", "vref_level"],
        f"column_{mode.name}")
    # The source takes the rbl current with a negative sign. Sixteen words leak while rwl0 is low,
    # and the selected word's stack carries the read current on top of 15 leakers.
    leakage_16 = -leak_all
    leakage_15 = leakage_16 * 15 / 16
    return {
        "read_current_a": -full - leakage_15,
        "read_current_half_a": -half - leakage_15,
        "read_current_quarter_a": -quarter - leakage_15,
        "leakage_current_a": max(leakage_15, 0.0),
        "rbl_capacitance_f": (charge - leakage_16 * 1e-9) / mode.supply,
        "vref_v": vref,
    }


def latch_figures(folder, mode, flat):
    params = [("supply", mode.supply)]
    ics = cell_ics("xcola", 1, mode.supply) + cell_ics("xcolb", 1, mode.supply)
    ics += [f".ic v(xcola.xlatch.q)=0 v(xcola.xlatch.qb)={mode.supply}",
            f".ic v(xcolb.xlatch.q)={mode.supply} v(xcolb.xlatch.qb)=0"]
    small = 0.03
    control = [("small_input", small), ("resolve_window", "3n"), ("half_supply", mode.supply / 2),
               ("supply_value", mode.supply)]
    text = compose(f"latch figures, {mode.name} mode", ROOT / "benches/model_latch.spice", params, flat, ics, control)
    figures = run_deck(folder, f"latch_{mode.name}", text)
    offset = need(figures, ["offset_v"], f"latch_{mode.name}")[0]
    result = {"offset_mean_v": offset}
    for side in ("one", "zero"):
        small_input, small_s, large_input, large_s = need(
            figures, [f"resolve_small_{side}_input_v", f"resolve_small_{side}_s",
                      f"resolve_large_{side}_input_v", f"resolve_large_{side}_s"], f"latch_{mode.name}")
        tau, delay = resolve_fit(small_input - offset, small_s * 1e9, large_input - offset, large_s * 1e9,
                                 mode.supply)
        result[f"resolve_{side}_ns"] = delay
        result[f"resolve_{side}_tau_ns"] = tau
    return result


def resolve_fit(small_input, small_ns, large_input, large_ns, supply):
    """t = delay + tau * ln(supply / |input|) through two trials."""
    small_size, large_size = abs(small_input), abs(large_input)
    if not 0 < small_size < large_size:
        raise BenchError(f"resolve trials out of order: {small_input:g} V and {large_input:g} V")
    tau = max((small_ns - large_ns) / math.log(large_size / small_size), 0.0)
    return tau, large_ns - tau * math.log(supply / large_size)


def wire_capacitance(net):
    """Capacitance on one net of the extracted column, every coupling taken to ground."""
    total = 0.0
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and net in (words[1], words[2]) and "." not in words[0]:
            try:
                total += float(words[3])
            except ValueError:
                continue
    return total


def offset_sigma():
    """Offset sigma of the latch's input pair by Pelgrom's law, from the kit's mismatch constant.

    Only the input pair counts. The regenerative devices add to the real spread, and the offset
    bench with the kit's statistical models is the figure that the rows judge.
    """
    width, length = pair_geometry()
    constant = kit_constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    # the kit scales each device's sigma with its own size terms
    scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return math.sqrt(2) * constant * scale / math.sqrt(width * length)


def pair_geometry():
    text = (ROOT / "cells/sense_latch.spice").read_text()
    match = re.search(r"^XINR\s.*\bw=([\d.]+)\s+l=([\d.]+)", text, re.MULTILINE)
    if not match:
        raise BenchError("cells/sense_latch.spice has no XINR device with w and l")
    return float(match[1]), float(match[2])


def kit_constant(name):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise BenchError(f"{path} holds no {name}")
    return float(match[1])


def block_runs(folder, mode, flat):
    parameters = {"supply": mode.supply}
    delays = periphery_delays(folder, mode, flat, wire_capacitance("rwl0"), wire_capacitance("sense_enable"))
    parameters.update(delays)
    parameters.update(column_figures(folder, mode, flat))
    parameters.update(latch_figures(folder, mode, flat))
    parameters["offset_sigma_v"] = offset_sigma()
    return parameters


# model runs

MODEL_PARAMETERS = ["supply", "clock_to_control_ns", "clock_to_sense_start_ns", "decoder_delay_ns", "tap_fast_ns",
                    "tap_lv_ns", "rbl_capacitance_f", "read_current_a", "read_current_half_a",
                    "read_current_quarter_a", "leakage_current_a", "vref_v", "offset_mean_v", "offset_sigma_v",
                    "offset_seed", "resolve_one_ns", "resolve_one_tau_ns", "resolve_zero_ns", "resolve_zero_tau_ns"]


def model_parameters(block, mode):
    values = {name: block[name] for name in MODEL_PARAMETERS if name in block}
    values["tap_lv_ns" if mode.mode_pin else "tap_fast_ns"] = block["tap_ns"]
    values["offset_seed"] = 1.0
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is {value}")
    return values


def testbench(mode, program):
    """A testbench around dingo_bank_model that runs a list of (write, address, data) commands."""
    lines = [f"    command({int(write)}, 4'd{address}, 16'h{data:04x});" for write, address, data in program]
    return f"""// Generated by dingo/model.py
`timescale 1ns / 1fs

module model_bench;
    localparam real period_ns = {mode.period_ns};
    logic clk = 1'b0, reset_n = 1'b0, enable = 1'b0, write = 1'b0, mode = 1'b{mode.mode_pin}, sleep = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] data_in = 16'h0000;
    logic [15:0] data_out;
    integer errors = 0, reads = 0;
    real smallest_margin_mv = 1.0e9, slowest_ns = 0.0;
    logic check_pending = 1'b0;
    logic [15:0] expected;

    dingo_bank_model #(
`include "parameters.svh"
    ) dut (.*);

    always #(period_ns / 2) clk = ~clk;

    // A read is checked at the next rising edge, before data_out can move again.
    always @(posedge clk) begin
        if (check_pending) begin
            errors += $isunknown(data_out) ? 16 : $countones(data_out ^ expected);
            reads += 1;
        end
        check_pending = enable & ~write & reset_n;
        expected = dut.array.memory[address];
    end

    always @(dut.array.read_done) begin
        if (1000.0 * dut.array.margin_v < smallest_margin_mv)
            smallest_margin_mv = 1000.0 * dut.array.margin_v;
        if (dut.array.settle_ns - dut.read_clock_ns > slowest_ns)
            slowest_ns = dut.array.settle_ns - dut.read_clock_ns;
    end

    task automatic command(input logic is_write, input logic [3:0] where, input logic [15:0] value);
        @(negedge clk);
        enable = 1'b1;
        write = is_write;
        address = where;
        data_in = value;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        reset_n = 1'b1;
{chr(10).join(lines)}
        @(negedge clk);
        enable = 1'b0;
        repeat (2) @(negedge clk);
        $display("bench_errors = %0d", errors);
        $display("bench_reads = %0d", reads);
        $display("bench_margin_mv = %.3f", smallest_margin_mv);
        $display("bench_access_ns = %.4f", slowest_ns);
        $finish;
    end
endmodule
"""


def run_model(folder, name, mode, values, program):
    """Compile and run the model on one command list; return its figures."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "parameters.svh").write_text(
        "// Generated by dingo/model.py from the block runs of this corner\n"
        + ",\n".join(f"        .{key}({value!r})" for key, value in values.items()) + "\n")
    (work / "model_bench.sv").write_text(testbench(mode, program))
    compile_words = ["iverilog", "-g2012", "-I", str(work), "-o", str(work / "model.vvp"), str(MODEL),
                     str(SEQUENCER), str(work / "model_bench.sv")]
    for words in (compile_words, ["vvp", "-n", str(work / "model.vvp")]):
        done = subprocess.run(words, cwd=work, capture_output=True, text=True)
        (work / f"{words[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"\berror\b|fatal|sorry", done.stdout + done.stderr, re.IGNORECASE):
            raise BenchError(f"{words[0]} failed in {work}: {(done.stdout + done.stderr).strip()[-500:]}")
    figures = {}
    for line in done.stdout.splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match[1]] = float(match[2])
    need(figures, ["bench_errors", "bench_reads", "bench_margin_mv", "bench_access_ns"], f"model run {name}")
    return figures


def checkerboard_program():
    program = []
    for pattern in (0x5555, 0xAAAA):
        words = [pattern if address % 2 == 0 else pattern ^ 0xFFFF for address in range(16)]
        program += [(1, address, words[address]) for address in range(16)]
        program += [(0, address, 0) for address in range(16)]
    return program


def march_c_minus_program():
    up, down = list(range(16)), list(range(15, -1, -1))
    zero, one = 0x0000, 0xFFFF
    program = [(1, address, zero) for address in up]
    for order, value in ((up, one), (up, zero), (down, one), (down, zero)):
        for address in order:
            program += [(0, address, 0), (1, address, value)]
    program += [(0, address, 0) for address in up]
    return program


def access_program():
    """Word 0 holds alternate ones and zeros over inverse words, so each column reads its worst case."""
    return [(1, address, 0x5555 if address == 0 else 0xAAAA) for address in range(16)] + [(0, 0, 0), (0, 0, 0)]


# extracted access

def extracted_access(folder, mode, flat):
    params = [("supply", mode.supply), ("access_window", "6n")]
    text = compose("extracted column access, fast mode", ROOT / "benches/model_access.spice", params, flat)
    return run_deck(folder, "access_extracted", text, may_fail=("one_rise", "zero_fall"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--march", action="store_true", help="no extracted access; March C- as well")
    parser.add_argument("--supply-only", action="store_true",
                        help="one mode at SIGNOFF_VDD, low-voltage below 1.61 V, access only")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this under signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_lv = float(os.environ["SIGNOFF_VDD_LV"])
    flat = "xcell0_q" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    fast = Mode("fast", vdd, 0, 20.0, 6.0)
    lv = Mode("lv", vdd_lv, 1, 100.0, 9.0)
    if options.supply_only:
        modes = [Mode("lv", vdd, 1, 100.0, 9.0) if vdd < LV_SUPPLY_LIMIT else fast]
    else:
        modes = [fast, lv]

    results = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
               "modes": {}}
    for mode in modes:
        block = block_runs(folder, mode, flat)
        values = model_parameters(block, mode)
        entry = {"supply": mode.supply, "block": block}
        entry["access"] = run_model(folder, f"model_{mode.name}_access", mode, values, access_program())
        if not options.supply_only:
            entry["checkerboard"] = run_model(folder, f"model_{mode.name}_checkerboard", mode, values,
                                              checkerboard_program())
        if options.march:
            entry["march_c_minus"] = run_model(folder, f"model_{mode.name}_march_c_minus", mode, values,
                                               march_c_minus_program())
        results["modes"][mode.name] = entry

    if not options.march and not options.supply_only:
        results["extracted"] = extracted_access(folder, fast, flat)

    report(results)
    results["usage"] = usage()
    (folder / "model_results.json").write_text(json.dumps(results, indent=1))
    print(f"model bench: {results['usage']['cpu_s']:.1f} CPU-s, largest process {results['usage']['peak_mb']:.0f} MB",
          file=sys.stderr)


def report(results):
    for name, entry in results["modes"].items():
        block = entry["block"]
        print(f"{name}_clock_to_sense_start_ns = {block['clock_to_sense_start_ns']:.4f}")
        print(f"{name}_clock_to_control_ns = {block['clock_to_control_ns']:.4f}")
        print(f"{name}_decoder_delay_ns = {block['decoder_delay_ns']:.4f}")
        print(f"{name}_tap_ns = {block['tap_ns']:.4f}")
        print(f"{name}_read_current_ua = {block['read_current_a'] * 1e6:.3f}")
        print(f"{name}_read_current_half_ua = {block['read_current_half_a'] * 1e6:.3f}")
        print(f"{name}_read_current_quarter_ua = {block['read_current_quarter_a'] * 1e6:.3f}")
        print(f"{name}_leakage_15_na = {block['leakage_current_a'] * 1e9:.4f}")
        print(f"{name}_rbl_capacitance_ff = {block['rbl_capacitance_f'] * 1e15:.3f}")
        print(f"{name}_vref_mv = {block['vref_v'] * 1e3:.2f}")
        print(f"{name}_offset_mean_mv = {block['offset_mean_v'] * 1e3:.3f}")
        print(f"{name}_offset_sigma_pelgrom_mv = {block['offset_sigma_v'] * 1e3:.3f}")
        for side in ("one", "zero"):
            print(f"{name}_resolve_{side}_ns = {block[f'resolve_{side}_ns']:.4f}")
            print(f"{name}_resolve_{side}_tau_ns = {block[f'resolve_{side}_tau_ns']:.4f}")
        print(f"{name}_model_access_ns = {entry['access']['bench_access_ns']:.4f}")
        print(f"{name}_model_margin_mv = {entry['access']['bench_margin_mv']:.2f}")

    if all("checkerboard" in entry for entry in results["modes"].values()):
        march_errors = sum(int(entry[test]["bench_errors"]) for entry in results["modes"].values()
                           for test in ("access", "checkerboard", "march_c_minus") if test in entry)
        print(f"march_errors = {march_errors}")

    fast = results["modes"].get("fast")
    if fast and "extracted" in results:
        model_ns = fast["access"]["bench_access_ns"]
        print(f"access_ns = {model_ns:.4f}")
        extracted = results["extracted"]
        missing = [name for name in ("one_rise", "zero_fall") if name not in extracted]
        if missing:
            print(f"extracted_read_errors = {len(missing)}")
            return
        extracted_ns = 1e9 * max(extracted["one_rise"], extracted["zero_fall"])
        print(f"extracted_access_ns = {extracted_ns:.4f}")
        print(f"access_error_pct = {100 * abs(model_ns - extracted_ns) / extracted_ns:.3f}")


def usage():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return {"cpu_s": children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime,
            "peak_mb": max(children.ru_maxrss, own.ru_maxrss) / 1024}


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
