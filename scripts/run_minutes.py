"""Minutes that each bench's runs took in a signoff output folder, from the runs' own files."""

import argparse
import collections
import sys
from pathlib import Path


class NoRuns(Exception):
    pass


def run_minutes(run):
    """Minutes from the first command file of a run to the last write of a log, post scripts included."""
    commands = sorted(run.glob("*.log.cmd"))
    if not commands:
        raise NoRuns(f"{run} holds no command file")
    logs = [command.with_suffix("") for command in commands]
    if missing := [log.name for log in logs if not log.exists()]:
        raise NoRuns(f"{run} has no {missing[0]}")
    start = min(command.stat().st_mtime for command in commands)
    minutes = (max(log.stat().st_mtime for log in logs) - start) / 60
    if minutes < 0:
        raise NoRuns(f"the logs in {run} are older than its commands")
    return minutes


def bench_minutes(spec):
    """{bench: (runs, minutes)} over the run folders under a spec folder."""
    totals = collections.defaultdict(lambda: [0, 0.0])
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            totals[bench.name][0] += 1
            totals[bench.name][1] += run_minutes(run)
    if not totals:
        raise NoRuns(f"{spec} holds no runs")
    return {name: tuple(value) for name, value in totals.items()}


def fault_minutes(faults):
    """{fault: minutes} from each fault's patch to the end of its run."""
    return {fault.name: run_minutes(fault) for fault in sorted(Path(faults).iterdir()) if fault.is_dir()}


def main():
    parser = argparse.ArgumentParser(description="Minutes of each bench's runs and each fault in signoff's output folders")
    parser.add_argument("output", nargs="+", type=Path, help="a signoff output folder, e.g. build/signoff/sumac")
    args = parser.parse_args()
    try:
        for output in args.output:
            totals = bench_minutes(output / "spec")
            print(f"{output}")
            for name, (runs, minutes) in sorted(totals.items(), key=lambda item: -item[1][1]):
                print(f"  {name:24s} {runs:5d} runs {minutes:8.1f} minutes")
            print(f"  {'spec':24s} {sum(runs for runs, _ in totals.values()):5d} runs "
                  f"{sum(minutes for _, minutes in totals.values()):8.1f} minutes")
            if (output / "faults").is_dir():
                for name, minutes in fault_minutes(output / "faults").items():
                    print(f"  fault {name:18s}            {minutes:8.1f} minutes")
    except (NoRuns, OSError) as error:
        sys.exit(f"run_minutes: {error}")


if __name__ == "__main__":
    main()
