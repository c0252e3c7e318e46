#!/usr/bin/env python3
"""Types out the regular SPICE above the leaf cells: array, replica column, core and the core's wire loads."""

import typed_out

ROWS = 16
COLUMNS = 16
REPLICA = COLUMNS
BITS_PER_PIXEL = 8

# Floorplan, um: the cell as drawn, and estimates of the wires between drawn blocks
CELL_HEIGHT = 2.75
CELL_WIDTHS = [7.535 + 0.21 * bit for bit in range(BITS_PER_PIXEL)]
STRAP_WIDTH = 1.3
COLUMN_TO_TILE = 10.0
FF_PER_UM = 0.15

# The drawn array's read bitlines extract at 8.4 to 9.8 fF of wire, the far columns highest
DRAWN_RBL_FF = 9.8

HEADER = "* Typed out by scripts/netlist_core.py; edit the script, not this file.\n"


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def cell_name(column):
    return f"sumac_cell_b{column % BITS_PER_PIXEL}"


def wire(name, node, microns):
    return f"C{name} {node} VSS {FF_PER_UM * microns:.3f}f"


def subcircuit(name, ports, body, parts=()):
    lines = [HEADER, *(f".include {part}.spice" for part in parts), f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""]
    return "\n".join(lines)


def array_width():
    return sum(CELL_WIDTHS[column % BITS_PER_PIXEL] for column in range(COLUMNS))


def array_files():
    wordlines = bus("WWL", ROWS) + bus("WWLB", ROWS) + bus("RWL", ROWS)
    bitlines = bus("WBL", COLUMNS) + bus("RBL", COLUMNS)
    ports = bitlines + wordlines + ["VDD", "VSS"]

    body = ["* cells"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            body.append(f"Xcell_r{row}_c{column} WBL{column} RBL{column} WWL{row} WWLB{row} RWL{row} VDD VSS {cell_name(column)}")
    return {"sumac_array": subcircuit("sumac_array", ports, body)}


def replica_files():
    wordlines = bus("WWL", ROWS) + bus("WWLB", ROWS) + bus("RWL", ROWS)
    ports = ["WBL", "RBL"] + wordlines + ["VDD", "VSS"]
    body = ["* minimum-width cells, one a row"]
    body += [f"Xcell_r{row} WBL RBL WWL{row} WWLB{row} RWL{row} VDD VSS sumac_cell_b0" for row in range(ROWS)]
    return {"sumac_replica": subcircuit("sumac_replica", ports, body)}


def core_files():
    tiles = COLUMNS + 1
    ports = ["CLK"] + bus("A", 4) + ["WE", "CE"] + bus("D", tiles) + bus("C", 3) + bus("Q", tiles) + ["VDD", "VSS"]
    latched = [("A", 4), ("WE", 1), ("CE", 1), ("D", tiles), ("C", 3)]

    body = ["* input latches"]
    for name, count in latched:
        for index in range(count):
            pin = name if count == 1 else f"{name}{index}"
            body.append(f"Xlatch_{pin.lower()} {pin} clkl clklb {pin.lower()}_l VDD VSS sumac_latch")

    body += ["", "* clocks, precharge, read and write enables",
             "Xtiming CLK we_l ce_l clkl clklb preb ren drwl sae wen trbl VDD VSS sumac_timing"]

    body += ["", "* predecoders"]
    body.append("Xpredecode_low a0_l a1_l pl0 pl1 pl2 pl3 VDD VSS sumac_predecode")
    body.append("Xpredecode_high a2_l a3_l ph0 ph1 ph2 ph3 VDD VSS sumac_predecode")

    body += ["", "* row drivers"]
    for row in range(ROWS):
        body.append(f"Xrow{row} pl{row % 4} ph{row // 4} ren wpulse rwl{row} wwl{row} wwlb{row} VDD VSS sumac_rowdriver")

    body += ["", "* write pulse", "Xpulse wen c0_l c1_l c2_l wpulse VDD VSS sumac_pulse"]

    body += ["", "* write drivers"]
    for column in range(tiles):
        body.append(f"Xwrite{column} d{column}_l wen wbl{column} VDD VSS sumac_writedriver")

    wordlines = " ".join(bus("wwl", ROWS) + bus("wwlb", ROWS) + bus("rwl", ROWS))
    body += ["", "* array and replica column at the far end of the rows",
             f"Xarray {' '.join(bus('wbl', COLUMNS) + bus('rbl', COLUMNS))} {wordlines} VDD VSS sumac_array",
             f"Xreplica wbl{REPLICA} rbl{REPLICA} {wordlines} VDD VSS sumac_replica"]

    body += ["", "* sense tiles"]
    for column in range(tiles):
        body.append(f"Xsense{column} rbl{column} drbl{column} drwl preb sae Q{column} VDD VSS sumac_sense")

    loaded = core_wire_lengths()
    # The array and the replica column are drawn, so their own wires come from extraction.
    body += ["", "* wire loads between the blocks", f"Xwires {' '.join(loaded)} VSS sumac_core_wires"]
    core = subcircuit("sumac_core", ports, body, ["sumac_array", "sumac_replica", "sumac_core_wires"])

    wires_body = [wire(net, net, microns) for net, microns in loaded.items()]
    wires = subcircuit("sumac_core_wires", list(loaded) + ["VSS"], wires_body)
    return {"sumac_core": core, "sumac_core_wires": wires}


def core_wire_lengths():
    """Nets between blocks and their routed length in um."""
    tiles = COLUMNS + 1
    row_span = array_width() + CELL_WIDTHS[0] + 2 * STRAP_WIDTH
    column_span = ROWS * CELL_HEIGHT
    lengths = {}

    # predecode lines and row-driver enables run along the row drivers
    for net in bus("pl", 4) + bus("ph", 4) + ["ren", "wpulse"]:
        lengths[net] = column_span

    # lines across the column tiles
    for net in ("drwl", "sae", "preb", "wen"):
        lengths[net] = row_span

    # latch clocks along the input latches
    for net in ("clkl", "clklb"):
        lengths[net] = 60.0

    # bitlines from the array edge to the write drivers and sense tiles
    for column in range(tiles):
        lengths[f"wbl{column}"] = COLUMN_TO_TILE
        lengths[f"rbl{column}"] = COLUMN_TO_TILE

    # The sense tile draws its dummy bitline as a copy of a read bitline, so only the run to the
    # tile is left. The timing replica's bitline matches a whole read bitline of the drawn array.
    for net in bus("drbl", tiles):
        lengths[net] = COLUMN_TO_TILE
    lengths["trbl"] = DRAWN_RBL_FF / FF_PER_UM + COLUMN_TO_TILE
    return lengths


def files(folder):
    made = {}
    for part in (array_files, replica_files, core_files):
        made.update(part())
    return {f"{name}.spice": text for name, text in made.items()}


if __name__ == "__main__":
    typed_out.main(__doc__, files, "scripts/netlist_core.py")
