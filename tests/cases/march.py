#!/usr/bin/env python3
"""Pin stimulus and expected read words for the whole-macro benches. Rerun after any change here
and commit the .spice files that it writes beside it."""

from pathlib import Path

WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555
RESET_CYCLES = 1
EDGE = 100e-12
SOURCE_OHMS = 300
HERE = Path(__file__).resolve().parent


def checkerboard(address, inverse=False):
    """Neighbouring words hold inverse data, so every bit differs from its four neighbours."""
    word = CHECKERBOARD if address % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def march():
    """(write, address, data) per cycle, data being the expected word on a read."""
    cycles = [(True, address, checkerboard(address)) for address in range(WORDS)]
    for address in range(WORDS):
        cycles.append((False, address, checkerboard(address)))
        cycles.append((True, address, checkerboard(address, inverse=True)))
    cycles += [(False, address, checkerboard(address, inverse=True)) for address in range(WORDS)]
    return cycles


def alternate(count=24):
    """Write then read back, address by address, so half the cycles are reads."""
    cycles = []
    for index in range(count // 2):
        address = index % WORDS
        cycles.append((True, address, checkerboard(address)))
        cycles.append((False, address, checkerboard(address)))
    return cycles


def idle_writes(count=4):
    """A few writes of the checkerboard, after which the clock stops and enable stays low."""
    return [(True, address, checkerboard(address)) for address in range(count)]


def number(value):
    return f"{value * 1e9:.4f}n"


class Pin:
    """A piecewise-linear source that holds its level between edges."""

    def __init__(self, name, level):
        self.name = name
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points += [(time, self.points[-1][1]), (time + EDGE, level)]

    def lines(self, high):
        values = " ".join(f"{number(time)} {high if level else 0}" for time, level in self.points)
        return [f"v{self.name} {self.name}_source 0 pwl({values})",
                f"r{self.name} {self.name}_source {self.name} {SOURCE_OHMS}"]


def stimulus(cycles, period, high, mode):
    """PWL sources, and the sample time and expected word of every read.

    The clock starts low and rises at period/2 + n*period. Reset is held for the first cycle
    with the clock running and released in its high phase, so that the falling edge after it
    ends the reset and the next rising edge takes the first command. Each command changes with the falling edge before its rising edge,
    so the simulator sees one burst of activity there instead of two. A read is sampled at nine
    tenths of its cycle, long after data_out has settled, and the run stops soon after the
    last sample.
    """
    def rising(n):
        return period / 2 + n * period

    clk = Pin("clk", 0)
    total = RESET_CYCLES + len(cycles)
    stop = rising(total - 1) + 0.95 * period
    for n in range(total):
        clk.set(rising(n), 1)
        clk.set(rising(n) + period / 2, 0)

    reset_n = Pin("reset_n", 0)
    reset_n.set(rising(RESET_CYCLES) - 0.75 * period, 1)

    enable = Pin("enable", 0)
    write = Pin("write", 0)
    address = [Pin(f"address{bit}", 0) for bit in range(4)]
    data_in = [Pin(f"data_in{bit}", 0) for bit in range(BITS)]
    reads = []
    for index, (is_write, word_address, word) in enumerate(cycles):
        edge = rising(RESET_CYCLES + index)
        setup = edge - period / 2
        enable.set(setup, 1)
        write.set(setup, int(is_write))
        for bit, pin in enumerate(address):
            pin.set(setup, (word_address >> bit) & 1)
        if is_write:
            for bit, pin in enumerate(data_in):
                pin.set(setup, (word >> bit) & 1)
        else:
            reads.append((edge + 0.9 * period, word))
    enable.set(rising(RESET_CYCLES + len(cycles)) - period / 2, 0)

    mode_pin = Pin("mode", mode)
    pins = [clk, reset_n, enable, write, *address, *data_in, mode_pin]
    lines = [line for pin in pins for line in pin.lines(high)]
    edges = [rising(RESET_CYCLES + index) for index in range(len(cycles))]
    return lines, reads, edges, stop


def write_set(name, cycles, period, high, mode, expected=True, averaged=True):
    lines, reads, edges, stop = stimulus(cycles, period, high, mode)
    head = [f"* {name}: {len(cycles)} cycles of {number(period)}s after reset, written by march.py",
            f".param stimulus_stop = {number(stop)}"]
    if not expected and averaged:
        # whole cycles after four accesses of start-up, as many writes as reads
        head += [f".csparam average_start = {number(edges[4])}",
                 f".csparam average_stop = {number(edges[-2])}"]
    (HERE / f"{name}.spice").write_text("\n".join(head + lines) + "\n")
    if expected:
        times = " ".join(number(time) for time, _ in reads)
        words = " ".join(str(word) for _, word in reads)
        (HERE / f"{name}_expected.spice").write_text(
            f"* {name}: sample time and expected word of each read, written by march.py\n"
            f"let read_count = {len(reads)}\n"
            f"compose sample_time values {times}\n"
            f"compose expected_word values {words}\n")


def main():
    # the decks count wrong bits out of exactly this many
    assert sum(not is_write for is_write, _, _ in march()) == 32
    write_set("march_fast", march(), 20e-9, "{vdd}", 0)
    write_set("march_lv", march(), 100e-9, "{vdd_lv}", 1)
    write_set("alternate", alternate(), 20e-9, "{vdd}", 0, expected=False)
    write_set("idle_fast", idle_writes(), 20e-9, "{vdd}", 0, expected=False, averaged=False)
    write_set("idle_lv", idle_writes(), 100e-9, "{vdd_lv}", 1, expected=False, averaged=False)


if __name__ == "__main__":
    main()
