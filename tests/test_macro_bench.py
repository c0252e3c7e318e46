import tempfile
import unittest
from pathlib import Path

from sumac import macro_bench, macro_program

LOG = """
calibration_cycles = 3.200000e+01
calibration_fail = 0.000000e+00
code = 3.000000e+00
program_start = 3.800000e+01
program_edge = 7.640500e-07
core_idd_ua = 1.640000e+02
controller_idd_ua = 6.000000e+00
idd_ua = 1.700000e+02
standby_ua = 1.000000e+00
"""


class MacroDeck(unittest.TestCase):

    def deck(self, corner):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells.spice"
            cells.write_text(".subckt sumac_array a b\n.ends\n.subckt sumac_sense a b\n.ends\n")
            return macro_bench.deck(corner, "header.spice", str(cells))

    def test_routed_at_tt_and_ff(self):
        for corner in ("tt", "ff"):
            text = self.deck(corner)
            self.assertIn("build/controller/sumac_cal.spice\"\n", text)
            self.assertIn(" vdd_ctrl 0 sumac_cal\n", text)
            self.assertNotIn(".model calibration d_cosim", text)

    def test_cosim_elsewhere(self):
        for corner in ("ss", "sf", "fs"):
            text = self.deck(corner)
            self.assertIn(".model calibration d_cosim", text)
            self.assertNotIn("Xcontroller", text)

    def test_given_cells_not_defined_twice(self):
        text = self.deck("ss")
        self.assertNotIn(".subckt sumac_array", text)
        self.assertIn(".subckt sumac_core ", text)
        self.assertEqual(text.count("\n.end\n"), 1)

    def test_figures(self):
        self.assertEqual(macro_bench.figures(LOG)["idd_ua"], 170.0)

    def test_failed_measure(self):
        with self.assertRaises(macro_bench.BenchFailed):
            macro_bench.figures(LOG + "meas tran t_ready when v(ready)=0.9 rise=1 failed!\n")
        with self.assertRaises(macro_bench.BenchFailed):
            macro_bench.figures(LOG.replace("code = 3.000000e+00", "code = failed"))

    def test_early_starts_typed_in_once(self):
        text = self.deck("tt")
        self.assertNotIn(macro_bench.EARLY_STARTS, text)
        self.assertEqual(text.count("if ready_cycles eq "), len(macro_program.start_cycles()) - 1)

    def test_program_start(self):
        self.assertEqual(macro_bench.program_start(macro_bench.figures(LOG)), 38)

    def test_program_start_off_its_edge(self):
        for edge in ("7.650000e-07", "7.840500e-07", "7.440500e-07"):
            with self.assertRaises(macro_bench.BenchFailed):
                macro_bench.program_start(macro_bench.figures(LOG.replace("7.640500e-07", edge)))

    def test_program_start_not_listed(self):
        log = LOG.replace("program_start = 3.800000e+01", "program_start = 3.900000e+01")
        log = log.replace("7.640500e-07", "7.840500e-07")
        with self.assertRaises(macro_bench.BenchFailed):
            macro_bench.program_start(macro_bench.figures(log))

    def test_missing_figure(self):
        with self.assertRaises(macro_bench.BenchFailed):
            macro_bench.figures(LOG.replace("standby_ua", "standby"))


if __name__ == "__main__":
    unittest.main()
