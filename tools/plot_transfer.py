"""MAC transfer plot: the eight levels and the seven thresholds of the mac slice at each corner it ran."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from finmac.spacing import TAPS, SIGNALS, parse_schedule, read_cycles  # noqa: E402
from finmac.waves import WaveError, read_wrdata, value_at  # noqa: E402
from tools.plotting import finish  # noqa: E402

SCHEDULE = "-,-,-,-,-,-,-,-,0,1,2,3,4,5,6,7,x,0,1,2,3,4,5,6,7"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def corner_supply(folder):
    found = re.findall(r"^\.param vdd=([0-9.]+)", (folder / "run.sp").read_text(), re.M)
    if not found:
        raise WaveError(f"{folder}/run.sp sets no vdd")
    return float(found[-1])


def transfer(folder):
    """Per MAC 0 to 7 of the first sweep: VDD minus the level, and VDD minus taps 1 to 7 at its strobe (mV)."""
    vdd = corner_supply(folder)
    cycles = read_cycles(read_wrdata(folder / "mac.txt", SIGNALS), parse_schedule(SCHEDULE), vdd)
    taps = read_wrdata(folder / "taps.txt", TAPS)
    first = cycles[:8]
    levels = [(vdd - level) * 1e3 for _, level, *_ in first]
    strobe = first[-1][4]
    thresholds = [(vdd - float(value_at(*taps[name], strobe)[0])) * 1e3 for name in TAPS]
    return vdd, levels, thresholds


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the MAC transfer of a mac bench run")
    parser.add_argument("spec", help="the mac bench's spec folder, with one folder per corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True, help="names the run that made the data")
    args = parser.parse_args(argv)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    plotted = 0
    try:
        for index, corner in enumerate(CORNERS):
            folder = Path(args.spec) / corner
            if not folder.is_dir():
                continue
            vdd, levels, thresholds = transfer(folder)
            color = f"C{index}"
            axes.plot(range(8), levels, "o-", color=color, label=f"{corner}, {vdd:.2f} V")
            for tap, value in enumerate(thresholds, 1):
                axes.hlines(value, tap - 0.9, tap - 0.1, colors=color, linestyles="dashed", linewidth=0.8)
            plotted += 1
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not plotted:
        print(f"error: no corner folder under {args.spec}", file=sys.stderr)
        return 1
    axes.legend(fontsize=8, title="levels (dots) and taps (dashes)", title_fontsize=8)
    finish(figure, axes, "MAC value", "VDD minus converter input at STB (mV)", args.title, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
