"""The macro testbench's access program: reset, calibration, checkerboard, alternating reads and writes, read-back."""

import argparse
import dataclasses
from pathlib import Path

PERIOD_NS = 20.0
HIGH_NS = 10.0
FIRST_EDGE_NS = 10.0
SETUP_NS = 6.0
EDGE_NS = 0.1
STROBE_BEFORE_EDGE_NS = 0.5

WORDS = 16
BITS = 16
CODES = 8
RESET_CYCLES = 4
SYNCHRONISER_CYCLES = 2
CODE_CYCLES = 10
READY_MARGIN = 2
STANDBY_CYCLES = 5


@dataclasses.dataclass(frozen=True)
class Access:
    cycle: int
    write: bool
    address: int
    data: int


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse(data):
    return data ^ ((1 << BITS) - 1)


def edge_ns(cycle):
    """Rising edge of CLK that starts the given cycle."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def release_ns():
    return edge_ns(RESET_CYCLES) - SETUP_NS


def ready_cycles():
    """Cycles from the release to READY, for each code that can end calibration (the last also on a fail)."""
    return [SYNCHRONISER_CYCLES + CODE_CYCLES * (code + 1) for code in range(CODES)]


def start_cycles():
    """Cycle of the first access for each possible end of calibration, earliest first."""
    return [RESET_CYCLES + cycles + READY_MARGIN for cycles in ready_cycles()]


def latest_start():
    return start_cycles()[-1]


def program(start=None):
    accesses = []
    cycle = latest_start() if start is None else start

    for word in range(WORDS):
        accesses.append(Access(cycle, True, word, checkerboard(word)))
        cycle += 1

    for word in range(WORDS):
        accesses.append(Access(cycle, False, word, checkerboard(word)))
        accesses.append(Access(cycle + 1, True, word, inverse(checkerboard(word))))
        cycle += 2

    for word in range(WORDS):
        accesses.append(Access(cycle, False, word, inverse(checkerboard(word))))
        cycle += 1
    return accesses


def alternating_window_ns(start=None):
    """From the first read of the alternating part to the end of its last write."""
    cycles = [access.cycle for access in program(start)]
    first = min(cycles) + WORDS
    last = first + 2 * WORDS - 1
    assert first in cycles and last in cycles
    return edge_ns(first), edge_ns(last + 1)


def stop_cycle(start=None):
    """The clock stays low from the falling edge after this cycle's strobe."""
    return max(access.cycle for access in program(start)) + 2


def standby_window_ns(start=None):
    stop = edge_ns(stop_cycle(start))
    return stop + 2 * PERIOD_NS, stop + STANDBY_CYCLES * PERIOD_NS


def strobe_ns(access):
    """Read data is sampled just before the next rising edge."""
    return edge_ns(access.cycle + 1) - STROBE_BEFORE_EDGE_NS


def reads(start=None):
    return [access for access in program(start) if not access.write]


# Stimulus

def _levels(changes, end, anchors=()):
    """PWL points for a 0/1 signal that takes each (time, level) in turn, with real edges.

    An anchor time gets its two points even where the level holds. A source that is altered in
    the middle of a run then finds its next breakpoint there, because ngspice only schedules a PWL
    source's next breakpoint from a corner that it has just passed.
    """
    level = changes[0][1] if changes[0][0] <= 0 else 0
    points = [(0.0, level)]
    for time, new in changes:
        if new != level or time in anchors:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    points.append((end, level))
    return points


def _anchors():
    """Setup times of every first access but the latest."""
    return {edge_ns(cycle) - SETUP_NS for cycle in start_cycles()[:-1]}


def waveforms(start=None):
    """{source name: (node, PWL points)} of the clock and the access program."""
    accesses = {access.cycle: access for access in program(start)}
    end = standby_window_ns(start)[1]
    clock = []
    for cycle in range(stop_cycle(start)):
        clock += [(edge_ns(cycle), 1), (edge_ns(cycle) + HIGH_NS, 0)]
    sources = {"clk": ("clk", _levels(clock, end))}

    signals = {"ce": [], "we": []} | {f"addr{bit}": [] for bit in range(4)} | {f"din{bit}": [] for bit in range(BITS)}
    for cycle in range(max(accesses) + 2):
        access = accesses.get(cycle)
        time = edge_ns(cycle) - SETUP_NS
        values = {"ce": int(access is not None), "we": int(bool(access and access.write))}
        values |= {f"addr{bit}": (access.address >> bit) & 1 if access else 0 for bit in range(4)}
        values |= {f"din{bit}": (access.data >> bit) & 1 if access and access.write else 0 for bit in range(BITS)}
        for name, value in values.items():
            signals[name].append((time, value))
    anchors = _anchors()
    for name, changes in signals.items():
        sources[name] = (name, _levels(changes, end, anchors))
    return sources


def _pwl(name, node, points):
    pairs = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    body = "\n+ ".join(rows)
    return f"V{name} {node}_src 0 pwl(\n+ {body})\nR{name} {node}_src {node} {{rsource}}"


def stimulus():
    sources = waveforms()
    end = standby_window_ns()[1]
    lines = ["* Typed out by python3 -m sumac.macro_program; edit the program, not this file.", ""]

    lines.append("* clock, stopped low after the last strobe")
    lines.append(_pwl("clk", *sources.pop("clk")))

    lines += ["", "* reset, released between edges"]
    lines.append(_pwl("rst_n", "rst_n", _levels([(0, 0), (release_ns(), 1)], end)))

    lines += ["", "* access program, from the latest cycle at which calibration can have ended"]
    for name, (node, points) in sources.items():
        lines.append(_pwl(name, node, points))

    alternating, standby = alternating_window_ns(), standby_window_ns()
    lines += ["", "* measurement windows",
              f".param t_release={release_ns():g}n t_alternate={alternating[0]:g}n t_alternate_end={alternating[1]:g}n",
              f".param t_standby={standby[0]:g}n t_end={standby[1]:g}n t_period={PERIOD_NS:g}n",
              f".param program_start={latest_start()}", ""]
    return "\n".join(lines)


def early_starts():
    """ngspice control lines that move the program up to the first access after READY.

    The deck stops the transient when READY rises and has ready_cycles. Each branch alters the
    clock and the program's sources to one earlier start, with the measurement windows to match.
    A calibration that ends on no listed cycle keeps the latest start.
    """
    lines = []
    for cycles, start in zip(ready_cycles(), start_cycles()):
        if start == latest_start():
            continue
        alternating, standby = alternating_window_ns(start), standby_window_ns(start)
        lines.append(f"if ready_cycles eq {cycles}")
        for name, (node, points) in waveforms(start).items():
            pairs = " ".join(f"{time:g}n {'$&vdd' if level else '0'}" for time, level in points)
            lines.append(f"  alter @v{name}[pwl] = [ {pairs} ]")
        lines += [f"  let program_start = {start}",
                  f"  let alternate_from = {alternating[0]:g}n",
                  f"  let alternate_to = {alternating[1]:g}n",
                  f"  let standby_from = {standby[0]:g}n",
                  f"  let run_end = {standby[1]:g}n",
                  "end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the macro testbench's stimulus")
    parser.add_argument("output", type=Path)
    parser.add_argument("--check", action="store_true", help="fail if the file differs, and write nothing")
    args = parser.parse_args()
    text = stimulus()
    if args.check:
        if not args.output.exists() or args.output.read_text() != text:
            raise SystemExit(f"{args.output} is out of date; run python3 -m sumac.macro_program {args.output}")
    else:
        args.output.write_text(text)


if __name__ == "__main__":
    main()
