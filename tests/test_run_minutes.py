import importlib.util
import os
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).parents[1] / "scripts" / "run_minutes.py"
spec = importlib.util.spec_from_file_location("run_minutes", SCRIPT)
run_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_minutes)


def make_run(spec_folder, bench, run, start, end, command="run.log.cmd"):
    folder = Path(spec_folder) / bench / run
    folder.mkdir(parents=True)
    command_file = folder / command
    command_file.write_text("ngspice -b run.sp\n")
    os.utime(command_file, (start, start))
    if end is not None:
        log = folder / command.removesuffix(".cmd")
        log.write_text("done\n")
        os.utime(log, (end, end))
    return folder


class RunMinutes(unittest.TestCase):
    def test_sums_each_bench(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            make_run(spec_folder, "saoffset", "tt_sample_1", 1000, 1006)
            make_run(spec_folder, "saoffset", "tt_sample_2", 2000, 2012)
            make_run(spec_folder, "macro", "tt", 0, 1500, "command.log.cmd")
            totals = run_minutes.bench_minutes(spec_folder)
        self.assertEqual(totals["saoffset"][0], 2)
        self.assertAlmostEqual(totals["saoffset"][1], 0.3)
        self.assertAlmostEqual(totals["macro"][1], 25.0)

    def test_log_older_than_command_fails(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            make_run(spec_folder, "cell", "ss", 100, 40)
            with self.assertRaises(run_minutes.NoRuns):
                run_minutes.bench_minutes(spec_folder)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            make_run(spec_folder, "cell", "ss", 100, None)
            with self.assertRaises(run_minutes.NoRuns):
                run_minutes.bench_minutes(spec_folder)

    def test_post_script_counts_to_its_end(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            folder = make_run(spec_folder, "cell", "ss", 100, 160)
            post = folder / "post.log.cmd"
            post.write_text("python3 post.py\n")
            os.utime(post, (160, 160))
            (folder / "post.log").write_text("figure = 1\n")
            os.utime(folder / "post.log", (220, 220))
            self.assertAlmostEqual(run_minutes.bench_minutes(spec_folder)["cell"][1], 2.0)

    def test_post_script_without_log_fails(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            folder = make_run(spec_folder, "cell", "ss", 100, 160)
            (folder / "post.log.cmd").write_text("python3 post.py\n")
            with self.assertRaises(run_minutes.NoRuns):
                run_minutes.bench_minutes(spec_folder)

    def test_fault_from_patch_to_run(self):
        with tempfile.TemporaryDirectory() as faults:
            make_run(faults, "one_fault", "patch", 0, 0)
            folder = Path(faults) / "one_fault"
            for step, start, end in (("patch", 10, 12), ("build", 12, 70), ("run", 70, 190)):
                (folder / f"{step}.log.cmd").write_text(step)
                (folder / f"{step}.log").write_text(step)
                os.utime(folder / f"{step}.log.cmd", (start, start))
                os.utime(folder / f"{step}.log", (end, end))
            self.assertAlmostEqual(run_minutes.fault_minutes(faults)["one_fault"], 3.0)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as spec_folder:
            with self.assertRaises(run_minutes.NoRuns):
                run_minutes.bench_minutes(spec_folder)


if __name__ == "__main__":
    unittest.main()
