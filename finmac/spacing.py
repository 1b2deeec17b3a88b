"""MAC levels, their spacing and the code timing, read from a converter's waveforms.

A schedule lists what each CLK cycle does: a MAC value 0 to 7, 'x' for a cycle with more than seven rows active
(its code must be 7), or '-' for a cycle that is not judged. The level of a cycle is the converter input at the
STB rise, its code is read just before the next cycle starts, and its settle time is the last code transition
after the CLK rise.

With the ladder's traces (tap 1 to tap 6 and VBOT, read at the same strobe), each level is also judged against the
two thresholds around it: MAC k must lie below tap k and above tap k + 1. The replica error is VBOT against the
untrimmed level 7, which sits half a step above the measured one at the default TRIM code 100b.
"""
import argparse
import sys

import numpy as np

from finmac.waves import WaveError, crossings, last_change, read_wrdata, value_at

SIGNALS = ("clk", "stb", "in", "q0", "q1", "q2")
TAPS = ("tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "vbot")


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
    """Per judged cycle: (step, level in V, code, settle time in s, strobe time in s)."""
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
        cycles.append((step, level, code, settle, strobes[0]))
    return cycles


def quiet_levels(waves, cycles, vdd, lead=50e-12):
    """Per judged cycle, the converter input before its strobe's edge begins: lead before STB first passes a
    twentieth of VDD on the way to the rise that the cycle's level is read at. At that rise the strobe's edge has
    already coupled into the input (8 to 14 mV in the model's slice over the five corners), so this is the level that the
    discharge left, which the model's level law computes."""
    low = crossings(*waves["stb"], vdd / 20, "rise")
    quiet = []
    for step, level, _, _, strobe in cycles:
        begun = low[low <= strobe]
        if len(begun) == 0:
            raise WaveError(f"the STB rise at {strobe * 1e9:.2f} ns has no start")
        quiet.append((step, float(value_at(*waves["in"], begun[-1] - lead)[0])))
    return quiet


def judge(cycles):
    """Code errors, the smallest step between adjacent MAC levels (V), and the longest settle time (s)."""
    errors = sum(code != (7 if step == "x" else int(step)) for step, _, code, *_ in cycles)
    spacings = []
    run = []
    for step, level, *_ in cycles + [("x", 0.0, 0, 0.0, 0.0)]:
        if step != "x" and (not run or int(step) == run[-1][0] + 1):
            run.append((int(step), level))
            continue
        spacings += [upper - lower for (_, upper), (_, lower) in zip(run, run[1:])]
        run = [(int(step), level)] if step != "x" else []
    if not spacings:
        raise WaveError("the schedule has no two adjacent MAC values in a row")
    settle = max(cycle[3] for cycle in cycles)
    return errors, min(spacings), settle, spacings


def tap_margins(cycles, taps):
    """Per judged MAC cycle: (step, margin to tap k above, margin to tap k + 1 below) in V, None past either end.

    A positive margin means the level lies on the side of the threshold that gives the right code.
    """
    margins = []
    for step, level, _, _, strobe in cycles:
        if step == "x":
            continue
        mac = int(step)
        at = [float(value_at(*taps[name], strobe)[0]) for name in TAPS]
        if any(upper <= lower for upper, lower in zip(at, at[1:])):
            raise WaveError(f"the taps at {strobe * 1e9:.2f} ns do not fall from tap 1 to VBOT")
        above = at[mac - 1] - level if mac >= 1 else None
        below = level - at[mac] if mac <= 6 else None
        margins.append((mac, above, below))
    return margins


def replica_error(cycles, taps):
    """VBOT minus the untrimmed level 7, from the first MAC 7 cycle that follows a MAC 6 cycle (V)."""
    for (step, upper, *_), (next_step, lower, _, _, strobe) in zip(cycles, cycles[1:]):
        if step == "6" and next_step == "7":
            vbot = float(value_at(*taps["vbot"], strobe)[0])
            return vbot - (lower + 0.5 * (upper - lower))
    raise WaveError("the schedule has no MAC 7 cycle right after a MAC 6 cycle")


def main(argv=None):
    parser = argparse.ArgumentParser(description="MAC level spacing and code timing from a wrdata file")
    parser.add_argument("file", help="wrdata file with clk stb in q0 q1 q2, in that order")
    parser.add_argument("--schedule", required=True, help="comma-separated steps per CLK cycle: 0-7, x or -")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--taps", help="wrdata file with tap1 to tap6 and vbot, in that order")
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(args.file, SIGNALS)
        cycles = read_cycles(waves, parse_schedule(args.schedule), args.vdd)
        errors, smallest, settle, spacings = judge(cycles)
        margins, offset = [], None
        if args.taps:
            taps = read_wrdata(args.taps, TAPS)
            margins = tap_margins(cycles, taps)
            offset = replica_error(cycles, taps)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for step, level, code, *_ in cycles:
        print(f"level_{'over' if step == 'x' else step} = {level:.4f} code {code}")
    for mac, above, below in margins:
        sides = [f"{name} {value * 1e3:.1f} mV" for name, value in (("under tap", above), ("over next tap", below))
                 if value is not None]
        print(f"MAC {mac}: " + ", ".join(sides))
    if margins:
        worst = min(value for _, *pair in margins for value in pair if value is not None)
        print(f"min_margin_mv = {worst * 1e3:.2f}")
        print(f"replica_error_mv = {offset * 1e3:.2f}")
    print("steps_mv = " + " ".join(f"{value * 1e3:.1f}" for value in spacings))
    print(f"errors = {errors}")
    print(f"min_spacing_mv = {smallest * 1e3:.2f}")
    print(f"cycle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
