"""Write margin: the highest offset on NEG at which every mismatch sample still writes, boost on and off."""
import argparse
import csv
import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from tools import write_sweep

ROOT = Path(__file__).resolve().parents[1]
BUILT = ("build/rtl", "build/kit", "build/layout")
SWITCH = "XMGND neg NGND VSS VSS "
OFFSET_SOURCE = """
* ground-switch offset, added by tools/write_margin.py to this copy only
.global negoffset_node
.param negoffset=0
Vnegoffset negoffset_node 0 {negoffset}
"""
NEG_PROBE = """
* NEG before the clock, with the ground switch on, added by tools/write_margin.py
meas tran negidle find v(xcolumn1.xwrite.neg) at=0.2n > /dev/null
let negidle_mv = negidle * 1e3
echo "neg_mv = $&negidle_mv"
"""


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise SystemExit(f"error: {where} holds '{old.strip()}' {text.count(old)} times, not once")
    return text.replace(old, new)


def copy_project(folder):
    """The project's tracked files and the built parts the write bench needs, with the offset source patched in."""
    if folder.exists():
        shutil.rmtree(folder)
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in tracked.decode().split("\0"):
        source = ROOT / name
        if name and source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    for name in BUILT:
        if not (ROOT / name).is_dir():
            raise SystemExit(f"error: {name} is missing; run make rtl layout first")
        shutil.copytree(ROOT / name, folder / name)

    # The switch's source leaves VSS for a global node, so the nbl keeps its ports and the column is unchanged.
    driver = folder / "ip/nbl.sp"
    text = replace_once(driver.read_text(), SWITCH, "XMGND neg NGND negoffset_node VSS ", driver)
    driver.write_text("* patched by tools/write_margin.py: XMGND's source on negoffset_node\n" + text)

    bench = folder / "benches/write.sp"
    text = replace_once(bench.read_text(), "VDD vdd 0 {vdd}\n", "VDD vdd 0 {vdd}\n" + OFFSET_SOURCE, bench)
    text = replace_once(text, "save v(vdd) v(wwl7)\n", "save v(vdd) v(wwl7) v(xcolumn1.xwrite.neg)\n", bench)
    text = replace_once(text, "let threshold = 0.5 * supply\n", "let threshold = 0.5 * supply\n" + NEG_PROBE, bench)
    bench.write_text(text)


def read_runs(folder, samples, offset):
    """Each run's figures; a run without them, or with NEG away from the offset, stops the sweep."""
    runs = write_sweep.read_runs(folder, samples, write_sweep.WRITE_FIGURES + ("neg_mv",))
    # NEG is the offset itself while the switch is on, which shows the source really reaches XMGND.
    for figures in runs:
        if abs(figures["neg_mv"][0] - offset) > 5:
            raise SystemExit(f"error: {folder}: NEG sits at {figures['neg_mv'][0]:.1f} mV, not {offset:g} mV")
    return runs


class Sweep:
    def __init__(self, arguments, project):
        self.arguments = arguments
        self.project = project
        self.points = []

    def run(self, boost, offset, samples):
        """One point: the nominal sample alone (samples 0) or the mismatch samples."""
        arguments = self.arguments
        folder = Path(arguments.out).resolve() / "runs" / f"boost{boost}_offset{offset:g}_samples{samples}"
        if not (arguments.resume and len(list(folder.glob("spec/write/*/run.log"))) == max(samples, 1)):
            command = ["signoff", "sim", "signoff/finmac.toml", "write", "--corner", arguments.corner, "--schematic",
                       "--at", f"vdd={arguments.vdd}", "--at", f"temp={arguments.temp}", "--at", f"boost={boost}",
                       "--at", f"negoffset={offset / 1e3:g}", "--samples", str(samples), "-j", str(arguments.jobs),
                       "--out", str(folder)]
            print(" ".join(command), flush=True)
            # signoff exits 1 when a sample misses the write rows, which is a result here, so the logs are judged.
            subprocess.run(command, cwd=self.project, stdout=subprocess.DEVNULL, check=False)
        runs = read_runs(folder, samples, offset)
        failing = sum(run["failures"][0] > 0 or run["upsets"][0] > 0 for run in runs)
        point = {
            "boost": boost,
            "offset_mv": offset,
            "samples": samples,
            "failing": failing,
            "failures": int(sum(run["failures"][0] for run in runs)),
            "upsets": int(sum(run["upsets"][0] for run in runs)),
            "flip_max_ns": max(flip for run in runs for flip in run["flip_ns"]),
            "neg_mv": min(run["neg_mv"][0] for run in runs),
        }
        self.points.append(point)
        print(f"  boost {'on' if boost else 'off'}, {offset:g} mV, {max(samples, 1)} runs: {failing} failing, "
              f"slowest flip {point['flip_max_ns']:.3f} ns", flush=True)
        return failing == 0

    def nominal_edge(self, boost):
        """Bisection on the nominal sample, down to the step's fifth."""
        arguments = self.arguments
        if not self.run(boost, 0, 0):
            raise SystemExit(f"error: the nominal sample does not write with no offset, boost {boost}")
        low, high = 0.0, arguments.start
        while self.run(boost, high, 0):
            low, high = high, high * 2
            if high > arguments.vdd * 1e3:
                raise SystemExit(f"error: the nominal sample writes with {low:g} mV on NEG, boost {boost}")
        while high - low > arguments.step / 5:
            middle = round((low + high) / 2)
            if self.run(boost, middle, 0):
                low = middle
            else:
                high = middle
        return low

    def margin(self, boost):
        """Grid steps from just below the nominal edge to the first failing sample, then a bisection of that step."""
        step = self.arguments.step
        samples = self.arguments.samples
        offset = max(step * math.floor(self.nominal_edge(boost) / step) - step, 0)
        if self.run(boost, offset, samples):
            while self.run(boost, offset + step, samples):
                offset += step
        else:
            while True:
                if offset <= 0:
                    raise SystemExit(f"error: a sample fails with no offset, boost {boost}")
                offset -= step
                if self.run(boost, offset, samples):
                    break

        low, high = offset, offset + step
        while high - low > self.arguments.resolution:
            middle = round((low + high) / 2)
            if self.run(boost, middle, samples):
                low = middle
            else:
                high = middle
        return low


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--vdd", type=float, default=1.08)
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--step", type=float, default=25, help="grid of the sample runs (mV)")
    parser.add_argument("--resolution", type=float, default=5, help="bisection of the last grid step (mV)")
    parser.add_argument("--start", type=float, default=200, help="first offset of the nominal bisection (mV)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/writemargin")
    parser.add_argument("--resume", action="store_true", help="keep the points already complete in --out")
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("--samples must be 2 or more")

    out = Path(arguments.out).resolve()
    project = out / "project"
    copy_project(project)
    sweep = Sweep(arguments, project)
    margins = {boost: sweep.margin(boost) for boost in (1, 0)}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime

    with open(out / "write_margin.csv", "w", newline="") as stream:
        stream.write(f"# made by tools/write_margin.py: write bench on the schematic column, {arguments.corner}, "
                     f"{arguments.vdd:g} V, {arguments.temp:g} C\n")
        writer = csv.DictWriter(stream, fieldnames=list(sweep.points[0]) + ["margin_mv"])
        writer.writeheader()
        for point in sweep.points:
            writer.writerow(dict(point, margin_mv=margins[point["boost"]]))
    print(f"Write margin at {arguments.corner}, {arguments.vdd:g} V, {arguments.temp:g} C, schematic column, "
          f"{arguments.samples} mismatch samples, to {arguments.resolution:g} mV")
    for boost, margin in margins.items():
        print(f"  boost {'on' if boost else 'off'}: {margin:g} mV")
    print(f"CPU time of the simulations run now: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
