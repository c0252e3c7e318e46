import csv
import math
import re
import unittest
from pathlib import Path

import numpy

from sumac import model, model_bench, model_sweep

ROOT = Path(__file__).resolve().parents[1]
CORNER_POINTS = {"tt": (1.8, 27.0), "ss": (1.4, 0.0), "ff": (1.8, 85.0), "sf": (1.4, 0.0), "fs": (1.4, 0.0)}


def ends(low_cold, low_hot, high_cold, high_hot):
    return [[low_cold, low_hot], [high_cold, high_hot]]


def flat(value):
    return ends(value, value, value, value)


def fit_table(**changes):
    """A fit with every figure flat over the ranges, for the Point tests."""
    table = {
        "cell_edges_ps": [60.0, 140.0],
        "cell_mu_ps": flat([[400.0 - 30 * bit for bit in range(8)], [440.0 - 30 * bit for bit in range(8)]]),
        "cell_sigma_ps": flat([[20.0] * 8, [20.0] * 8]),
        "pulse_ps": flat([300.0 * 1.4 ** code for code in range(8)]),
        "pulse_spread_ps": flat([5.0] * 8),
        "far_edge_ps": flat(100.0),
        "far_delay_ps": flat(900.0),
        "margin_one_mv": flat(300.0),
        "margin_zero_mv": flat(200.0),
        "offset_mean_mv": flat(-10.0),
        "offset_sigma_mv": flat(6.0),
        "noise_mv": flat(3.0),
    }
    table.update(changes)
    return table


class WriteFailure(unittest.TestCase):
    def test_half_at_the_mean(self):
        self.assertAlmostEqual(model.write_failure(500.0, 20.0, 500.0, 10.0), 0.5, places=12)

    def test_one_sigma_longer_pulse(self):
        # sigma 30 and spread 40 add to 50 in quadrature, so a pulse 50 ps past the mean is one sigma.
        self.assertAlmostEqual(model.write_failure(500.0, 30.0, 550.0, 40.0), 0.158655254, places=8)

    def test_shorter_pulse_fails_more(self):
        self.assertAlmostEqual(model.write_failure(500.0, 30.0, 450.0, 40.0), 0.841344746, places=8)

    def test_no_spread_fails(self):
        with self.assertRaises(model.ModelError):
            model.write_failure(500.0, 0.0, 550.0, 0.0)


class Interpolation(unittest.TestCase):
    table = ends(10.0, 20.0, 30.0, 50.0)

    def test_at_each_end(self):
        self.assertAlmostEqual(model.interpolate(self.table, 1.4, 0.0), 10.0)
        self.assertAlmostEqual(model.interpolate(self.table, 1.4, 85.0), 20.0)
        self.assertAlmostEqual(model.interpolate(self.table, 1.8, 0.0), 30.0)
        self.assertAlmostEqual(model.interpolate(self.table, 1.8, 85.0), 50.0)

    def test_midpoints(self):
        self.assertAlmostEqual(model.interpolate(self.table, 1.6, 0.0), 20.0)
        self.assertAlmostEqual(model.interpolate(self.table, 1.4, 42.5), 15.0)
        self.assertAlmostEqual(model.interpolate(self.table, 1.6, 42.5), 27.5)

    def test_arrays(self):
        table = ends([0.0, 1.0], [0.0, 1.0], [2.0, 3.0], [2.0, 3.0])
        numpy.testing.assert_allclose(model.interpolate(table, 1.7, 10.0), [1.5, 2.5])

    def test_missing_end_fails(self):
        with self.assertRaises(model.ModelError):
            model.interpolate(ends(1.0, float("nan"), 2.0, 3.0), 1.6, 42.0)
        with self.assertRaises(model.ModelError):
            model.interpolate([[1.0, 2.0]], 1.6, 42.0)

    def test_times_through_their_rates(self):
        table = ends(843.0, 843.0, 475.0, 475.0)
        self.assertAlmostEqual(model.interpolate_time(table, 1.4, 0.0), 843.0)
        self.assertAlmostEqual(model.interpolate_time(table, 1.6, 30.0), 2.0 / (1 / 843.0 + 1 / 475.0))
        self.assertAlmostEqual(model.interpolate_time(ends(200.0, 400.0, 200.0, 400.0), 1.5, 42.5), 800.0 / 3.0)
        with self.assertRaises(model.ModelError):
            model.interpolate_time(ends(843.0, 0.0, 475.0, 475.0), 1.6, 30.0)

    def test_edge(self):
        self.assertAlmostEqual(model.at_edge((60.0, 140.0), [400.0, 440.0], 60.0), 400.0)
        self.assertAlmostEqual(model.at_edge((60.0, 140.0), [400.0, 440.0], 100.0), 420.0)
        self.assertAlmostEqual(model.at_edge((60.0, 140.0), [400.0, 440.0], 180.0), 460.0)


class Calibration(unittest.TestCase):
    pulses = [100.0, 140.0, 196.0, 274.0, 384.0, 538.0, 753.0, 1054.0]

    def test_first_passing_code(self):
        self.assertEqual(model.first_passing_code(self.pulses, 150.0), 2)
        self.assertEqual(model.first_passing_code(self.pulses, 196.0), 2)
        self.assertEqual(model.first_passing_code(self.pulses, 50.0), 0)
        self.assertIsNone(model.first_passing_code(self.pulses, 2000.0))

    def test_kept_code(self):
        self.assertEqual(model.kept_code(2), 3)
        self.assertEqual(model.kept_code(6), 7)
        self.assertEqual(model.kept_code(7), 7)
        self.assertEqual(model.kept_code(None), 7)


class SenseErrors(unittest.TestCase):
    def test_one_sigma_margins(self):
        self.assertAlmostEqual(model.sense_error_rate(10.0, 10.0, 0.0, 6.0, 8.0), 0.158655254, places=8)

    def test_offset_sign(self):
        # A positive offset moves the threshold toward a stored 0's RBL, so zeros fail more.
        rate = model.sense_error_rate(10.0, 10.0, 5.0, 10.0, 0.0)
        self.assertAlmostEqual(rate, 0.5 * (0.066807201 + 0.308537539), places=8)
        self.assertAlmostEqual(model.sense_error_rate(10.0, 10.0, -5.0, 10.0, 0.0), rate, places=12)

    def test_margins_are_not_swapped(self):
        # A stored 1 with a thin margin fails through a negative offset, a stored 0 through a positive one.
        self.assertAlmostEqual(model.sense_error_rate(5.0, 100.0, -5.0, 10.0, 0.0), 0.5 * 0.5, places=6)
        self.assertAlmostEqual(model.sense_error_rate(100.0, 5.0, 5.0, 10.0, 0.0), 0.5 * 0.5, places=6)


class BitErrors(unittest.TestCase):
    def test_failed_write_is_wrong_half_the_time(self):
        self.assertAlmostEqual(model.bit_error_rate(1.0, 0.0), 0.5)
        self.assertAlmostEqual(model.bit_error_rate(0.2, 0.0), 0.1)

    def test_sense_error_alone(self):
        self.assertAlmostEqual(model.bit_error_rate(0.0, 0.01), 0.01)


class Psnr(unittest.TestCase):
    def test_one_known_error(self):
        # Bit 3 fails to write at one pixel of 64 that changes it: MSE = 8^2 / 64 = 1.
        image = numpy.zeros((8, 8), dtype=numpy.uint8)
        previous = image.copy()
        previous[2, 5] = 8
        failures = [0.0] * 8
        failures[3] = 1.0
        mse = model.expected_mse(image, previous, failures, 0.0)
        self.assertAlmostEqual(mse, 1.0)
        self.assertAlmostEqual(model.psnr(mse), 10 * math.log10(255.0 ** 2), places=9)

    def test_written_one_left_at_zero(self):
        image = numpy.full((4, 4), 128, dtype=numpy.uint8)
        previous = numpy.zeros((4, 4), dtype=numpy.uint8)
        failures = [0.0] * 7 + [1.0]
        self.assertAlmostEqual(model.expected_mse(image, previous, failures, 0.0), 128.0 ** 2)

    def test_expectation_matches_enumeration(self):
        # Two bits that may each fail, one pixel: enumerate the four outcomes.
        image = numpy.array([[0b101]], dtype=numpy.uint8)
        previous = numpy.array([[0b010]], dtype=numpy.uint8)
        failures = [0.3, 0.2, 0.6] + [0.0] * 5
        expected = 0.0
        for fail0 in (0, 1):
            for fail1 in (0, 1):
                for fail2 in (0, 1):
                    weight = ((0.3 if fail0 else 0.7) * (0.2 if fail1 else 0.8) * (0.6 if fail2 else 0.4))
                    read = (0 if fail0 else 1) | ((1 if fail1 else 0) << 1) | ((0 if fail2 else 1) << 2)
                    expected += weight * (read - 0b101) ** 2
        self.assertAlmostEqual(model.expected_mse(image, previous, failures, 0.0), expected)

    def test_no_error_fails(self):
        image = numpy.zeros((4, 4), dtype=numpy.uint8)
        with self.assertRaises(model.ModelError):
            model.psnr(model.expected_mse(image, image, [0.0] * 8, 0.0))

    def test_worst_image_in_both_orders(self):
        quiet = numpy.zeros((4, 4), dtype=numpy.uint8)
        busy = numpy.full((4, 4), 255, dtype=numpy.uint8)
        failures = [0.0] * 7 + [0.01]
        forward = model.worst_psnr([quiet, busy, quiet], failures, 1e-6)
        backward = model.worst_psnr([busy, quiet, quiet], failures, 1e-6)
        self.assertAlmostEqual(forward, backward)
        each = [model.psnr(model.expected_mse(quiet, busy, failures, 1e-6)),
                model.psnr(model.expected_mse(busy, quiet, failures, 1e-6))]
        self.assertAlmostEqual(forward, min(each))

    def test_images_are_seeded(self):
        first = model.test_images(seed=3)
        second = model.test_images(seed=3)
        self.assertEqual(len(first), 3)
        for one, other in zip(first, second):
            numpy.testing.assert_array_equal(one, other)
            self.assertEqual(one.dtype, numpy.uint8)


class Point(unittest.TestCase):
    def test_replica_pulse_composed_with_the_edge(self):
        point = model.Point(fit_table(), 1.6, 42.0)
        self.assertAlmostEqual(point.replica_pulse(), 420.0)
        point = model.Point(fit_table(far_edge_ps=ends(60.0, 60.0, 140.0, 140.0)), 1.8, 0.0)
        self.assertAlmostEqual(point.replica_pulse(), 440.0)

    def test_calibrated_code(self):
        # The replica needs 419 ps, which code 1 (420 ps) just delivers.
        table = fit_table(cell_mu_ps=flat([[399.0 - 30 * bit for bit in range(8)], [439.0 - 30 * bit for bit in range(8)]]))
        point = model.Point(table, 1.6, 42.0)
        self.assertEqual(point.first_pass(), 1)
        self.assertEqual(point.kept(), 2)

    def test_supply_moves_the_code(self):
        slow = fit_table(cell_mu_ps=ends(*[[[900.0] * 8, [900.0] * 8]] * 2, *[[[350.0] * 8, [350.0] * 8]] * 2))
        self.assertEqual(model.Point(slow, 1.4, 0.0).first_pass(), 4)
        self.assertEqual(model.Point(slow, 1.8, 0.0).first_pass(), 1)

    def test_pulse_error(self):
        self.assertAlmostEqual(model.pulse_error_pct(115.0, 100.0), 15.0)
        self.assertAlmostEqual(model.pulse_error_pct(85.0, 100.0), 15.0)
        with self.assertRaises(model.ModelError):
            model.pulse_error_pct(85.0, 0.0)


class BenchOutput(unittest.TestCase):
    def test_records(self):
        text = "noise line\nsplit 0 1.4 1 -359.9\nsplit 0 1.4 0 195.4\n"
        self.assertEqual(model_bench.records(text, "split", 4), [[0.0, 1.4, 1.0, -359.9], [0.0, 1.4, 0.0, 195.4]])

    def test_garbled_record_fails(self):
        for text in ("split 0 1.4 1\n", "split 0 1.4 x -3\n", "split 0 1.4 1 nan\n", "split 0 1.4 1 -3 4\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.records(text, "split", 4)

    def test_missing_split_fails(self):
        rows = [[temp, supply, stored, 100.0] for temp in (0, 85) for supply in (1.4, 1.8) for stored in (1, 0)]
        one, zero = model_bench.fit_splits(rows)
        self.assertEqual(one[0][0], -100.0)
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_splits(rows[:-1])
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_splits(rows[:-1] + [rows[0]])

    def test_supply_off_the_range_end_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.end_index(1.6, 0.0)

    def test_cells_never_written_fail(self):
        mismatch = [[temp, supply, bit, 60.0, sample, 400.0, 1.0] for temp in (0, 85) for supply in (1.4, 1.8)
                    for bit in range(8) for sample in range(model_bench.CELL_SAMPLES)]
        nominal = [[temp, supply, bit, edge, 0, 400.0, 1.0] for temp in (0, 85) for supply in (1.4, 1.8)
                   for bit in range(8) for edge in model_bench.CELL_EDGES_PS]
        mu, sigma = model_bench.fit_cells(mismatch, nominal)
        self.assertEqual(numpy.shape(mu), (2, 2, 2, 8))
        broken = [row[:] for row in mismatch]
        broken[5][6] = 0.0
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_cells(broken, nominal)
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_cells(mismatch[1:], nominal)

    def test_cell_spread(self):
        mismatch = [[temp, supply, bit, 60.0, sample, 400.0 + 10.0 * sample, 1.0] for temp in (0, 85)
                    for supply in (1.4, 1.8) for bit in range(8) for sample in range(model_bench.CELL_SAMPLES)]
        nominal = [[temp, supply, bit, edge, 0, 400.0 + edge, 1.0] for temp in (0, 85) for supply in (1.4, 1.8)
                   for bit in range(8) for edge in model_bench.CELL_EDGES_PS]
        mu, sigma = model_bench.fit_cells(mismatch, nominal)
        samples = 400.0 + 10.0 * numpy.arange(model_bench.CELL_SAMPLES)
        self.assertAlmostEqual(mu[0][1][0][3], samples.mean())
        self.assertAlmostEqual(mu[0][1][1][3], samples.mean() + 80.0)
        self.assertAlmostEqual(sigma[1][0][1][7], samples.std(ddof=1))

    def test_unmeasured_pulse_fails(self):
        rows = [[temp, supply, copy, code, 300.0 * 1.4 ** code, 80.0, 650.0] for temp in (0, 85)
                for supply in (1.4, 1.8) for copy in range(model_bench.PULSE_COPIES) for code in range(8)]
        table = model_bench.fit_pulses(rows)
        self.assertAlmostEqual(table[1, 0, 2, 3, 0], 300.0 * 1.4 ** 3)
        rows[7][4] = -300.0
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_pulses(rows)
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_pulses(rows[1:])

    def test_offset_out_of_range_fails(self):
        rows = [[temp, supply, tile, -8.0] for temp in (0, 85) for supply in (1.4, 1.8)
                for tile in range(model_bench.SENSE_TILES)]
        model_bench.fit_offsets(rows)
        rows[3][3] = -model_bench.OFFSET_RANGE_MV * (1 - 2.0 ** -model_bench.OFFSET_STEPS)
        with self.assertRaises(model_bench.BenchError):
            model_bench.fit_offsets(rows)

    def test_reference_must_write(self):
        self.assertEqual(model_bench.reference_pulse([[1.0, 1.0, 410.0, 390.0]]), 410.0)
        self.assertEqual(model_bench.reference_pulse([[1.0, 1.0, 390.0, 410.0]]), 410.0)
        for row in ([0.0, 1.0, 410.0, 410.0], [1.0, 0.0, 410.0, 410.0], [1.0, 1.0, 0.0, 410.0]):
            with self.assertRaises(model_bench.BenchError):
                model_bench.reference_pulse([row])
        with self.assertRaises(model_bench.BenchError):
            model_bench.reference_pulse([])

    def test_decks(self):
        environment = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "corner": "tt",
                       "process": "tt", "vdd": 1.8, "temp": 27.0, "folder": Path(".")}
        decks = model_bench.jobs(environment)
        for name, text in decks.items():
            lines = text.split("\n")
            self.assertTrue(lines[0].startswith("SUMAC model: "), name)
            self.assertLess(lines.index(".option seed=" + lines[1].split("=")[1]),
                            lines.index(".include /corner/header.spice"), name)
            mismatch = name.startswith(("cells", "pulse", "offset"))
            self.assertIn(f".param MC_MM_SWITCH={int(mismatch)}", lines, name)
        self.assertNotIn("klu", decks["noise"])
        seeds = {decks[f"cells_b{bit}_{temp}"].split("\n")[1] for bit in range(8) for temp in ("0c", "85c")}
        self.assertEqual(len(seeds), 8)

    def test_missing_environment_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.environment_from({"SIGNOFF_DIR": "."})
        variables = {"SIGNOFF_DIR": ".", "SIGNOFF_HEADER": "/nonexistent/header.spice",
                     "SIGNOFF_NETLIST": __file__, "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                     "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
        with self.assertRaises(model_bench.BenchError):
            model_bench.environment_from(variables)
        variables["SIGNOFF_HEADER"] = __file__
        variables["SIGNOFF_VDD"] = "high"
        with self.assertRaises(model_bench.BenchError):
            model_bench.environment_from(variables)


class RecordedSweep(unittest.TestCase):
    def sweep(self):
        lines = (ROOT / "doc" / "model_sweep.csv").read_text().split("\n")
        self.assertTrue(lines[0].startswith("# Generated by make model-sweep"))
        return list(csv.DictReader(lines[1:]))

    def test_columns_and_corners(self):
        rows = self.sweep()
        self.assertEqual(list(rows[0]), model_sweep.COLUMNS)
        self.assertEqual({row["corner"] for row in rows}, set(model_sweep.CORNERS))
        per_corner = len(model_sweep.SUPPLIES) * len(model_sweep.TEMPERATURES) * model.CODES
        self.assertEqual(len(rows), per_corner * len(model_sweep.CORNERS))

    def test_controller_bench_uses_the_recorded_codes(self):
        recorded = {}
        for row in self.sweep():
            if (float(row["vdd_v"]), float(row["temp_c"])) == CORNER_POINTS[row["corner"]]:
                recorded[row["corner"]] = int(row["first_pass_code"])
        bench = (ROOT / "tests" / "rtl" / "sumac_cal_tb.sv").read_text()
        values = dict(re.findall(r"localparam int MODEL_(\w+) = (\d+);", bench))
        used = {corner.lower(): int(value) for corner, value in values.items()}
        self.assertEqual(used, recorded)


if __name__ == "__main__":
    unittest.main()
