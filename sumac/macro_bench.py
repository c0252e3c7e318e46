"""Macro testbench at one corner: routed controller at tt and ff, d_cosim elsewhere, then the figures."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from sumac import macro_figures, macro_program

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
DECK = "macro.sp"
ROUTED_CORNERS = ("tt", "ff")
CONTROLLER = ROOT / "build" / "controller" / "sumac_cal.spice"
COSIM_LOGIC = ROOT / "build" / "rtl" / "sumac_cal_cosim.vvp"
FIGURES = ("calibration_cycles", "calibration_fail", "code", "program_start", "program_edge", "core_idd_ua",
           "controller_idd_ua", "idd_ua", "standby_ua")
EARLY_STARTS = "* EARLY STARTS"
# The first CE edge must land on its setup time: a moved source that lost its breakpoints would not.
EDGE_TOLERANCE_NS = 0.2
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"(?im)^\s*(error\b|fatal\b|.*\bfailed!|.*timestep too small|.*simulation\(s\) aborted|.*unable to open)")


class BenchFailed(Exception):
    pass


def _expanded(path, seen=()):
    """A file's lines with every .include of the project's own sources written out in place."""
    if path in seen:
        raise BenchFailed(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r'(?i)\.include\s+"?([^"\s]+)"?', line)
        if not match:
            lines.append(line)
        elif (included := (path.parent / match[1]).resolve()).is_relative_to(ROOT / "build"):
            lines.append(f'.include "{included}"')
        else:
            lines += _expanded(included, (*seen, path))
    return lines


def _without(lines, names):
    """The lines less the .subckt blocks of the given names, which the corner's cells define."""
    kept, depth = [], 0
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if depth:
            depth += (first == ".subckt") - (first == ".ends")
        elif first == ".subckt" and len(words) > 1 and words[1].lower() in names:
            depth = 1
        else:
            kept.append(line)
    if depth:
        raise BenchFailed("a .subckt has no .ends")
    return kept


def deck(corner, header, netlist):
    """The whole deck: title, the corner's models and cells, the testbench, then the controller."""
    routed = corner in ROUTED_CORNERS
    controller = BENCH / ("macro_routed.spice" if routed else "macro_cosim.spice")
    given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    title, *body = _expanded(BENCH / DECK)
    body = [line for line in _without(body, given) if line.strip().lower() != ".end"]
    if body.count(EARLY_STARTS) != 1:
        raise BenchFailed(f"{DECK} must hold the line '{EARLY_STARTS}' once")
    body[body.index(EARLY_STARTS)] = macro_program.early_starts().rstrip("\n")
    part = _without(_expanded(controller), given)
    name = "routed controller" if routed else "controller in d_cosim"
    return "\n".join([f"{title} ({corner}, {name})", f'.include "{header}"', f'.include "{netlist}"',
                      *body, *part, "", ".end", ""])


def figures(log):
    """The figures that ngspice printed, checked for errors and failed measures."""
    if errors := ERROR_LINE.findall(log):
        raise BenchFailed(f"ngspice: {errors[0].strip()[:100]}")
    values = {}
    for line in log.split("\n"):
        if match := FIGURE_LINE.match(line):
            try:
                values[match[1].lower()] = float(match[2].rstrip(","))
            except ValueError:
                raise BenchFailed(f"{match[1]} is not a number: {match[2]}") from None
    for name in FIGURES:
        if name not in values:
            raise BenchFailed(f"ngspice printed no {name}")
    if bad := [name for name, value in values.items() if not math.isfinite(value)]:
        raise BenchFailed(f"{bad[0]} is not finite")
    return values


def program_start(values):
    """The cycle at which the access program started, checked against its first CE edge."""
    start = values["program_start"]
    if start not in macro_program.start_cycles():
        raise BenchFailed(f"the access program started at cycle {start:g}, which is no listed start")
    expected_ns = macro_program.edge_ns(int(start)) - macro_program.SETUP_NS + macro_program.EDGE_NS / 2
    if abs(values["program_edge"] * 1e9 - expected_ns) > EDGE_TOLERANCE_NS:
        raise BenchFailed(f"CE first rose at {values['program_edge'] * 1e9:.3f} ns, not at {expected_ns:.3f} ns")
    return int(start)


def run(folder, corner, header, netlist):
    routed = corner in ROUTED_CORNERS
    if routed and not CONTROLLER.exists():
        raise BenchFailed(f"{CONTROLLER.relative_to(ROOT)} is missing; run make controller")
    if not routed:
        link = folder / COSIM_LOGIC.name
        link.unlink(missing_ok=True)
        link.symlink_to(COSIM_LOGIC)

    path = folder / "macro.sp"
    path.write_text(deck(corner, header, netlist))
    (folder / macro_figures.TABLE).unlink(missing_ok=True)

    # ngspice in batch mode, timed by its own CPU seconds
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "macro.log", "w") as log_file:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (folder / "macro.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchFailed(f"ngspice exited with {done.returncode}; see {folder / 'macro.log'}")
    values = figures(log)
    values["cpu_minutes"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"macro bench: the environment lacks {error}")

    try:
        values = run(folder, corner, header, netlist)
        table = macro_figures.read_table(folder / macro_figures.TABLE)
        errors = macro_figures.bit_errors(table, supply, program_start(values))
    except (BenchFailed, macro_figures.BadTable, OSError) as error:
        sys.exit(f"macro bench: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"bit_errors = {errors}")
    print(f"bits_read = {len(macro_program.reads()) * macro_program.BITS}")


if __name__ == "__main__":
    main()
