"""Plot some traces of an ngspice wrdata file over a time window."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from finmac.waves import WaveError, read_wrdata  # noqa: E402
from tools.plotting import finish  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot traces of a wrdata file")
    parser.add_argument("file")
    parser.add_argument("--names", required=True, help="the file's signals in order, with commas")
    parser.add_argument("--window", required=True, help="start:stop in ns")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the data")
    parser.add_argument("--millivolts", default="", help="signals to plot on a second axis in mV, with commas")
    args = parser.parse_args(argv)
    names = args.names.split(",")
    fine = [name for name in args.millivolts.split(",") if name]
    try:
        start, stop = (float(value) * 1e-9 for value in args.window.split(":"))
        waves = read_wrdata(args.file, names)
        if any(name not in names for name in fine):
            raise WaveError(f"--millivolts names a signal that is not in --names: {args.millivolts}")
    except (WaveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    second = axes.twinx() if fine else None
    for index, name in enumerate(names):
        time, value = waves[name]
        inside = (time >= start) & (time <= stop)
        target, scale, style = (second, 1e3, "--") if name in fine else (axes, 1.0, "-")
        target.plot(time[inside] * 1e9, value[inside] * scale, style, color=f"C{index}", label=name, linewidth=1.2)
    if second:
        second.set_ylabel("mV (dashed)")
        lines = axes.get_legend_handles_labels()[0] + second.get_legend_handles_labels()[0]
        labels = axes.get_legend_handles_labels()[1] + second.get_legend_handles_labels()[1]
        axes.legend(lines, labels, fontsize=8, loc="best")
    else:
        axes.legend(fontsize=8, loc="best")
    finish(figure, axes, "time (ns)", "V", args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
