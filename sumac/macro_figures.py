"""Bit errors of the macro testbench, from the read data that the deck writes."""

from pathlib import Path

import numpy

from sumac import macro_program

TABLE = "macro_dout.txt"
HIGH_SHARE = 0.7
LOW_SHARE = 0.3


class BadTable(Exception):
    pass


def read_table(path):
    """{column name: values} of an ngspice wrdata table with one time column and vector names."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split() if lines else []
    if not header:
        raise BadTable(f"{path} is empty")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadTable(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names):
            raise BadTable(f"{path}:{number}: {len(values)} values under {len(names)} names")
        rows.append(values)
    if len(rows) < 2:
        raise BadTable(f"{path} holds fewer than two time points")
    table = dict(zip(names, numpy.array(rows).T))
    if numpy.any(numpy.diff(table[names[0]]) < 0):
        raise BadTable(f"{path}: time runs backwards")
    return table


def level(volts, supply):
    """1, 0, or None between the thresholds."""
    if volts >= HIGH_SHARE * supply:
        return 1
    if volts <= LOW_SHARE * supply:
        return 0
    return None


def read_word(table, time_s, supply):
    """The word on Q15..Q0 at a time, with None for each bit between the thresholds."""
    time = table["time"]
    if not time[0] <= time_s <= time[-1]:
        raise BadTable(f"the strobe at {time_s * 1e9:g} ns lies outside the table")
    bits = []
    for bit in range(macro_program.BITS):
        name = f"q{bit}"
        if name not in table:
            raise BadTable(f"the table has no column {name}")
        bits.append(level(numpy.interp(time_s, time, table[name]), supply))
    return bits


def bit_errors(table, supply, start=None):
    """Wrong or undecided bits over every read of the program that starts at the given cycle."""
    errors = 0
    for access in macro_program.reads(start):
        word = read_word(table, macro_program.strobe_ns(access) * 1e-9, supply)
        errors += sum(bit != (access.data >> index) & 1 for index, bit in enumerate(word))
    return errors

