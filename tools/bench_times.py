"""Prints each bench's simulation time, summed over its runs, from a signoff run folder.

A run's time is taken from its files: from the deck being written to the last log line, one ngspice thread each.
"""
import sys
from pathlib import Path



def run_seconds(run):
    # a link (the wake bench's link to the sequencer's compiled model) carries its target's time, not the run's
    stamps = [path.stat().st_mtime for path in run.iterdir() if path.is_file() and not path.is_symlink()]
    return max(stamps) - min(stamps) if stamps else 0.0


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"error: {spec} holds no bench runs", file=sys.stderr)
        return 1
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        seconds = sum(run_seconds(run) for run in runs)
        print(f"{bench.name:12s} {len(runs):4d} runs {seconds:9.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/finmac"))
