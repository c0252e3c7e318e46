"""Tests of the datasheet's recorded results."""

import shutil
import tempfile
import unittest
from pathlib import Path

from scripts import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_run"


class Record(unittest.TestCase):

    def test_figures_of_each_corner(self):
        header, rows = datasheet.record(CASE, "abc1234", "")
        self.assertIn("abc1234", header)
        self.assertIn(("pulse", "pulse_ns_c7", "tt", 2.45416), rows)
        self.assertIn(("macro", "idd_ua", "tt", 164.674), rows)
        self.assertIn(("macro", "bit_errors", "tt", 0.0), rows)

    def test_samples_left_to_their_statistic(self):
        _, rows = datasheet.record(CASE, "abc1234", "")
        self.assertFalse([row for row in rows if row[1] == "offset_mv"])
        self.assertIn(("statistic", "sense_offset", "tt", 5.30288), rows)

    def test_first_of_a_pair_kept(self):
        _, rows = datasheet.record(CASE, "abc1234", "")
        currents = [row[3] for row in rows if row[1] == "cell_read_current"]
        self.assertEqual(currents, [38.1385])

    def test_missing_run_fails(self):
        with self.assertRaises(datasheet.ResultsError):
            datasheet.record(CASE / "nothing", "abc1234", "")

    def test_corner_without_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "run"
            shutil.copytree(CASE, copy)
            (copy / "pulse" / "tt" / "run.log").unlink()
            with self.assertRaises(datasheet.ResultsError):
                datasheet.record(copy, "abc1234", "")


class Lookup(unittest.TestCase):

    RESULTS = [
        {"bench": "pulse", "figure": "kept_margin", "where": "tt", "value": "1.5"},
        {"bench": "pulse", "figure": "kept_margin", "where": "ss", "value": "garbled"},
    ]

    def test_known_value(self):
        self.assertEqual(datasheet.lookup(self.RESULTS, "pulse", "kept_margin", "tt"), 1.5)

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.ResultsError):
            datasheet.lookup(self.RESULTS, "pulse", "kept_margin", "ss")

    def test_missing_value_fails(self):
        with self.assertRaises(datasheet.ResultsError):
            datasheet.lookup(self.RESULTS, "pulse", "kept_margin", "ff")


if __name__ == "__main__":
    unittest.main()
