"""Spread of the mismatch samples that `signoff sim --samples N` leaves in its run folders."""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class StatsError(ValueError):
    """A sample folder is missing or holds no figure."""


def read_figures(folder):
    """Every 'name = number' line of a sample's logs, each name's values in the order printed."""
    figures = {}
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise StatsError(f"{folder} holds no log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line)
            if found:
                figures.setdefault(found[1], []).append(float(found[2]))
    return figures


def sample_folders(bench_folder, corner):
    folders = sorted(Path(bench_folder).glob(f"{corner}*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise StatsError(f"no {corner} sample folder under {bench_folder}")
    return folders


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise StatsError(f"{len(values)} sample(s) give no spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def collect(folders, name, occurrence=0):
    values = []
    for folder in folders:
        figures = read_figures(folder)
        if name not in figures or len(figures[name]) <= occurrence:
            raise StatsError(f"{folder} printed no {name}")
        values.append(figures[name][occurrence])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch spread of the write, mac and comparator benches")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--write", help="spec folder of the write bench")
    parser.add_argument("--mac", help="spec folder of the mac bench")
    parser.add_argument("--comparator", help="spec folder of the comparator bench")
    args = parser.parse_args(argv)
    try:
        if args.write:
            folders = sample_folders(args.write, args.corner)
            failures = collect(folders, "failures")
            flips = [value for folder in folders for value in read_figures(folder).get("flip_ns", [])]
            if not flips:
                raise StatsError("the write samples printed no flip_ns")
            mean, sigma = spread(flips)
            print(f"write: {len(folders)} samples, {sum(failures):.0f} failures, "
                  f"flip time {mean:.3f} ns mean, {sigma * 1e3:.1f} ps sigma, {max(flips):.3f} ns slowest")
        if args.mac:
            folders = sample_folders(args.mac, args.corner)
            print(f"mac: {len(folders)} samples, first MAC 0 to 7 sweep")
            for mac in range(8):
                mean, sigma = spread(collect(folders, f"level_{mac}"))
                print(f"level_{mac}: {mean:.4f} V mean, sigma {sigma * 1e3:.2f} mV")
            mean, sigma = spread(collect(folders, "replica_error_mv"))
            print(f"replica_error: {mean:.2f} mV mean, sigma {sigma:.2f} mV")
            mean, sigma = spread(collect(folders, "min_spacing_mv"))
            print(f"min_spacing: {mean:.2f} mV mean, sigma {sigma:.2f} mV, "
                  f"least {min(collect(folders, 'min_spacing_mv')):.2f} mV")
        if args.comparator:
            folders = sample_folders(args.comparator, args.corner)
            mean, sigma = spread(collect(folders, "offset_mv"))
            print(f"comparator: {len(folders)} samples, offset {mean:.2f} mV mean, sigma {sigma:.2f} mV")
    except (StatsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
