import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from scripts import controller_spice

CASES = Path(__file__).parent / "cases" / "controller"
ROOT = Path(__file__).parent.parent


def typed_out(spef="tiny.spef", verilog="tiny.v", order=()):
    return controller_spice.subcircuit(CASES / verilog, CASES / spef, CASES, order=order)


def instance_lines(text):
    """Instances of the typed-out subcircuit, less the kit cells' own devices after it."""
    body = text[text.index(".subckt tiny"):text.index(".ends tiny")]
    return {line.split()[0]: line.split()[1:] for line in body.split("\n") if line.startswith("X")}


def capacitors(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("C"):
            name, node, ground, value = line.split()
            assert ground == "VGND"
            found[node] = float(value.removesuffix("f"))
    return found


class ControllerNetlist(unittest.TestCase):

    def test_ports_and_supplies(self):
        header = next(line for line in typed_out().split("\n") if line.startswith(".subckt tiny"))
        self.assertEqual(header.split()[2:], ["a", "y", "bus_1", "bus_0", "VPWR", "VGND"])

    def test_port_order_given(self):
        header = next(line for line in typed_out(order=("bus", "a", "y")).split("\n") if line.startswith(".subckt tiny"))
        self.assertEqual(header.split()[2:], ["bus_1", "bus_0", "a", "y", "VPWR", "VGND"])
        with self.assertRaises(controller_spice.BadInput):
            typed_out(order=("bus", "a"))

    def test_instances_in_pin_order(self):
        instances = instance_lines(typed_out())
        self.assertEqual(set(instances), {"Xu1", "Xu2_buffer", "Xu3", "Xu4", "Xu5", "Xload0", "XDECAP_1"})
        self.assertEqual(instances["Xu4"], ["bus_0", "clk_gate_out", "VGND", "VGND", "VPWR", "VPWR", "y", "sky130_fd_sc_hd__nand2_1"])
        self.assertEqual(instances["Xu2_buffer"], ["n1", "VGND", "VGND", "VPWR", "VPWR", "bus_1", "sky130_fd_sc_hd__buf_2"])
        self.assertEqual(instances["Xload0"], ["n1", "VGND", "VGND", "VPWR", "VPWR", "load0_Y_open", "sky130_fd_sc_hd__clkinv_1"])

    def test_decap_kept_tap_and_fill_left_out(self):
        text = typed_out()
        self.assertEqual(instance_lines(text)["XDECAP_1"], ["VGND", "VGND", "VPWR", "VPWR", "sky130_fd_sc_hd__decap_3"])
        self.assertIn("sky130_fd_sc_hd__fill_1 x 1", text)
        self.assertIn("sky130_fd_sc_hd__tapvpwrvgnd_1 x 1", text)
        self.assertNotIn(".subckt sky130_fd_sc_hd__tapvpwrvgnd_1", text)

    def test_lumped_capacitance(self):
        loads = capacitors(typed_out())
        self.assertEqual(loads, {"a": 3.0, "n1": 4.5, "bus_1": 2.5, "bus_0": 1.2, "clk_gate_out": 1.0})

    def test_used_cells_follow(self):
        text = typed_out()
        self.assertEqual(sorted(re.findall(r"(?m)^\.subckt (sky130\S+)", text)),
                         ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__decap_3",
                          "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])

    def test_bus_bit_escapes(self):
        self.assertEqual(controller_spice.node_name("\\bus[1]"), "bus_1")
        self.assertEqual(controller_spice.node_name("bus\\[1\\]"), "bus_1")
        self.assertEqual(controller_spice.node_name("\\clknet_0_clock_gate.gated_clk"), "clknet_0_clock_gate_gated_clk")

    def test_totals_disagree(self):
        with self.assertRaises(controller_spice.BadInput):
            typed_out(spef="garbled_total.spef")

    def test_cut_spef(self):
        with self.assertRaises(controller_spice.BadInput):
            typed_out(spef="cut.spef")

    def test_netlist_without_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.v"
            empty.write_text("module tiny (a, y, bus);\n input a;\n output y;\n output [1:0] bus;\nendmodule\n")
            with self.assertRaises(controller_spice.BadInput):
                controller_spice.subcircuit(empty, CASES / "tiny.spef", CASES)

    def test_missing_input_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "out.spice"
            done = subprocess.run([sys.executable, "scripts/controller_spice.py", str(CASES / "tiny.v"), str(Path(folder) / "none.spef"),
                                   str(output), "--cells", str(CASES)], cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
