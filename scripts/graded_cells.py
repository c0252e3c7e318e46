#!/usr/bin/env python3
"""Types out cells b1 to b7 from the hand-drawn b0: only the write gate's widths change."""

import re

import typed_out

BITS = 8
STEP_UM = 0.21
NOTE = "Typed out from sumac_cell_b0 by scripts/graded_cells.py; edit b0 or the script, not this file."


def write_gate_widths(bit, nfet_b0, pfet_b0):
    return round(nfet_b0 + STEP_UM * bit, 2), round(pfet_b0 + STEP_UM * bit, 2)


def width_of(text, device):
    return float(re.search(rf"name={device} W=([\d.]+) ", text)[1])


def cell(b0, bit):
    nfet, pfet = write_gate_widths(bit, width_of(b0, "M1"), width_of(b0, "M2"))
    text = b0.replace("7T cell, bit 0 (narrowest write gate)", f"7T cell, bit {bit}")
    text = re.sub(r"name=M1 W=[\d.]+ ", f"name=M1 W={nfet:g} ", text)
    text = re.sub(r"name=M2 W=[\d.]+ ", f"name=M2 W={pfet:g} ", text)
    title = text.index("\nT {7T cell")
    return text[:title] + f"\nT {{{NOTE}}} 0 -470 0 0 0.25 0.25 {{}}" + text[title:]


def files(folder):
    b0 = (folder / "sumac_cell_b0.sch").read_text()
    symbol = (folder / "sumac_cell_b0.sym").read_text()
    made = {}
    for bit in range(1, BITS):
        made[f"sumac_cell_b{bit}.sch"] = cell(b0, bit)
        made[f"sumac_cell_b{bit}.sym"] = symbol
    return made


if __name__ == "__main__":
    typed_out.main(__doc__, files, "scripts/graded_cells.py")
