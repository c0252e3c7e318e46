#!/usr/bin/env python3
"""Types out the xschem schematics and symbols of the row driver, write driver and write-pulse generator."""

import typed_out

NOTE = "Typed out by scripts/write_path_schematics.py; edit the script, not this file."

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, title, ports):
        self.lines = [HEAD.rstrip('\n'), f"T {{{title}}} 0 -420 0 0 0.4 0.4 {{}}",
                      f"T {{{NOTE}}} 0 -470 0 0 0.25 0.25 {{}}"]
        self.lab = 0
        self.dev = 0
        y = -300
        for i, (name, kind) in enumerate(ports):
            self.lines.append(f"C {{devices/{kind}.sym}} 0 {y} 0 0 {{name=p{i+1} lab={name}}}")
            y += 40
        self.x = 200
        self.y0 = -300

    def pin(self, x, y, net, flip):
        self.lab += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.lab} lab={net}}}")

    def group(self, text, devices, per_column=4):
        """devices: (kind, d, g, s, w, l); kind 'n' or 'p'."""
        self.lines.append("")
        self.lines.append(f"T {{{text}}} {self.x - 40} {self.y0 - 80} 0 0 0.3 0.3 {{}}")
        for i, (kind, d, g, s, w, l) in enumerate(devices):
            x = self.x + 240 * (i // per_column)
            y = self.y0 + 60 + 140 * (i % per_column)
            self.dev += 1
            model = {'n': 'nfet_01v8', 'p': 'pfet_01v8', 'ph': 'pfet_01v8_hvt'}[kind]
            self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{self.dev} W={w} L={l} nf=1 mult=1 model={model} spiceprefix=X}}")
            bulk = 'VSS' if kind == 'n' else 'VDD'
            top, bottom = (d, s) if kind == 'n' else (s, d)
            self.pin(x - 20, y, g, 0)
            self.pin(x + 20, y - 30, top, 1)
            self.pin(x + 20, y, bulk, 1)
            self.pin(x + 20, y + 30, bottom, 1)
        columns = (len(devices) + per_column - 1) // per_column
        self.x += 240 * columns + 160

    def text(self):
        return "\n".join(self.lines) + "\n"


def inverter(a, y, wp, wn, l=0.15, pullup='p'):
    return [(pullup, y, a, 'VDD', wp, l), ('n', y, a, 'VSS', wn, l)]


def nand3(a, b, c, y, wp, wn, stem, wpa=None):
    """a is the input nearest the output."""
    return [('p', y, a, 'VDD', wpa or wp, 0.15), ('p', y, b, 'VDD', wp, 0.15), ('p', y, c, 'VDD', wp, 0.15),
            ('n', y, a, stem + '1', wn, 0.15), ('n', stem + '1', b, stem + '2', wn, 0.15), ('n', stem + '2', c, 'VSS', wn, 0.15)]


def symbol(ports):
    left = [p for p in ports if p[0] not in ('VDD', 'VSS')]
    h = max(len(left), 2) * 20 + 40
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -60 -{h//2} 60 -{h//2} {{}}", f"L 4 -60 {h//2} 60 {h//2} {{}}",
           f"L 4 -60 -{h//2} -60 {h//2} {{}}", f"L 4 60 -{h//2} 60 {h//2} {{}}"]
    y = -h // 2 + 20
    for name, kind in ports:
        direction = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
        if name == 'VDD':
            px, py = 80, -h // 2 + 20
        elif name == 'VSS':
            px, py = 80, h // 2 - 20
        elif kind == 'opin':
            px, py = 80, y; y += 20
        else:
            px, py = -80, y; y += 20
        inner = -60 if px < 0 else 60
        out.append(f"L 4 {px} {py} {inner} {py} {{}}")
        out.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={name} dir={direction}}}")
        if px < 0:
            out.append(f"T {{{name}}} -55 {py - 7} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"T {{{name}}} 55 {py - 7} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -55 {h//2 - 20} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -55 -{h//2 + 15} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def rowdriver():
    ports = [('PL', 'ipin'), ('PH', 'ipin'), ('REN', 'ipin'), ('WPULSE', 'ipin'),
             ('RWL', 'opin'), ('WWL', 'opin'), ('WWLB', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sheet('Row driver: RWL = PL & PH & REN, WWL = PL & PH & WPULSE, WWLB = not WWL', ports)
    s.group('read NAND, REN nearest the output\nbecause it arrives last', nand3('REN', 'PH', 'PL', 'RB', 1.0, 1.5, 'RS'), 3)
    s.group('RWL driver, 17 read gates\nand 11.1 fF', inverter('RB', 'RWL', 3, 1.5), 2)
    s.group('write NAND: the WPULSE pfet is doubled\nso that the pulse end is not late', nand3('WPULSE', 'PH', 'PL', 'X', 1.0, 1.5, 'WS', wpa=2.0), 3)
    s.group('WWL taper', inverter('X', 'Y', 2, 1) + inverter('Y', 'Z', 5, 2), 2)
    s.group('WWL driver: 17 gate nfets and 11.1 fF; n/p\nbalanced so the pulse keeps its width. The\npull-up is high-threshold, since it is the\nlargest device off in standby', inverter('Z', 'WWL', 16, 6, pullup='ph'), 2)
    s.group('WWLB path: one stage shorter, so its first\ninverter is small to match the WWL delay', inverter('X', 'G', 1.2, 0.6), 2)
    s.group('WWLB driver: 17 gate pfets\nand 11.1 fF', inverter('G', 'WWLB', 6, 4), 2)
    return {'sumac_rowdriver.sch': s.text(), 'sumac_rowdriver.sym': symbol(ports)}


def writedriver():
    ports = [('D', 'ipin'), ('WEN', 'ipin'), ('WBL', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sheet('Write driver: WBL = D & WEN', ports)
    s.group('NAND, WEN nearest the output', [('p', 'DN', 'WEN', 'VDD', 0.5, 0.15), ('p', 'DN', 'D', 'VDD', 0.5, 0.15),
                                             ('n', 'DN', 'WEN', 'S1', 0.75, 0.15), ('n', 'S1', 'D', 'VSS', 0.75, 0.15)], 2)
    s.group('WBL driver: 16 b7 write gates and 8 fF\nwithin 0.7 ns of WEN at ss, and holds WBL\nwhile the cells draw charge; half the\nfirst cut, for its drain and gate charge', inverter('DN', 'WBL', 3, 1.5), 2)
    return {'sumac_writedriver.sch': s.text(), 'sumac_writedriver.sym': symbol(ports)}


# starving strengths from the tuning at tt (code k: nfet footer L, pfet header W and L)
FOOTER_L = [0.345, 0.47, 0.68, 1.05, 1.54, 2.34, 3.61, 5.75]
HEADER = [(0.56, 0.15), (0.42, 0.155), (0.42, 0.23), (0.42, 0.345), (0.42, 0.51), (0.42, 0.78), (0.42, 1.20), (0.42, 1.92)]


def pulse():
    ports = [('WEN', 'ipin'), ('C0', 'ipin'), ('C1', 'ipin'), ('C2', 'ipin'), ('WPULSE', 'opin'), ('VDD', 'iopin'), ('VSS', 'iopin')]
    s = Sheet('Write pulse generator: WPULSE opens after the start replica and closes after the starved line', ports)
    s.group('code inverters', inverter('C0', 'C0B', 0.84, 0.42) + inverter('C1', 'C1B', 0.84, 0.42) + inverter('C2', 'C2B', 0.84, 0.42), 2)
    dec = []
    for k in range(8):
        bits = [('C%d' % i) if (k >> i) & 1 else ('C%dB' % i) for i in range(3)]
        dec += nand3(bits[0], bits[1], bits[2], f'SELB{k}', 0.42, 0.42, f'DS{k}_')
    s.group('one-hot decode, SELB active low for the headers', dec, 6)
    sel = []
    for k in range(8):
        sel += inverter(f'SELB{k}', f'SEL{k}', 0.42, 0.42)
    s.group('SEL active high for the footers', sel, 4)
    s.group('start replica: the line without starving,\nso WWL opens a fixed line delay after WEN\nand the code sets only the difference',
            [('p', 'R1', 'WEN', 'VDD', 0.84, 0.15), ('n', 'R1', 'WEN', 'VSS', 0.84, 0.15), ('n', 'VSS', 'R1', 'VSS', 1.0, 1.5),
             ('p', 'R2', 'R1', 'VDD', 1.68, 0.15), ('n', 'R2', 'R1', 'VSS', 0.42, 0.15), ('n', 'VSS', 'R2', 'VSS', 1.0, 1.5)], 3)
    s.group('start buffers', inverter('R2', 'AB', 0.84, 0.42) + inverter('AB', 'A', 0.84, 0.42), 2)
    s.group('starved line: stage 1 falls through the\nfooter, stage 2 rises through the header,\nso nfet and pfet both set the width;\nMOS loads of 1.0/1.5',
            [('p', 'N1', 'WEN', 'VDD', 0.84, 0.15), ('n', 'N1', 'WEN', 'LF', 0.84, 0.15), ('n', 'VSS', 'N1', 'VSS', 1.0, 1.5),
             ('p', 'N2', 'N1', 'LH', 1.68, 0.15), ('n', 'N2', 'N1', 'VSS', 0.42, 0.15), ('n', 'VSS', 'N2', 'VSS', 1.0, 1.5)], 3)
    s.group('footers, one per code, about 1.42x\nin delay a step (tuned at tt)',
            [('n', 'LF', f'SEL{k}', 'VSS', 0.42, FOOTER_L[k]) for k in range(8)], 4)
    s.group('headers, one per code, matched\nto the footers',
            [('p', 'LH', f'SELB{k}', 'VDD', HEADER[k][0], HEADER[k][1]) for k in range(8)], 4)
    s.group('line output', inverter('N2', 'DB', 0.84, 0.84), 2)
    s.group('pulse gate: WEN & A & DB, pfets wide\nso that the pulse end is not late', nand3('WEN', 'A', 'DB', 'PB', 2.0, 1.5, 'GS'), 3)
    s.group('output taper: 16 row drivers and 6.5 fF', inverter('PB', 'O1', 2, 1) + inverter('O1', 'O2', 5, 2.5) + inverter('O2', 'WPULSE', 12, 6), 2)
    return {'sumac_pulse.sch': s.text(), 'sumac_pulse.sym': symbol(ports)}


def files(folder):
    made = {}
    for block in (rowdriver, writedriver, pulse):
        made.update(block())
    return made


if __name__ == "__main__":
    typed_out.main(__doc__, files, "scripts/write_path_schematics.py")
