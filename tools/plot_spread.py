"""Level spread in mismatch: every sample's MAC levels against their mean, from the mac bench's sample folders."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from finmac.mcstats import StatsError, collect, sample_folders, spread  # noqa: E402
from tools.plotting import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the level spread of a mac mismatch run")
    parser.add_argument("spec", help="the mac bench's spec folder, with one folder per sample")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the data")
    args = parser.parse_args(argv)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    try:
        folders = sample_folders(args.spec, args.corner)
        for mac in range(8):
            values = collect(folders, f"level_{mac}")
            mean, sigma = spread(values)
            axes.plot([mac] * len(values), [(value - mean) * 1e3 for value in values], "o", color="C0", alpha=0.5,
                      markersize=4)
            axes.annotate(f"{sigma * 1e3:.1f}", (mac, 0), textcoords="offset points", xytext=(8, 0), fontsize=7)
    except StatsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finish(figure, axes, "MAC value (sigma in mV beside each)", "level minus its mean (mV)", args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
