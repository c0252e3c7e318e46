"""The macro testbench's access program: reset, calibration, checkerboard, alternating reads and writes, read-back."""

import argparse
import dataclasses
from pathlib import Path

PERIOD_NS = 20.0
HIGH_NS = 10.0
FIRST_EDGE_NS = 10.0
SETUP_NS = 6.0
STROBE_BEFORE_EDGE_NS = 0.5

WORDS = 16
BITS = 16
RESET_CYCLES = 4
CALIBRATION_LIMIT = 130
STANDBY_CYCLES = 5

HEADER = "Typed out by python3 -m sumac.macro_program; edit the program, not this file."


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


def program():
    """Accesses with their cycle counted from the first edge after READY was seen."""
    accesses = []
    cycle = 0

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


def reads():
    return [access for access in program() if not access.write]


def edge_ns(cycle):
    """Rising edge of CLK that starts the given cycle, counted from the first edge."""
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def release_ns():
    return edge_ns(RESET_CYCLES) - SETUP_NS


def start_from_marker(marker_ns):
    """First edge of the program, from the time the tester raises its start marker."""
    return round((marker_ns + SETUP_NS - FIRST_EDGE_NS) / PERIOD_NS)


def strobe_ns(access, start):
    """Read data is sampled just before the edge after the read."""
    return edge_ns(start + access.cycle + 1) - STROBE_BEFORE_EDGE_NS


def alternating_cycles():
    """First and last cycle of the alternating reads and writes."""
    first = WORDS
    last = first + 2 * WORDS - 1
    cycles = {access.cycle for access in program()}
    assert first in cycles and last in cycles
    return first, last + 1


def stop_cycle():
    """The clock stays low from this cycle on, after the edge that samples the last read."""
    return max(access.cycle for access in program()) + 2


# Tester for d_cosim

def _word(access):
    return (int(access.write) << 20) | (access.address << 16) | access.data


def tester():
    """Verilog that drives CLK, RST_N and the access program, and starts the program once READY is high."""
    accesses = sorted(program(), key=lambda access: access.cycle)
    assert [access.cycle for access in accesses] == list(range(len(accesses)))
    low_ns = PERIOD_NS - HIGH_NS
    table = "\n".join(f"    access_table[{access.cycle}] = 21'h{_word(access):06x};" for access in accesses)
    return f"""`timescale 1ns / 1ps

// {HEADER}
// out: finished, started, din[15:0], addr[3:0], we, ce, rst_n, clk (in[0] is READY)
module sumac_program (
  input  wire [0:0]  in,
  output reg  [25:0] out
);

  reg [20:0] access_table [0:{len(accesses) - 1}];
  integer cycle;
  integer start;
  integer index;

  initial begin
{table}
  end

  initial begin
    out = 26'd0;
    start = -1;
    #{FIRST_EDGE_NS:g};
    for (cycle = 0; start < 0 || cycle < start + {stop_cycle()}; cycle = cycle + 1) begin
      out[0] = 1'b1;
      if (start < 0 && (in[0] === 1'b1 || cycle >= {RESET_CYCLES + CALIBRATION_LIMIT}))
        start = cycle + 1;
      #{HIGH_NS:g};
      out[0] = 1'b0;
      #{low_ns - SETUP_NS:g};

      // Inputs for the next edge
      if (cycle + 1 == {RESET_CYCLES})
        out[1] = 1'b1;
      index = start < 0 ? -1 : cycle + 1 - start;
      if (index >= 0 && index < {len(accesses)}) begin
        out[24] = 1'b1;
        out[2] = 1'b1;
        out[3] = access_table[index][20];
        out[7:4] = access_table[index][19:16];
        out[23:8] = access_table[index][15:0];
      end else begin
        out[23:2] = 22'd0;
      end
      #{SETUP_NS:g};
    end

    // Clock stopped low for the standby measurement
    #{STANDBY_CYCLES * PERIOD_NS:g};
    out[25] = 1'b1;
  end

endmodule
"""


def parameters():
    """Measurement windows relative to the program's first edge, for the deck."""
    first, last = alternating_cycles()
    lines = [f"* {HEADER}", "",
             f".param t_period={PERIOD_NS:g}n t_first_edge={FIRST_EDGE_NS:g}n t_setup={SETUP_NS:g}n",
             f".param t_release={release_ns():g}n",
             f".param alternate_from={first} alternate_to={last}",
             f".param standby_from={stop_cycle() + 2} standby_to={stop_cycle() + STANDBY_CYCLES}",
             f".param t_limit={edge_ns(RESET_CYCLES + CALIBRATION_LIMIT + stop_cycle() + STANDBY_CYCLES + 2):g}n", ""]
    return "\n".join(lines)


FILES = {"sumac_program.v": tester, "macro_windows.spice": parameters}


def main():
    parser = argparse.ArgumentParser(description="Write the macro testbench's tester and windows")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--check", action="store_true", help="fail if a file differs, and write nothing")
    args = parser.parse_args()
    stale = []
    for name, make in FILES.items():
        path, text = args.folder / name, make()
        if not args.check:
            path.write_text(text)
        elif not path.exists() or path.read_text() != text:
            stale.append(name)
    if stale:
        raise SystemExit(f"out of date in {args.folder}: {', '.join(stale)}; run python3 -m sumac.macro_program {args.folder}")


if __name__ == "__main__":
    main()
