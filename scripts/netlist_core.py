#!/usr/bin/env python3
"""Types out the regular SPICE above the leaf cells: array, replica column, core and their wire loads."""

import typed_out

ROWS = 16
COLUMNS = 16
REPLICA = COLUMNS
BITS_PER_PIXEL = 8

# Floorplan estimates, um
CELL_HEIGHT = 2.72
CELL_WIDTHS = [3.68 + 0.21 * bit for bit in range(BITS_PER_PIXEL)]
COLUMN_TO_TILE = 10.0
FF_PER_UM = 0.15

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
    array = subcircuit("sumac_array", ports, body)

    wires_body = ["* bitlines over 16 rows"]
    wires_body += [wire(net, net, ROWS * CELL_HEIGHT) for net in bitlines]
    wires_body += ["", "* wordlines across both pixels"]
    wires_body += [wire(net, net, array_width()) for net in wordlines]
    wires = subcircuit("sumac_array_wires", bitlines + wordlines + ["VSS"], wires_body)
    return {"sumac_array": array, "sumac_array_wires": wires}


def replica_files():
    wordlines = bus("WWL", ROWS) + bus("WWLB", ROWS) + bus("RWL", ROWS)
    ports = ["WBL", "RBL"] + wordlines + ["VDD", "VSS"]
    body = ["* minimum-width cells, one a row"]
    body += [f"Xcell_r{row} WBL RBL WWL{row} WWLB{row} RWL{row} VDD VSS sumac_cell_b0" for row in range(ROWS)]
    replica = subcircuit("sumac_replica", ports, body)

    wires_body = [wire(net, net, ROWS * CELL_HEIGHT) for net in ("WBL", "RBL")]
    wires_body += [wire(net, net, CELL_WIDTHS[0]) for net in wordlines]
    wires = subcircuit("sumac_replica_wires", ["WBL", "RBL"] + wordlines + ["VSS"], wires_body)
    return {"sumac_replica": replica, "sumac_replica_wires": wires}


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
    body += ["", "* wire loads",
             f"Xarray_wires {' '.join(bus('wbl', COLUMNS) + bus('rbl', COLUMNS))} {wordlines} VSS sumac_array_wires",
             f"Xreplica_wires wbl{REPLICA} rbl{REPLICA} {wordlines} VSS sumac_replica_wires",
             f"Xwires {' '.join(loaded)} VSS sumac_core_wires"]
    parts = ["sumac_array", "sumac_replica", "sumac_array_wires", "sumac_replica_wires", "sumac_core_wires"]
    core = subcircuit("sumac_core", ports, body, parts)

    wires_body = [wire(net, net, microns) for net, microns in loaded.items()]
    wires = subcircuit("sumac_core_wires", list(loaded) + ["VSS"], wires_body)
    return {"sumac_core": core, "sumac_core_wires": wires}


def core_wire_lengths():
    """Nets between blocks and their routed length in um."""
    tiles = COLUMNS + 1
    row_span = array_width() + CELL_WIDTHS[0]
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

    # dummy and timing-replica bitlines match a whole read bitline
    for net in bus("drbl", tiles) + ["trbl"]:
        lengths[net] = column_span + COLUMN_TO_TILE
    return lengths


def files(folder):
    made = {}
    for part in (array_files, replica_files, core_files):
        made.update(part())
    return {f"{name}.spice": text for name, text in made.items()}


if __name__ == "__main__":
    typed_out.main(__doc__, files, "scripts/netlist_core.py")
