"""Write flip time against supply, with the NBL boost and without it, from the sweep's CSV."""
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tools.plotting import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the write sweep")
    parser.add_argument("csv", help="write_sweep.csv from tools/write_sweep.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="write at ss, -40 C, schematic column, 20 mismatch samples a point")
    args = parser.parse_args(argv)
    try:
        with open(args.csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
        series = {}
        for row in rows:
            series.setdefault(int(row["boost"]), []).append(
                (float(row["vdd"]), float(row["flip_min_ns"]), float(row["flip_mean_ns"]), float(row["flip_max_ns"]),
                 int(row["failing_samples"])))
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {args.csv}: {error}", file=sys.stderr)
        return 1
    if set(series) != {0, 1}:
        print(f"error: {args.csv} needs rows with the boost on and off", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for boost, offset, label in ((1, -0.004, "boost on"), (0, 0.004, "boost off")):
        points = sorted(series[boost])
        supply = [point[0] + offset for point in points]
        mean = [point[2] for point in points]
        low = [point[2] - point[1] for point in points]
        high = [point[3] - point[2] for point in points]
        failing = sum(point[4] for point in points)
        axes.errorbar(supply, mean, yerr=[low, high], fmt="o-", capsize=3,
                      label=f"{label} ({failing} failing samples)")
    axes.legend(fontsize=8)
    finish(figure, axes, "VDD (V)", "flip time after WWL rises (ns)", args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
