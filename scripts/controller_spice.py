"""Types the routed controller out as SPICE instances of the kit's standard cells, with each net's wire capacitance."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice"
POWER = "VPWR"
GROUND = "VGND"
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
# The SPEF's own total and the sum of its capacitors are both rounded, so allow a little.
TOTAL_TOLERANCE = 0.01
TOTAL_FLOOR_F = 1e-18
# Output pins of the kit's cells, which may be left open (a clock tree's dummy loads, a tie cell's unused side)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "COUT", "SUM", "HI", "LO"}


class BadInput(Exception):
    pass


# Names

def plain_name(name):
    """A Verilog or SPEF net name without its escapes: \\addr[3] and addr\\[3\\] are both addr[3]."""
    if name.startswith("\\"):
        return name[1:]
    return re.sub(r"\\(.)", r"\1", name)


def node_name(name):
    """ngspice reads brackets as vector indices, so bus bits become addr_3."""
    name = re.sub(r"\[(\d+)\]", r"_\1", plain_name(name))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# Kit cells

def read_kit_cells(folder):
    """{cell name: (pins in .subckt order, the .subckt text)} from every netlist in the folder."""
    cells = {}
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise BadInput(f"no cell netlists in {folder}")
    for path in files:
        text = path.read_text()
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", text):
            cells[match[1]] = (match[2].split(), match[0])
    return cells


def has_devices(subcircuit):
    return any(line.strip()[:1].upper() in ("X", "M") for line in subcircuit.split("\n")[1:])


# Verilog

def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # Escaped names end at white space and may hold ; or (, so keep them whole while splitting.
    words = re.findall(r"\\\S+|[^\s;]+|;", text)
    statement = []
    for word in words:
        if word == ";":
            yield " ".join(statement)
            statement = []
        else:
            statement.append(word)
    if " ".join(statement).strip() not in ("", "endmodule"):
        raise BadInput("the netlist ends inside a statement")


def _bits(declaration):
    """Bit names of one declaration: 'input [3:0] addr' gives addr[3] .. addr[0]."""
    match = re.fullmatch(r"(?:input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?(.+)", declaration)
    if not match:
        raise BadInput(f"declaration not understood: {declaration[:60]}")
    names = [name.strip() for name in match[3].split(",")]
    if match[1] is None:
        return [plain_name(name) for name in names]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{plain_name(name)}[{bit}]" for name in names for bit in range(high, low + step, step)]


def read_verilog(path):
    """(module name, port bits in order, [(cell, instance, {pin: net})])."""
    text = Path(path).read_text()
    statements = list(_statements(text))
    header = next((s for s in statements if s.startswith("module ")), None)
    if header is None:
        raise BadInput(f"{path}: no module")
    match = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", header, re.S)
    if not match:
        raise BadInput(f"{path}: module header not understood")
    module, port_names = match[1], [plain_name(name.strip()) for name in match[2].split(",") if name.strip()]

    widths, instances, aliases = {}, [], []
    for statement in statements:
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "inout"):
            bits = _bits(statement)
            for name in {re.sub(r"\[\d+\]$", "", bit) for bit in bits}:
                widths[name] = [bit for bit in bits if re.sub(r"\[\d+\]$", "", bit) == name]
        elif keyword in ("wire", "module", "endmodule"):
            continue
        elif keyword == "assign":
            assignment = re.fullmatch(r"assign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)", statement)
            if not assignment:
                raise BadInput(f"{path}: assignment not understood: {statement[:60]}")
            aliases.append((plain_name(assignment[1].replace(" ", "")), plain_name(assignment[2].replace(" ", ""))))
        else:
            cell = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not cell:
                raise BadInput(f"{path}: statement not understood: {statement[:60]}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()\s]*)\s*\)", cell[3]):
                pins[pin] = plain_name(net.strip()) if net.strip() else None
            if not pins and cell[3].strip():
                raise BadInput(f"{path}: pins of {cell[2]} not understood")
            instances.append((cell[1], plain_name(cell[2]), pins))

    ports = [bit for name in port_names for bit in widths.get(name, [])]
    if missing := [name for name in port_names if name not in widths]:
        raise BadInput(f"{path}: ports without a direction: {', '.join(missing)}")
    if aliases:
        raise BadInput(f"{path}: assign statements are not typed out: {aliases[0][0]} = {aliases[0][1]}")
    return module, ports, instances


# SPEF

def read_spef(path):
    """{net name: lumped capacitance in farads} summed over each D_NET's *CAP section."""
    text = Path(path).read_text()
    unit = re.search(r"(?m)^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text)
    if not unit or unit[2].upper() not in CAPACITANCE_UNITS:
        raise BadInput(f"{path}: no *C_UNIT that is understood")
    scale = float(unit[1]) * CAPACITANCE_UNITS[unit[2].upper()]

    names = {}
    map_section = re.search(r"(?ms)^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z_]+\b(?!\d))", text)
    if map_section:
        for line in map_section[1].split("\n"):
            if line.strip():
                words = line.split()
                if len(words) != 2 or not words[0].startswith("*"):
                    raise BadInput(f"{path}: name map line not understood: {line.strip()[:60]}")
                names[words[0]] = plain_name(words[1])

    nets = {}
    blocks = re.findall(r"(?ms)^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END\b", text)
    if not blocks:
        raise BadInput(f"{path}: no *D_NET sections")
    if len(blocks) != len(re.findall(r"(?m)^\*D_NET\b", text)):
        raise BadInput(f"{path}: a *D_NET section has no *END")
    for reference, total_text, body in blocks:
        net = names.get(reference, plain_name(reference))
        if reference.startswith("*") and reference not in names:
            raise BadInput(f"{path}: {reference} is not in the name map")
        try:
            total = float(total_text) * scale
        except ValueError:
            raise BadInput(f"{path}: total capacitance of {net} is not a number: {total_text}") from None
        capacitance = 0.0
        cap_section = re.search(r"(?ms)^\*CAP\s*\n(.*?)(?=^\*[A-Z]|\Z)", body)
        for line in (cap_section[1].split("\n") if cap_section else []):
            words = line.split()
            if not words:
                continue
            if len(words) not in (3, 4):
                raise BadInput(f"{path}: capacitor line of {net} not understood: {line.strip()[:60]}")
            try:
                capacitance += float(words[-1]) * scale
            except ValueError:
                raise BadInput(f"{path}: capacitor of {net} is not a number: {words[-1]}") from None
        if abs(capacitance - total) > max(TOTAL_TOLERANCE * total, TOTAL_FLOOR_F):
            raise BadInput(f"{path}: capacitors of {net} sum to {capacitance:.4g} F against its total {total:.4g} F")
        if net in nets:
            raise BadInput(f"{path}: {net} has two *D_NET sections")
        nets[net] = capacitance
    return nets


# SPICE

def port_order(ports, names):
    """The netlist's port bits in the order of the given port names, each bus from its top bit down."""
    if not names:
        return ports
    ordered = [port for name in names for port in ports if re.sub(r"\[\d+\]$", "", port) == name]
    if missing := [name for name in names if not any(re.sub(r"\[\d+\]$", "", port) == name for port in ports)]:
        raise BadInput(f"the netlist has no port {missing[0]}")
    if extra := [port for port in ports if port not in ordered]:
        raise BadInput(f"the port {extra[0]} of the netlist is not in the given order")
    return ordered


def subcircuit(verilog, spef, kit_folder, source_names=(), order=()):
    """The controller as one .subckt with its ports, then VPWR and VGND, and the kit cells that it uses."""
    module, ports, instances = read_verilog(verilog)
    ports = port_order(ports, order)
    loads = read_spef(spef)
    kit = read_kit_cells(kit_folder)

    nodes = {}
    for name in [*ports, *(net for _, _, pins in instances for net in pins.values() if net)]:
        node = node_name(name)
        if nodes.setdefault(node, name) != name:
            raise BadInput(f"{nodes[node]} and {name} both become the node {node}")
        if node in (POWER, GROUND):
            raise BadInput(f"the net {name} takes the name of a supply")

    lines = [f"* Typed out by scripts/controller_spice.py from {', '.join(map(str, source_names or (verilog, spef)))}",
             f".subckt {module} {' '.join(node_name(port) for port in ports)} {POWER} {GROUND}"]
    used, skipped, count = {}, {}, 0

    # Cell instances
    for cell, instance, pins in instances:
        if cell not in kit:
            raise BadInput(f"{instance}: the kit has no cell {cell}")
        order, text = kit[cell]
        if not has_devices(text):
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise BadInput(f"{instance}: {cell} has no pin {unknown[0]}")
        nets = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nets.append(node_name(pins[pin]))
            elif pin in OUTPUT_PINS:
                open_node = node_name(f"{instance}_{pin}_open")
                if open_node in nodes:
                    raise BadInput(f"{instance}: the open pin {pin} takes the name of a net")
                nets.append(open_node)
            else:
                raise BadInput(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append(f"X{node_name(instance)} {' '.join(nets)} {cell}")
        used[cell] = text
        count += 1
    if not count:
        raise BadInput(f"{verilog}: no cell with transistors")

    # Wire capacitance
    signals = {name for name in nodes.values()}
    lines.append("")
    lines.append("* routed wire capacitance, each net's total to ground")
    for net, capacitance in sorted(loads.items()):
        if net not in signals:
            raise BadInput(f"{spef}: the net {net} is not in the netlist")
        if capacitance > 0:
            lines.append(f"C{node_name(net)} {node_name(net)} {GROUND} {capacitance * 1e15:.4f}f")
    if not any(loads.get(name, 0) > 0 for name in signals):
        raise BadInput(f"{spef}: no net of the netlist has capacitance")
    lines.append(f".ends {module}")

    # Tap and fill cells hold no devices, so they are left out; decap cells are kept.
    lines.append("")
    lines.append("* left out, no transistors: " + (", ".join(f"{cell} x {number}" for cell, number in sorted(skipped.items())) or "none"))
    lines.append("")
    lines.append("* cells of the kit, as the kit gives them")
    lines += [used[cell] + "\n" for cell in sorted(used)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type the routed controller out as standard-cell SPICE")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", default=KIT_SPICE, help="folder of the kit's cell netlists")
    parser.add_argument("--ports", nargs="+", default=(), help="port names in the order of the .subckt line")
    args = parser.parse_args()
    try:
        text = subcircuit(args.verilog, args.spef, os.path.expandvars(args.cells), (args.verilog.name, args.spef.name), args.ports)
    except (BadInput, OSError) as error:
        sys.exit(f"controller_spice: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
