"""Model testbench: fits the write and read model from block simulations at one corner."""

import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from sumac import model

ROOT = Path(__file__).resolve().parents[1]
SEED = 11
PARALLEL = 2
FIT_FILE = "model_fit.json"
FIGURES_FILE = "model_figures.txt"

# Cell fit: mismatched samples of each bit position at the first edge, nominal cells at both
CELL_EDGES_PS = (60.0, 140.0)
CELL_SAMPLES = 4
CELL_STEPS = 9
CELL_LOWEST_NS = 0.02
CELL_HIGHEST_NS = 3.0
WORDLINE_OHMS = 200
BITLINE_OHMS = 300
BITLINE_FF = 15.1

# Write path copies and sense tiles under mismatch
PULSE_COPIES = 3
SENSE_TILES = 4
OFFSET_STEPS = 7
OFFSET_RANGE_MV = 64.0
SAE_EDGE_NS = 0.3
NOISE_WINDOW_NS = 0.5
SAE_SHARES = (0.6, 0.55, 0.5, 0.45, 0.4, 0.35)

# Reference: b0 on the far-end replica through the write chain
REFERENCE_STEPS = 9
REFERENCE_HIGHEST_NS = 2.5

# Write-gate widths of the 17 cells on a row (two pixels and the replica), for the lumped gate load
WRITE_NFET_UM = [0.42 + 0.21 * bit for bit in range(model.BITS)]
WRITE_PFET_UM = [0.84 + 0.21 * bit for bit in range(model.BITS)]
ROW_NFET_UM = 2 * sum(WRITE_NFET_UM) + WRITE_NFET_UM[0]
ROW_PFET_UM = 2 * sum(WRITE_PFET_UM) + WRITE_PFET_UM[0]
ROW_READ_UM = 17 * 0.42


class BenchError(Exception):
    pass


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def head(title, environment, mismatch, seed=SEED):
    """Title, fixed seed, the corner's header and the blocks' netlist.

    The seed goes ahead of the header because ngspice keeps the first seed option it reads.
    Source stepping replaces gmin stepping: at ss, 1.4 V and 0 C the write chain's operating
    point took about 4000 iterations of gmin stepping before each transient, and 200 this way.
    """
    return "\n".join([
        f"SUMAC model: {title}",
        f".option seed={seed}",
        f".include {environment['header']}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        f".include {environment['netlist']}",
        ".options gminsteps=0",
        "",
    ])


def supply_loop(body):
    """Runs body at both range-end supplies, with $&supply and $&half set."""
    lines = [f"foreach supply_value {model.SUPPLIES[0]} {model.SUPPLIES[1]}",
             "let supply = $supply_value", "let half = supply/2"]
    return lines + body + ["end"]


# Bit cells alone, each on its own wordline sources

def wordline_points(half_ramp, level, tests, complement):
    """PWL points of WWL (or WWLB) through the controller's sequence.

    A long write at 1 ns and 50 ns sets the cell, and the test pulses open at 6.6 ns and 55.6 ns.
    A test pulse's corners are the ngspice variables named in tests: suffix r ends the rising ramp,
    a and b start and end the falling one, and p (q for WWLB) is its top level.
    """
    high, low = (0, level) if complement else (level, 0)
    points = [("0", low)]
    for start, close in (("1n", "2.5n"), ("6.6n", tests[0]), ("50n", "51.5n"), ("55.6n", tests[1])):
        if close.startswith("$"):
            top = close + ("q" if complement else "p")
            points += [(f"{start}-{half_ramp}", low), (close + "r", top), (close + "a", top), (close + "b", low)]
        else:
            points += [(f"{start}-{half_ramp}", low), (f"{start}+{half_ramp}", high),
                       (f"{close}-{half_ramp}", high), (f"{close}+{half_ramp}", low)]
    return points


def cell_deck(environment, temp, cells, mismatch, seed, kind):
    """Minimum passing pulses of cells driven alone, bisected together at both supplies.

    cells holds (bit, edge in ps, label) for each instance. Writing 0 is bisected on the first
    half of the sequence alone; writing 1 is then tried at the width found, and bisected only for
    the cells that fail it. Each line printed holds the larger of the two pulses' bounds, and a
    flag that is 0 unless the cell wrote both values within the range and failed somewhere in it.
    """
    count = len(cells)
    what = "under mismatch" if mismatch else "nominal"
    lines = [head(f"bit cells {what} at {temp:g} C", environment, mismatch, seed), ".options klu",
             f"vdd vdd 0 {model.SUPPLIES[0]}",
             "* The data and the read wordline are common; each cell has its own wordline sources.",
             "vwbl wbl_source 0 pwl(0 0 1n 0)", "vrwl rwl_source 0 pwl(0 0 1n 0)"]
    for index, (bit, _, _) in enumerate(cells):
        lines += [f"vwl{index} wl{index}_source 0 pwl(0 0 1n 0)", f"rwl{index} wl{index}_source wl{index} {WORDLINE_OHMS}",
                  f"vwlb{index} wlb{index}_source 0 pwl(0 0 1n 0)",
                  f"rwlb{index} wlb{index}_source wlb{index} {WORDLINE_OHMS}",
                  f"rbl{index} wbl_source bl{index} {BITLINE_OHMS}", f"cbl{index} bl{index} 0 {BITLINE_FF}f",
                  f"rrd{index} rwl_source rd{index} {WORDLINE_OHMS}",
                  f"xc{index} bl{index} vdd wl{index} wlb{index} rd{index} vdd 0 sumac_cell_b{bit}"]
    lines.append(".ic " + " ".join(f"v(xc{index}.q)={model.SUPPLIES[0]} v(xc{index}.qb)=0" for index in range(count)))

    set_sources = []
    for index, (_, edge, _) in enumerate(cells):
        half_ramp = f"{edge / 1.6 * 1e-12:.4e}"
        # A test pulse shorter than its ramps becomes a triangle with the same 50% points.
        for name, opening, width in (("c0", "6.6n", f"w0[{index}]"), ("c1", "55.6n", f"w1[{index}]")):
            set_sources += [f"let middle = {opening} + {width}/2",
                            f"let short = {width} lt 2*{half_ramp}",
                            f"let {name}r = short*(middle - 0.5e-12) + (1 - short)*({opening} + {half_ramp})",
                            f"let {name}a = short*(middle + 0.5e-12) + (1 - short)*({opening} + {width} - {half_ramp})",
                            f"let {name}b = {opening} + {width} + {half_ramp}",
                            f"let {name}p = supply*(short*({width}/2 + {half_ramp})/(2*{half_ramp}) + (1 - short))",
                            f"let {name}q = supply - {name}p"]
        for name, complement in ((f"vwl{index}", False), (f"vwlb{index}", True)):
            points = wordline_points(half_ramp, "$&supply", ("$&c0", "$&c1"), complement)
            text = " ".join(f"{time} {value}" for time, value in points)
            set_sources.append(f"alter @{name}[pwl] = [ {pwl_numbers(text)} ]")

    def judge(stop, names):
        block = [f"tran 0.1n {stop}"]
        for index in range(count):
            block += [f"meas tran {name}{index} find v(xc{index}.qb) at={at}" for name, at in names]
        block += ["set run = $curplot", "setplot const"]
        for index in range(count):
            for name, _ in names:
                test = "gt" if name == "qa" else "lt"
                variable = "pass0" if name == "qa" else "pass1"
                block.append(f"let {variable}[{index}] = {{$run}}.{name}{index} {test} half")
        return block + ["destroy $run"]

    control = [".control", "save " + " ".join(f"xc{index}.qb" for index in range(count)), f"option temp={temp}"]
    body = ["alter vdd dc = $&supply",
            "alter @vwbl[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 54n 0 54.1n $&supply ]",
            "alter @vrwl[pwl] = [ 0 0 45.3n 0 45.4n $&supply 46.8n $&supply 46.9n 0 94.3n 0 94.4n $&supply "
            "95.8n $&supply 95.9n 0 ]",
            f"let lo0 = vector({count})*0 + {CELL_LOWEST_NS}n", f"let hi0 = vector({count})*0 + {CELL_HIGHEST_NS}n",
            f"let found0 = vector({count})*0", "let found1 = found0", "let missed0 = found0",
            "let pass0 = found0", "let pass1 = found0",
            "* writing 0",
            "let step = 0", f"while step le {CELL_STEPS}",
            "if step eq 0", "let w0 = hi0", "else", "let w0 = (lo0 + hi0)/2", "end", "let w1 = w0"]
    body += set_sources + judge("47n", [("qa", "46.3n")])
    body += ["let hi0 = pass0*w0 + (1 - pass0)*hi0", "let lo0 = pass0*lo0 + (1 - pass0)*w0",
             "let found0 = found0 + pass0", "let missed0 = missed0 + (1 - pass0)", "let step = step + 1", "end",
             "* writing 1, first at the write-0 pulse found",
             "let w0 = hi0", "let w1 = hi0"]
    body += set_sources + judge("96n", [("qa", "46.3n"), ("qb", "95.3n")])
    body += ["let lo1 = hi0", f"let hi1 = pass1*hi0 + (1 - pass1)*{CELL_HIGHEST_NS}n",
             "let found1 = pass1",
             "if mean(pass1) lt 1",
             "let step = 0", f"while step le {CELL_STEPS}",
             "if step eq 0", "let w1 = hi1", "else", "let w1 = (lo1 + hi1)/2", "end"]
    body += set_sources + judge("96n", [("qb", "95.3n")])
    body += ["let hi1 = pass1*w1 + (1 - pass1)*hi1", "let lo1 = pass1*lo1 + (1 - pass1)*w1",
             "let found1 = found1 + pass1", "let step = step + 1", "end", "end",
             "let limit = (hi1 gt hi0)*hi1 + (hi1 le hi0)*hi0",
             "let seen = (found0 gt 0) & (found1 gt 0) & (missed0 gt 0)"]
    for index, (bit, edge, label) in enumerate(cells):
        body += [f"let value = limit[{index}]*1e12", f"let flag = seen[{index}]",
                 f'echo "{kind} {temp:g} $&supply {bit} {edge:g} {label} $&value $&flag"']
    control += supply_loop(body) + [".endc", ".end", ""]
    return "\n".join(lines + control)


def pwl_numbers(text):
    """Sums such as 6.6n-3.75e-11 folded into numbers; ngspice variables are left alone."""
    words = []
    for word in text.split():
        if word.startswith("$"):
            words.append(word)
            continue
        match = re.fullmatch(r"([0-9.]+n)([-+])([0-9.e+-]+)", word)
        if match:
            value = float(match.group(1)[:-1]) * 1e-9
            value += float(match.group(3)) * (1 if match.group(2) == "+" else -1)
            words.append(f"{value:.5e}")
        else:
            words.append(word)
    return " ".join(words)


# Write path: pulse generator and row driver, each copy with its own mismatch

def pulse_deck(environment, temp, copy):
    """One mismatched copy of the pulse generator and a row driver, every code in one run.

    Each copy has a seed of its own, and keeps it at both temperatures.
    """
    lines = [head(f"write pulse at the far-end wordline under mismatch at {temp:g} C", environment, mismatch=True,
                  seed=SEED + 20 + copy),
             ".options klu", f"vdd vdd 0 {model.SUPPLIES[0]}",
             "* One code a cycle of 12 ns: WEN high from 0.3 ns to 10.3 ns, code set during the low phase",
             "vwen wen_source 0 pwl(0 0 1n 0)", "rwen wen_source wen 200",
             "vren ren_source 0 0", "rren ren_source ren 200",
             f"vsel sel_source 0 {model.SUPPLIES[0]}", "rsel sel_source sel 500"]
    for bit in range(3):
        lines += [f"vc{bit} c{bit}_source 0 pwl(0 0 1n 0)", f"rc{bit} c{bit}_source c{bit} 500"]
    lines += [
        "* The row driver loaded as in the core: the other 15 drivers on WPULSE, the row's wires and",
        "* the gates of its 17 cells, each kind as one device of the summed width",
        "xpulse wen c0 c1 c2 wpulse vdd 0 sumac_pulse",
        "cwp wpulse 0 6.6f",
        f"xbusp vdd wpulse vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 {junctions(30)}",
        f"xbusn vdd wpulse vdd 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 {junctions(22.5)}",
        "xrow sel sel ren wpulse rwl wwl wwlb vdd 0 sumac_rowdriver",
        "cwwl wwl 0 35.5f", "cwwlb wwlb 0 31.0f", "crwl rwl 0 36.9f",
        f"xgn 0 wwl 0 0 sky130_fd_pr__nfet_01v8 w={ROW_NFET_UM:.4g} l=0.15 {junctions(ROW_NFET_UM)}",
        f"xgp 0 wwlb 0 vdd sky130_fd_pr__pfet_01v8 w={ROW_PFET_UM:.4g} l=0.15 {junctions(ROW_PFET_UM)}",
        f"xgr 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w={ROW_READ_UM:.4g} l=0.35 {junctions(ROW_READ_UM)}",
    ]
    control = [".control", "save wen wwl", f"option temp={temp}"]
    wen = " ".join(f"{12 * code + 0.3:g}n 0 {12 * code + 0.4:g}n $&supply {12 * code + 10.3:g}n $&supply "
                   f"{12 * code + 10.4:g}n 0" for code in range(model.CODES))
    body = ["alter vdd dc = $&supply", "alter vsel dc = $&supply", f"alter @vwen[pwl] = [ 0 0 {wen} ]"]
    for bit in range(3):
        points = ["0", "0"]
        for code in range(1, model.CODES):
            before = ((code - 1) >> bit) & 1
            after = (code >> bit) & 1
            if before != after:
                points += [f"{12 * code - 1:g}n", "$&supply" if before else "0",
                           f"{12 * code - 0.9:g}n", "$&supply" if after else "0"]
        body.append(f"alter @vc{bit}[pwl] = [ {' '.join(points)} 100n {'$&supply' if (7 >> bit) & 1 else '0'} ]")
    body.append("tran 0.1n 96n")
    for code in range(model.CODES):
        window = f"from={12 * code}n to={12 * code + 11.5}n"
        body += [f"meas tran wen{code} when v(wen)=$&half rise=1 {window}",
                 f"meas tran open{code} when v(wwl)=$&half rise=1 {window}",
                 f"meas tran close{code} when v(wwl)=$&half fall=1 {window}",
                 f"meas tran low{code} when v(wwl)=$&tenth rise=1 {window}",
                 f"meas tran high{code} when v(wwl)=$&ninetenths rise=1 {window}"]
    for code in range(model.CODES):
        body += [f"let width = (close{code} - open{code})*1e12",
                 f"let edge = (high{code} - low{code})*1e12",
                 f"let delay = (open{code} - wen{code})*1e12",
                 f'echo "pulse {temp:g} $&supply {copy} {code} $&width $&edge $&delay"']
    body.append("destroy $curplot")
    control += supply_loop(["let tenth = supply/10", "let ninetenths = supply*0.9"] + body) + [".endc", ".end", ""]
    return "\n".join(lines + control)


# Read path: RBL to DRBL split, offset under mismatch and noise

def split_deck(environment, temp):
    """The read-yield testbench's column, read at both supplies with no mismatch."""
    source = (ROOT / "bench" / "readyield.sp").read_text().split("\n")
    netlist = []
    for line in source[1:]:
        if line.strip().lower() == ".control":
            break
        netlist.append(line)
    control = [".control", "save v(clk) v(sae) v(rbl) v(drbl)"]
    body = ["alterparam vdd = $supply_value", "foreach stored_value 1 0", "alterparam stored = $stored_value",
            "reset", f"option temp={temp}", "tran 50p 9n",
            "meas tran clock when v(clk)=$&half rise=1",
            "meas tran enable when v(sae)=$&half rise=1 from=clock",
            "meas tran rbl_at find v(rbl) at=enable", "meas tran drbl_at find v(drbl) at=enable",
            "let split = (rbl_at - drbl_at)*1000",
            f'echo "split {temp:g} $&supply $stored_value $&split"',
            "destroy $curplot", "end"]
    control += supply_loop(body) + [".endc", ".end", ""]
    return head(f"read split at sense enable at {temp:g} C", environment, mismatch=False) + "\n".join(netlist + control)


def offset_deck(environment, temp):
    """Input offset of mismatched sense tiles, bisected together at both supplies.

    SAE rises through 200 ohm with a fixed edge, in place of the timing block, to keep the run
    short. A tile whose threshold lies outside the bisection's range fails the run.
    """
    lines = [head(f"sense offset under mismatch at {temp:g} C", environment, mismatch=True, seed=SEED + 40),
             f".param vdd={model.SUPPLIES[0]}", ".param vcm={vdd-0.3}"]
    lines += [f".param vdiff{tile}=0" for tile in range(SENSE_TILES)]
    lines += [
        ".options noinit klu",
        "Vdd vdd 0 {vdd}",
        "Vpreb preb_src 0 {vdd}", "Rpreb preb_src preb 200",
        "Vdrwl drwl_src 0 0", "Rdrwl drwl_src drwl 200",
        f"Vsae sae_src 0 pwl(0 0 0.5n 0 {0.5 + SAE_EDGE_NS / 0.8:.4g}n {{vdd}})", "Rsae sae_src sae 200",
    ]
    for tile in range(SENSE_TILES):
        lines += [
            f"Xdrains{tile} rbl{tile} 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 {junctions(6.72)}",
            f"Crbl{tile} rbl{tile} 0 11.3f", f"Cdrbl{tile} drbl{tile} 0 1.5f",
            f"Xsense{tile} rbl{tile} drbl{tile} drwl preb sae dout{tile} vdd 0 sumac_sense",
            f"Cdout{tile} dout{tile} 0 20f",
        ]
    lines.append(".ic " + " ".join(f"v(rbl{tile})={{vcm+vdiff{tile}/2}} v(drbl{tile})={{vcm-vdiff{tile}/2}}"
                                   for tile in range(SENSE_TILES)))
    control = [".control", "save " + " ".join(f"xsense{tile}.outr xsense{tile}.outd" for tile in range(SENSE_TILES))]
    body = ["alterparam vdd = $supply_value",
            f"let lo = vector({SENSE_TILES})*0 - {OFFSET_RANGE_MV / 1000:g}",
            f"let hi = vector({SENSE_TILES})*0 + {OFFSET_RANGE_MV / 1000:g}",
            f"let one = vector({SENSE_TILES})*0",
            "let step = 0", f"while step lt {OFFSET_STEPS}", "let trial = (lo + hi)/2"]
    for tile in range(SENSE_TILES):
        body += [f"let value = trial[{tile}]", f"alterparam vdiff{tile} = $&value"]
    body += ["reset", f"option temp={temp}", f"tran 20p {0.5 + SAE_EDGE_NS / 0.8 + 1.5:.4g}n",
             "set run = $curplot", "setplot const"]
    for tile in range(SENSE_TILES):
        body += [f"let split = {{$run}}.v(xsense{tile}.outr) - {{$run}}.v(xsense{tile}.outd)",
                 f"let one[{tile}] = split[length(split) - 1] gt 0"]
    body += ["destroy $run", "let lo = one*trial + (1 - one)*lo", "let hi = one*hi + (1 - one)*trial",
             "let step = step + 1", "end"]
    for tile in range(SENSE_TILES):
        body += [f"let offset = (lo[{tile}] + hi[{tile}])/2*1000",
                 f'echo "offset {temp:g} $&supply {tile} $&offset"']
    control += supply_loop(body) + [".endc", ".end", ""]
    return "\n".join(lines + control)


def noise_deck(environment):
    """StrongARM early in its evaluation, noise referred to RBL.

    ngspice has no periodic noise analysis, so we take .noise at a DC point that stands for the
    start of evaluation: SAE part-way up, high enough to saturate the input pair and low enough
    that the reset devices still hold both outputs above 80% of VDD. The highest such SAE level
    from a short list is used. The reset devices' noise is counted too, which errs high. The
    density is integrated up to 1/(2 T) for an evaluation window T. KLU is not set here,
    because it breaks .noise.
    """
    lines = [head("sense noise referred to the input", environment, mismatch=False),
             f".param vdd={model.SUPPLIES[0]}", ".param vcm={vdd-0.3}", ".param share=0.5",
             "Vdd vdd 0 {vdd}", "Vpreb preb_src 0 {vdd}", "Rpreb preb_src preb 200",
             "Vdrwl drwl_src 0 0", "Rdrwl drwl_src drwl 200",
             "Vsae sae_src 0 {vdd*share}", "Rsae sae_src sae 200",
             "Vrbl rbl_src 0 dc {vcm} ac 1", "Rrbl rbl_src rbl 10",
             "Vdrbl drbl_src 0 dc {vcm}", "Rdrbl drbl_src drbl 10",
             "Xsense rbl drbl drwl preb sae dout vdd 0 sumac_sense", "Cdout dout 0 20f"]
    bandwidth = 1.0 / (2.0 * NOISE_WINDOW_NS * 1e-9)
    control = [".control"]
    for temp in model.TEMPERATURES:
        for supply in model.SUPPLIES:
            control += ["let chosen = 0"]
            for share in SAE_SHARES:
                control += [f"alterparam vdd = {supply}", f"alterparam share = {share}", "reset",
                            f"option temp={temp:g}", "op",
                            f"let held = (v(xsense.outr) gt {0.8 * supply:.4g}) & (v(xsense.outd) gt {0.8 * supply:.4g})",
                            f"if held & (chosen eq 0)", f"let chosen = {share}", "end", "destroy $curplot"]
            control += ["if chosen gt 0", f"alterparam vdd = {supply}", "alterparam share = $&chosen", "reset",
                        f"option temp={temp:g}",
                        f"noise v(xsense.outr, xsense.outd) vrbl dec 20 1e3 {bandwidth:.4g}",
                        "let total = inoise_total*1e3",
                        f'echo "noise {temp:g} {supply} $&chosen $&total"', "end"]
    return "\n".join(lines + control + [".endc", ".end", ""])


# Reference on the transistors: b0 on the far-end replica through the write chain

def reference_deck(environment):
    lines = [head("b0's minimum passing pulse through the write chain", environment, mismatch=False),
             ".options klu", f".include {ROOT / 'bench' / 'write_chain.spice'}", ""]
    control = f"""
.control
save vdd wwl xrep.qb
op
set run = $curplot
setplot const
let supply = {{$run}}.v(vdd)
destroy $run
let half = supply/2

* The bus is driven by the bisection source and WEN stays high, as in the pulse testbench. Writing
* 0 is bisected on the first half of the sequence alone, then writing 1 is tried at the width found.
* Widths are measured only on passing trials, since a runt never reaches VDD/2 at the far end.
alter rgen = 1g
alter rsrc = 200
alter @vwen[pwl] = [ 0 $&supply 200n $&supply ]
alter @vd[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 54n 0 54.1n $&supply ]
alter @vren[pwl] = [ 0 0 45.3n 0 45.4n $&supply 46.8n $&supply 46.9n 0 94.3n 0 94.4n $&supply 95.8n $&supply 95.9n 0 ]
let lo = 0
let hi = {REFERENCE_HIGHEST_NS}n
let found = 0
let width0 = 0
let step = 0
while step le {REFERENCE_STEPS}
  if step eq 0
    let trial = hi
  else
    let trial = (lo + hi)/2
  end
  let close = 6.6n + trial
  let fall = close + 0.1n
  alter @vtest[pwl] = [ 0 0 6.5n 0 6.6n $&supply $&close $&supply $&fall 0 55.5n 0 55.6n $&supply 55.9n $&supply 56n 0 ]
  tran 0.1n 47n
  meas tran q0 find v(xrep.qb) at=46.3n
  let pass = q0 gt half
  if pass
    meas tran open0 when v(wwl)=$&half rise=1 from=5n to=30n
    meas tran close0 when v(wwl)=$&half fall=1 from=5n to=30n
    let width = close0 - open0
  end
  set run = $curplot
  setplot const
  let pass = {{$run}}.pass
  if pass
    let hi = trial
    let found = 1
    let width0 = {{$run}}.width
  else
    let lo = trial
  end
  destroy $run
  let step = step + 1
end

* Writing 1 at the write-0 pulse found, and bisected above it only if that fails
let lo1 = hi
let hi1 = hi
let found1 = 0
let width1 = 0
let step = -1
while step le {REFERENCE_STEPS}
  if step eq -1
    let trial1 = hi
  else
    if step eq 0
      let hi1 = {REFERENCE_HIGHEST_NS}n
      let trial1 = hi1
    else
      let trial1 = (lo1 + hi1)/2
    end
  end
  let close = 6.6n + hi
  let fall = close + 0.1n
  let close1 = 55.6n + trial1
  let fall1 = close1 + 0.1n
  alter @vtest[pwl] = [ 0 0 6.5n 0 6.6n $&supply $&close $&supply $&fall 0 55.5n 0 55.6n $&supply $&close1 $&supply $&fall1 0 ]
  tran 0.1n 97n
  meas tran q1 find v(xrep.qb) at=95.3n
  let pass1 = q1 lt half
  if pass1
    meas tran open1 when v(wwl)=$&half rise=1 from=54n to=80n
    meas tran close1 when v(wwl)=$&half fall=1 from=54n to=80n
    let width = close1 - open1
  end
  set run = $curplot
  setplot const
  let pass1 = {{$run}}.pass1
  if pass1
    let hi1 = trial1
    let found1 = 1
    let width1 = {{$run}}.width
  else
    let lo1 = trial1
  end
  destroy $run
  if (step eq -1) & pass1
    let step = {REFERENCE_STEPS}
  end
  let step = step + 1
end
let width0_ps = width0*1e12
let width1_ps = width1*1e12
echo "reference $&found $&found1 $&width0_ps $&width1_ps"
.endc
.end
"""
    return "\n".join(lines) + control


# Running and reading

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    for line in (result.stdout + result.stderr).split("\n"):
        text = line.strip().lower()
        if text.startswith("error") or "timestep too small" in text or "aborted" in text:
            raise BenchError(f"{deck.name}: {line.strip()}")
    return result.stdout


def records(output, kind, fields):
    """Rows of numbers echoed as 'kind a b c', each with exactly fields numbers."""
    rows = []
    for line in output.split("\n"):
        words = line.split()
        if not words or words[0] != kind:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"garbled {kind} line: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"garbled {kind} line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{kind} line holds a value that is not finite: {line.strip()}")
        rows.append(values)
    return rows


def end_index(supply, temp):
    for i, value in enumerate(model.SUPPLIES):
        if abs(value - supply) < 1e-6:
            break
    else:
        raise BenchError(f"supply {supply} is not a range end")
    for j, value in enumerate(model.TEMPERATURES):
        if abs(value - temp) < 1e-6:
            return i, j
    raise BenchError(f"temperature {temp} is not a range end")


def fit_cells(mismatch_rows, nominal_rows):
    """mu and sigma of each bit's minimum passing pulse, in ps, per range end and edge.

    The mismatched samples give mu and sigma at the first edge. The nominal cells at both edges
    carry mu to the second edge, and sigma is taken as the same there.
    """
    samples = numpy.full((2, 2, model.BITS, CELL_SAMPLES), numpy.nan)
    nominal = numpy.full((2, 2, model.BITS, len(CELL_EDGES_PS)), numpy.nan)
    for rows, table, expected in ((mismatch_rows, samples, samples.size), (nominal_rows, nominal, nominal.size)):
        if len(rows) != expected:
            raise BenchError(f"the cell fit printed {len(rows)} pulses, expected {expected}")
        for temp, supply, bit, edge, label, pulse, seen in rows:
            if seen != 1:
                raise BenchError(f"b{int(bit)} cell {int(label)} at {supply} V, {temp:g} C and a {edge:g} ps edge "
                                 f"has a minimum passing pulse outside {CELL_LOWEST_NS} to {CELL_HIGHEST_NS} ns")
            i, j = end_index(supply, temp)
            slot = int(label) if table is samples else CELL_EDGES_PS.index(edge)
            table[i, j, int(bit), slot] = pulse
    if numpy.isnan(samples).any() or numpy.isnan(nominal).any():
        raise BenchError("the cell fit left a pulse unmeasured")
    mu_first = samples.mean(axis=3)
    sigma = samples.std(axis=3, ddof=1)
    mu = numpy.stack([mu_first, mu_first + nominal[:, :, :, 1] - nominal[:, :, :, 0]], axis=2)
    return mu, numpy.stack([sigma, sigma], axis=2)


def fit_pulses(rows):
    expected = 4 * PULSE_COPIES * model.CODES
    if len(rows) != expected:
        raise BenchError(f"the write path printed {len(rows)} pulses, expected {expected}")
    table = numpy.full((2, 2, PULSE_COPIES, model.CODES, 3), numpy.nan)
    for temp, supply, copy, code, width, edge, delay in rows:
        if width <= 0 or edge <= 0 or delay <= 0:
            raise BenchError(f"code {int(code)} of copy {int(copy)} at {supply} V, {temp:g} C gave a width of "
                             f"{width:g} ps, an edge of {edge:g} ps and a delay of {delay:g} ps")
        i, j = end_index(supply, temp)
        table[i, j, int(copy), int(code)] = (width, edge, delay)
    if numpy.isnan(table).any():
        raise BenchError("the write path left a pulse unmeasured")
    return table


def fit_splits(rows):
    if len(rows) != 8:
        raise BenchError(f"the read split printed {len(rows)} values, expected 8")
    one = numpy.full((2, 2), numpy.nan)
    zero = numpy.full((2, 2), numpy.nan)
    for temp, supply, stored, split in rows:
        i, j = end_index(supply, temp)
        if stored == 1:
            one[i, j] = -split
        else:
            zero[i, j] = split
    if numpy.isnan(one).any() or numpy.isnan(zero).any():
        raise BenchError("the read split left a value unmeasured")
    return one, zero


def fit_offsets(rows):
    if len(rows) != 4 * SENSE_TILES:
        raise BenchError(f"the offset run printed {len(rows)} values, expected {4 * SENSE_TILES}")
    offsets = numpy.full((2, 2, SENSE_TILES), numpy.nan)
    for temp, supply, tile, offset in rows:
        if abs(offset) > OFFSET_RANGE_MV * (1 - 2.0 ** -OFFSET_STEPS) - 1e-6:
            raise BenchError(f"tile {int(tile)} at {supply} V, {temp:g} C does not decide both ways within "
                             f"{OFFSET_RANGE_MV:g} mV")
        i, j = end_index(supply, temp)
        offsets[i, j, int(tile)] = offset
    if numpy.isnan(offsets).any():
        raise BenchError("the offset run left a tile unmeasured")
    return offsets.mean(axis=2), offsets.std(axis=2, ddof=1)


def fit_noise(rows):
    if len(rows) != 4:
        raise BenchError(f"the noise run printed {len(rows)} values, expected 4")
    noise = numpy.full((2, 2), numpy.nan)
    for temp, supply, share, total in rows:
        if not total > 0:
            raise BenchError(f"input-referred noise of {total} mV at {supply} V, {temp:g} C")
        noise[end_index(supply, temp)] = total
    return noise


def reference_pulse(rows):
    """b0's minimum passing pulse on the far-end replica, the larger of writing 0 and 1, in ps."""
    if len(rows) != 1:
        raise BenchError(f"the reference printed {len(rows)} results, expected 1")
    found0, found1, width0, width1 = rows[0]
    if found0 != 1 or found1 != 1:
        raise BenchError(f"b0 on the far-end replica never wrote both values within {REFERENCE_HIGHEST_NS} ns")
    if not (width0 > 0 and width1 > 0):
        raise BenchError("a reference width was not measured")
    return max(width0, width1)


def environment_from(variables):
    try:
        environment = {
            "folder": Path(variables["SIGNOFF_DIR"]),
            "header": variables["SIGNOFF_HEADER"],
            "netlist": variables["SIGNOFF_NETLIST"],
            "corner": variables["SIGNOFF_CORNER"],
            "process": variables["SIGNOFF_PROCESS"],
            "vdd": float(variables["SIGNOFF_VDD"]),
            "temp": float(variables["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"corner supply or temperature unreadable: {error}") from None
    for name in ("header", "netlist"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{environment[name]} does not exist")
    return environment


def jobs(environment):
    """Every deck of the bench, by name."""
    decks = {"reference": reference_deck(environment), "noise": noise_deck(environment)}
    for temp in model.TEMPERATURES:
        name = f"{temp:g}c"
        for bit in range(model.BITS):
            cells = [(bit, CELL_EDGES_PS[0], sample) for sample in range(CELL_SAMPLES)]
            decks[f"cells_b{bit}_{name}"] = cell_deck(environment, temp, cells, True, SEED + bit, "cell")
        cells = [(bit, edge, 0) for edge in CELL_EDGES_PS for bit in range(model.BITS)]
        decks[f"nominal_{name}"] = cell_deck(environment, temp, cells, False, SEED, "nominal")
        for copy in range(PULSE_COPIES):
            decks[f"pulse{copy}_{name}"] = pulse_deck(environment, temp, copy)
        decks[f"offset_{name}"] = offset_deck(environment, temp)
        decks[f"split_{name}"] = split_deck(environment, temp)
    return decks


def simulate(environment):
    """Runs every deck, at most two ngspice processes at once, longest first."""
    decks = jobs(environment)
    order = sorted(decks, key=lambda name: (not name.startswith("reference"), not name.startswith("pulse"), name))
    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run_deck, environment["folder"], name, decks[name]) for name in order}
        for name in order:
            outputs[name] = futures[name].result()
    return outputs


def fit(outputs, environment):
    def gather(prefix, kind, fields):
        return [row for name, text in outputs.items() if name.startswith(prefix)
                for row in records(text, kind, fields)]

    mu, sigma = fit_cells(gather("cells", "cell", 7), gather("nominal", "nominal", 7))
    pulses = fit_pulses(gather("pulse", "pulse", 7))
    one, zero = fit_splits(gather("split", "split", 4))
    offset_mean, offset_sigma = fit_offsets(gather("offset", "offset", 4))
    noise = fit_noise(gather("noise", "noise", 4))
    return {
        "corner": environment["corner"],
        "process": environment["process"],
        "vdd": environment["vdd"],
        "temp": environment["temp"],
        "seed": SEED,
        "cell_edges_ps": list(CELL_EDGES_PS),
        "cell_mu_ps": mu.tolist(),
        "cell_sigma_ps": sigma.tolist(),
        "pulse_ps": pulses[:, :, :, :, 0].mean(axis=2).tolist(),
        "pulse_spread_ps": pulses[:, :, :, :, 0].std(axis=2, ddof=1).tolist(),
        "far_edge_ps": pulses[:, :, :, :, 1].mean(axis=(2, 3)).tolist(),
        "far_delay_ps": pulses[:, :, :, :, 2].mean(axis=(2, 3)).tolist(),
        "margin_one_mv": one.tolist(),
        "margin_zero_mv": zero.tolist(),
        "offset_mean_mv": offset_mean.tolist(),
        "offset_sigma_mv": offset_sigma.tolist(),
        "noise_mv": noise.tolist(),
        "reference_b0_ps": reference_pulse(records(outputs["reference"], "reference", 4)),
    }


def figures(parameters):
    """name = value lines of the model at the corner's own supply and temperature."""
    point = model.Point(parameters, parameters["vdd"], parameters["temp"])
    predicted = point.replica_pulse()
    reference = parameters["reference_b0_ps"]
    first = point.first_pass()
    kept = point.kept()
    lines = [("pulse_error_pct", model.pulse_error_pct(predicted, reference)),
             ("model_b0_pulse_ns", predicted / 1000), ("chain_b0_pulse_ns", reference / 1000),
             ("psnr_db", point.psnr(kept))]
    lines += [(f"ber_b{bit}", value) for bit, value in enumerate(point.bit_errors(kept))]
    lines += [("first_pass_code", first if first is not None else model.CODES), ("kept_code", kept),
              ("far_edge_ps", point.far_edge), ("far_delay_ps", point.far_delay)]
    lines += [(f"mu_b{bit}_ns", point.mu[bit] / 1000) for bit in range(model.BITS)]
    lines += [(f"sigma_b{bit}_ps", point.sigma[bit]) for bit in range(model.BITS)]
    lines += [(f"pulse_c{code}_ns", point.pulses[code] / 1000) for code in range(model.CODES)]
    lines += [(f"spread_c{code}_ps", point.spreads[code]) for code in range(model.CODES)]
    lines += [("offset_mean_mv", point.offset_mean), ("offset_sigma_mv", point.offset_sigma),
              ("noise_mv", point.noise_sigma), ("margin_one_mv", point.margin_one),
              ("margin_zero_mv", point.margin_zero), ("sense_error", point.sense_error())]
    return lines


def main():
    try:
        environment = environment_from(os.environ)
        outputs = simulate(environment)
        parameters = fit(outputs, environment)
        (environment["folder"] / FIT_FILE).write_text(json.dumps(parameters, indent=1) + "\n")
        lines = figures(parameters)
        text = "".join(f"{name} = {value:.6g}\n" for name, value in lines)
        (environment["folder"] / FIGURES_FILE).write_text(text)
    except (BenchError, model.ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
    print(text, end="")


if __name__ == "__main__":
    main()
