"""Write margin plot: failing samples and the slowest flip against the offset on NEG, boost on and off."""
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tools.plotting import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the write margin")
    parser.add_argument("csv", help="write_margin.csv from tools/write_margin.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="make writemargin: ss, 1.08 V, -40 C, schematic column")
    args = parser.parse_args(argv)
    try:
        with open(args.csv, newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        points = {}
        for row in rows:
            key = (int(row["boost"]), int(row["samples"]) > 0)
            points.setdefault(key, []).append((float(row["offset_mv"]), int(row["failing"]), int(row["samples"]),
                                               float(row["flip_max_ns"]), float(row["margin_mv"])))
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {args.csv}: {error}", file=sys.stderr)
        return 1
    if not all((boost, True) in points and (boost, False) in points for boost in (0, 1)):
        print(f"error: {args.csv} needs nominal and sample runs with the boost on and off", file=sys.stderr)
        return 1

    figure, (failing_axes, flip_axes) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    samples = points[1, True][0][2]
    for boost, colour, marker, shift, label in ((1, "tab:blue", "o", -0.5, "boost on"),
                                                (0, "tab:orange", "s", 0.5, "boost off")):
        runs = sorted(points[boost, True])
        margin = runs[0][4]
        failing_axes.plot([run[0] + shift for run in runs], [run[1] for run in runs], marker + "-", color=colour,
                          label=f"{label}, margin {margin:g} mV")
        failing_axes.axvline(margin + shift, color=colour, linestyle="--", linewidth=1)

        # A cell that never flips reads as the rest of the run, so only the runs where every cell wrote are drawn.
        nominal = sorted(point for point in points[boost, False] if point[1] == 0)
        written = [run for run in runs if run[1] == 0]
        flip_axes.plot([point[0] + shift for point in nominal], [point[3] for point in nominal], marker + ":",
                       color=colour, markersize=4, label=f"{label}, nominal")
        flip_axes.plot([run[0] + shift for run in written], [run[3] for run in written], marker, color=colour,
                       markersize=8, markerfacecolor="none", label=f"{label}, slowest of {samples}")
    flip_axes.axhline(1.0, color="grey", linestyle="--", linewidth=1)
    flip_axes.text(0.02, 0.93, "NGND falls (about 1 ns at ss)", fontsize=7, color="grey", va="top",
                   transform=flip_axes.get_yaxis_transform())
    flip_axes.set_ylim(0, 1.8)
    failing_axes.set_xlabel("offset on NEG (mV)")
    failing_axes.set_ylabel(f"failing samples of {samples}")
    failing_axes.grid(alpha=0.3)
    failing_axes.legend(fontsize=7)
    flip_axes.legend(fontsize=7, loc="upper left")
    figure.suptitle(args.title, fontsize=9)
    finish(figure, flip_axes, "offset on NEG (mV)", "flip after WWL rises (ns)", "runs where every cell wrote",
           args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
