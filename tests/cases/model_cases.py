"""Writes the model's synthetic block records in this folder (python3 tests/cases/model_cases.py)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.2


def offsets(name, offsets, step=2e-3, period=5e-9, strobes=12, tap=0.9):
    """Comparators on one tap with a shared input ramp; output high while INN - INP lies below the offset."""
    time = np.arange(0, strobes * period + 2e-9, 50e-12)
    phase = (time - 2e-9) % period
    stb = np.where((time >= 2e-9) & (phase < 1e-9), VDD, 0.0)
    ramp = tap - step * (strobes // 2) + step * (time - 2e-9) / period
    columns = [stb]
    for offset in offsets:
        rises = 2e-9 + period * np.arange(strobes)
        decided = np.full_like(time, VDD)
        for rise in rises:
            level = tap - step * (strobes // 2) + step * (rise - 2e-9) / period
            decided[time >= rise + 0.3e-9] = VDD if level - tap < offset else 0.0
        columns += [decided, ramp, np.full_like(time, tap)]
    with open(HERE / name, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.5e} {column[row]:.6e}" for column in columns) + "\n")


def stack_iv(name, currents):
    """DC sweep of stacks whose current rises linearly to its value at the supply."""
    volts = np.arange(0, VDD + 1e-9, 0.1)
    with open(HERE / name, "w") as handle:
        for volt in volts:
            handle.write(" ".join(f"{volt:.4e} {current * volt / VDD:.6e}" for current in currents) + "\n")


offsets("model_offsets.txt", [3.1e-3, -4.9e-3, 0.2e-3])
stack_iv("model_stack_iv.txt", [10e-6, 11e-6, 9e-6])
