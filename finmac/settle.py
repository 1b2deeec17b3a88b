"""Wake-up settling of the ladder and the data retained across power-down, read from the wake bench's waveforms.

A window runs from a release (PD falling, or RST_N rising) to a time where the ladder is taken as final. The
settling time is from the release to the last moment any of the traces lies more than the tolerance from its final
value. A trace still moving in the last quarter of its window has not settled, and that is an error, not a figure.
"""
import argparse
import sys

import numpy as np

from finmac.waves import WaveError, read_wrdata, value_at


def settle_time(time, value, release, final_time, tolerance):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= release < final_time <= time[-1]:
        raise WaveError("the window lies outside the record")
    final = float(value_at(time, value, final_time)[0])
    inside = (time >= release) & (time <= final_time)
    away = np.nonzero(inside & (np.abs(value - final) > tolerance))[0]
    if len(away) == 0:
        return 0.0
    last = away[-1]
    after = min(last + 1, len(time) - 1)
    # interpolate the moment the trace comes within the tolerance
    start, stop = abs(value[last] - final), abs(value[after] - final)
    fraction = 0.0 if start == stop else (start - tolerance) / (start - stop)
    moment = time[last] + min(max(fraction, 0.0), 1.0) * (time[after] - time[last])
    if moment > final_time - 0.25 * (final_time - release):
        raise WaveError(f"a trace is still moving {(final_time - moment) * 1e9:.1f} ns before the end of its window")
    return moment - release


def worst_settle(waves, names, release, final_time, tolerance):
    return max(settle_time(*waves[name], release, final_time, tolerance) for name in names)


def parse_window(text):
    try:
        release, final_time = (float(part) for part in text.split(":"))
    except ValueError:
        raise WaveError(f"a window is RELEASE:FINAL in seconds, not {text!r}") from None
    return release, final_time


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder settling after wake-up, and retained bits")
    parser.add_argument("file", help="wrdata file of the traces, then the bits, in the order given")
    parser.add_argument("--traces", required=True, help="comma-separated ladder traces")
    parser.add_argument("--bits", default="", help="comma-separated storage nodes, read at --read-at")
    parser.add_argument("--expect", default="", help="expected bits, one character per storage node")
    parser.add_argument("--read-at", type=float)
    parser.add_argument("--window", action="append", required=True, help="RELEASE:FINAL in seconds")
    parser.add_argument("--tolerance", type=float, default=0.010)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    traces = args.traces.split(",")
    bits = [bit for bit in args.bits.split(",") if bit]
    try:
        if len(args.expect) != len(bits) or (bits and args.read_at is None):
            raise WaveError("--expect needs one character per node in --bits, and --read-at")
        waves = read_wrdata(args.file, traces + bits)
        times = [worst_settle(waves, traces, *parse_window(window), args.tolerance) for window in args.window]
        read = [int(value_at(*waves[bit], args.read_at)[0] > args.vdd / 2) for bit in bits]
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for window, moment in zip(args.window, times):
        print(f"settle_ns = {moment * 1e9:.1f}   window {window}")
    if bits:
        print("data read " + "".join(map(str, read)) + ", expected " + args.expect)
        print(f"data_errors = {sum(str(bit) != want for bit, want in zip(read, args.expect))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
