"""MAC levels, their spacing and the code timing, read from a converter's waveforms.

A schedule lists what each CLK cycle does: a MAC value 0 to 7, 'x' for a cycle with more than seven rows active
(its code must be 7), or '-' for a cycle that is not judged. The level of a cycle is the converter input at the
STB rise, its code is read just before the next cycle starts, and its settle time is the last code transition
after the CLK rise.
"""
import argparse
import sys

import numpy as np

from finmac.waves import WaveError, crossings, last_change, read_wrdata, value_at

SIGNALS = ("clk", "stb", "in", "q0", "q1", "q2")


def parse_schedule(text):
    steps = [step.strip() for step in text.split(",")]
    for step in steps:
        if step not in ("-", "x") and not (step.isdigit() and 0 <= int(step) <= 7):
            raise WaveError(f"schedule step {step!r} is not 0 to 7, x or -")
    return steps


def cycle_starts(clk, vdd):
    time, value = clk
    starts = crossings(time, value, vdd / 2, "rise")
    if len(starts) < 2:
        raise WaveError("CLK has fewer than two rises")
    return starts, float(np.median(np.diff(starts)))


def read_cycles(waves, schedule, vdd):
    """Per judged cycle: (step, level in V, code, settle time in s)."""
    starts, period = cycle_starts(waves["clk"], vdd)
    if len(starts) < len(schedule):
        raise WaveError(f"the record has {len(starts)} CLK rises for a schedule of {len(schedule)} cycles")
    stb_rises = crossings(*waves["stb"], vdd / 2, "rise")
    cycles = []
    for start, step in zip(starts, schedule):
        if step == "-":
            continue
        strobes = stb_rises[(stb_rises > start) & (stb_rises < start + period)]
        if len(strobes) != 1:
            raise WaveError(f"the cycle at {start * 1e9:.2f} ns has {len(strobes)} STB rises")
        level = float(value_at(*waves["in"], strobes[0])[0])
        sample = start + 0.95 * period
        code, settle = 0, 0.0
        for bit, name in enumerate(("q0", "q1", "q2")):
            time, value = waves[name]
            code |= int(value_at(time, value, sample)[0] > vdd / 2) << bit
            settle = max(settle, last_change(time, value, vdd / 2, start, sample) - start)
        cycles.append((step, level, code, settle))
    return cycles


def judge(cycles):
    """Code errors, the smallest step between adjacent MAC levels (V), and the longest settle time (s)."""
    errors = sum(code != (7 if step == "x" else int(step)) for step, _, code, _ in cycles)
    spacings = []
    run = []
    for step, level, _, _ in cycles + [("x", 0.0, 0, 0.0)]:
        if step != "x" and (not run or int(step) == run[-1][0] + 1):
            run.append((int(step), level))
            continue
        spacings += [upper - lower for (_, upper), (_, lower) in zip(run, run[1:])]
        run = [(int(step), level)] if step != "x" else []
    if not spacings:
        raise WaveError("the schedule has no two adjacent MAC values in a row")
    settle = max(cycle[3] for cycle in cycles)
    return errors, min(spacings), settle, spacings


def main(argv=None):
    parser = argparse.ArgumentParser(description="MAC level spacing and code timing from a wrdata file")
    parser.add_argument("file", help="wrdata file with clk stb in q0 q1 q2, in that order")
    parser.add_argument("--schedule", required=True, help="comma-separated steps per CLK cycle: 0-7, x or -")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(args.file, SIGNALS)
        cycles = read_cycles(waves, parse_schedule(args.schedule), args.vdd)
        errors, smallest, settle, spacings = judge(cycles)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for step, level, code, _ in cycles:
        print(f"level_{'over' if step == 'x' else step} = {level:.4f} code {code}")
    print("steps_mv = " + " ".join(f"{value * 1e3:.1f}" for value in spacings))
    print(f"errors = {errors}")
    print(f"min_spacing_mv = {smallest * 1e3:.2f}")
    print(f"cycle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
