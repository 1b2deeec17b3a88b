"""Write flip time and failures against supply, with the NBL boost and without it."""
import argparse
import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^(\w+) *= *(\S+)\s*$")


WRITE_FIGURES = ("wwl_ns", "flip_ns", "failures", "upsets")


def log_figures(log, names=WRITE_FIGURES):
    """Every value a run printed, by name; a run that printed none of some name failed."""
    figures = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    if not all(name in figures for name in names):
        raise SystemExit(f"error: {log} holds no write figures, so the run failed")
    return figures


def read_runs(folder, samples, names=WRITE_FIGURES):
    runs = [log_figures(log, names) for log in sorted(Path(folder).glob("spec/write/*/run.log"))]
    if len(runs) != max(samples, 1):
        raise SystemExit(f"error: {folder} holds {len(runs)} runs, not {max(samples, 1)}")
    return runs


def simulate(arguments, supply, boost, samples, folder):
    command = ["signoff", "sim", arguments.config, "write", "--corner", arguments.corner, "--at", f"vdd={supply}",
               "--at", f"temp={arguments.temp}", "--at", f"boost={boost}", "--samples", str(samples),
               "-j", str(arguments.jobs), "--out", str(folder)] + ["--schematic"] * arguments.schematic
    print(" ".join(command), flush=True)
    # signoff exits 1 when a sample misses the write rows, which is a result here, so the logs are judged instead.
    subprocess.run(command, stdout=subprocess.DEVNULL, check=False)
    return read_runs(folder, samples)


def summarise(supply, boost, nominal, samples):
    flips = [flip for run in samples for flip in run["flip_ns"]]
    return {
        "vdd": supply,
        "boost": boost,
        "wordline_ns": nominal[0]["wwl_ns"][0],
        "flip_ns": max(nominal[0]["flip_ns"]),
        "failures": int(nominal[0]["failures"][0]),
        "samples": len(samples),
        "flip_min_ns": min(flips),
        "flip_mean_ns": statistics.mean(flips),
        "flip_max_ns": max(flips),
        "failing_samples": sum(run["failures"][0] > 0 for run in samples),
        "sample_failures": int(sum(run["failures"][0] for run in samples)),
        "sample_upsets": int(sum(run["upsets"][0] for run in samples)),
    }


def table(rows):
    header = ["VDD (V)", "Boost", "WWL (ns)", "Flip (ns)", "Failures", "Flip in samples (ns)", "Failing samples",
              "Upsets in samples"]
    lines = [[f"{row['vdd']:.2f}", "on" if row["boost"] else "off", f"{row['wordline_ns']:.2f}",
              f"{row['flip_ns']:.3f}", str(row["failures"]),
              f"{row['flip_min_ns']:.3f} to {row['flip_max_ns']:.3f} (mean {row['flip_mean_ns']:.3f})",
              f"{row['failing_samples']} of {row['samples']}", str(row["sample_upsets"])] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)) for line in lines]
    return "\n".join(text + [rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/finmac.toml")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--supplies", default="1.0,1.08,1.2,1.32")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true", help="the schematic column even where it is drawn")
    parser.add_argument("--out", default="build/writesweep")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more")

    rows = []
    for supply in (float(word) for word in arguments.supplies.split(",")):
        for boost in (1, 0):
            name = f"vdd{supply:g}_boost{boost}"
            runs = {}
            for samples in (0, arguments.samples):
                folder = Path(arguments.out) / f"{name}_samples{samples}"
                if arguments.reuse:
                    runs[samples] = read_runs(folder, samples)
                else:
                    runs[samples] = simulate(arguments, supply, boost, samples, folder)
            rows.append(summarise(supply, boost, runs[0], runs[arguments.samples]))

    with open(Path(arguments.out) / "write_sweep.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    netlist = "schematic" if arguments.schematic else "extracted column where drawn"
    print(f"Write at {arguments.corner}, {arguments.temp:g} C, {netlist}, wordline from ctrl. Flip time from WWL "
          f"rising, of the slower cell on the nominal sample and over {arguments.samples} mismatch samples")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
