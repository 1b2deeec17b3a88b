"""Writes the synthetic converter waveforms in this folder (python3 tests/cases/make_cases.py); the .txt files are its output."""
from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 20e-9
HERE = Path(__file__).parent


def edge(time, start, width=100e-12):
    return np.clip((time - start) / width, 0, 1)


def record(levels, codes, settle=11.5e-9, name="case.txt"):
    """One CLK cycle per level: the input precharged to VDD for 2 ns, then at its level; codes change at settle."""
    cycles = len(levels) + 1
    time = np.arange(0, cycles * PERIOD, 100e-12)
    phase = time % PERIOD
    index = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    clk = VDD * np.where(phase < PERIOD / 2, edge(phase, 0), 1 - edge(phase, PERIOD / 2))
    stb = VDD * np.where(phase < PERIOD / 2, 0, edge(phase, PERIOD / 2 + 0.2e-9))
    level = np.array(levels)[index]
    signal = np.where(phase < 2e-9, VDD, VDD - (VDD - level) * edge(phase, 2e-9, 2e-9))
    previous = np.array([0] + list(codes))[index]
    current = np.array(codes)[index]
    code = np.where(phase < settle, previous, current)
    bits = [VDD * ((code >> bit) & 1) for bit in range(3)]
    columns = [clk, stb, signal, *bits]
    with open(HERE / name, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.4e} {column[row]:.5e}" for column in columns) + "\n")


steps = [0.070, 0.068, 0.066, 0.064, 0.062, 0.060, 0.058]
levels = list(VDD - 0.035 - np.concatenate([[0], np.cumsum(steps)]))
record(levels, list(range(8)), name="mac_smallest_last.txt")
reversed_levels = list(VDD - 0.035 - np.concatenate([[0], np.cumsum(steps[::-1])]))
record(reversed_levels, list(range(8)), settle=13.25e-9, name="mac_smallest_first.txt")
record(levels, [0, 2, 1, 3, 4, 5, 6, 7], name="mac_swapped_bits.txt")


def wake(name, taus):
    """Ladder traces settling exponentially from 0.5 V above their final value after a release at 50 ns."""
    time = np.arange(0, 600e-9, 0.5e-9)
    release = 50e-9
    traces = [0.6 + 0.5 * np.exp(-np.clip(time - release, 0, None) / tau) for tau in taus]
    bits = [VDD * (time > 0), np.zeros_like(time), VDD * (time < 300e-9)]
    with open(HERE / name, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.4e} {column[row]:.6e}" for column in traces + bits) + "\n")


wake("wake_slow_last.txt", [20e-9, 30e-9])
wake("wake_slow_first.txt", [30e-9, 20e-9])


def taps(levels, offset, name):
    """Ladder traces held still, tap j at offset above level j (tap 7 is VBOT)."""
    time = np.arange(0, (len(levels) + 1) * PERIOD, 1e-9)
    traces = [np.full_like(time, levels[j] + offset) for j in range(1, 8)]
    with open(HERE / name, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.4e} {trace[row]:.6e}" for trace in traces) + "\n")


taps(levels, 0.020, "taps_above.txt")
taps(levels, -0.015, "taps_below.txt")
