"""The model's equations: the level law, the ladder, the decision probability and the Monte Carlo of the codes."""
import math
from dataclasses import dataclass

import numpy as np

from finmac import trim as product_trim

LEVELS = 8
TAPS = 7
STEPS = 200


def discharge(start, window, rate, capacitance, steps=STEPS):
    """Node voltage after a window in which it loses charge at rate(V) (A) from capacitance(V) (F): dV/dt = -I/C."""
    volts = float(start)
    dt = window / steps
    slope = lambda v: -rate(v) / capacitance(v)
    for _ in range(steps):
        k1 = slope(volts)
        k2 = slope(volts + 0.5 * dt * k1)
        k3 = slope(volts + 0.5 * dt * k2)
        k4 = slope(volts + dt * k3)
        volts += dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return volts


def level(rows, code, start, window, stack, trimdac, capacitance, hold=0.0, leak=None):
    """Level k = start less k read stacks and the TRIM code's current over the window, less their edge charge,
    moved by the path's leakage from the window's end to the strobe.

    This is VDD - k dV - (TRIM/8) dV with dV = I_stack T_WIN / C_RBL, taken with the current and the capacitance at
    each voltage the node passes, so the bow of the levels comes out of the stack's current curve and the load.
    The k stacks share the column's footer, whose rise k R I takes a fraction of each stack's current. In the
    hold, dV/dt = -I_leak(V) / C(V); leakage from VDD lifts the level at ff.
    """
    def rate(volts):
        each = stack.at(volts)
        return rows * each * (1 - stack.degeneration * rows * each) + trimdac.current(code, volts)

    end = discharge(start, window, rate, capacitance)
    edge = rows * stack.edge(end) + trimdac.edge_charge(code, end)
    after = end - edge / capacitance(end)
    if leak is None or hold <= 0:
        return after
    return discharge(after, hold, leak.at, capacitance, steps=20)


def levels(code, start, window, stack, trimdac, capacitance, hold=0.0, leak=None):
    return np.array([level(rows, code, start, window, stack, trimdac, capacitance, hold, leak)
                     for rows in range(LEVELS)])


def ladder(top, bottom, residual=None):
    """Taps 1 to 7 of seven equal segments from top to bottom (tap 7 is VBOT), plus any measured residual."""
    taps = top - (top - bottom) * np.arange(1, TAPS + 1) / TAPS
    return taps if residual is None else taps + residual


def probability_wrong(margin, sigma):
    """Probability that a comparator decides wrongly when its input lies margin (V) on the right side of its
    threshold and the random terms add up to a Gaussian of sigma (V)."""
    if sigma <= 0:
        return float(margin <= 0)
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def codes(inputs, taps, offsets, noise, random):
    """Flash codes: comparator j fires when input plus its noise lies below tap j plus its offset.

    inputs (..., N), taps (..., 7) and offsets (..., 7) broadcast; the encoder counts the fired comparators.
    """
    inputs = np.asarray(inputs, float)[..., None]
    draws = random.normal(0.0, noise, np.broadcast_shapes(inputs.shape[:-1] + (TAPS,), np.shape(taps), np.shape(offsets))) \
        if noise > 0 else 0.0
    return np.sum(inputs + draws < np.asarray(taps) + np.asarray(offsets), axis=-1)


@dataclass
class Spread:
    offset_mean: float   # comparator, V
    offset_sigma: float  # comparator, V
    noise: float         # comparator, rms V
    stack: float         # sigma(I)/I of one read stack in the columns
    replica: float = 0.0  # sigma(I)/I of one replica stack, where the taps are not already one drawn sample


def expected_errors(table, taps, step, spread, code=product_trim.CENTRE):
    """Code error probability per MAC value at one TRIM code, from each comparator's decision probability."""
    errors = []
    for mac in range(LEVELS):
        right = 1.0
        for tap in range(TAPS):
            column = spread.stack * step * math.sqrt(mac)
            replica = spread.replica * step * math.sqrt(TAPS) * (tap + 1) / TAPS
            sigma = math.sqrt(spread.offset_sigma ** 2 + spread.noise ** 2 + column ** 2 + replica ** 2)
            threshold = taps[tap] + spread.offset_mean
            margin = threshold - table[code][mac] if tap < mac else table[code][mac] - threshold
            right *= 1 - probability_wrong(margin, sigma)
        errors.append(1 - right)
    return np.array(errors)


def monte_carlo(table, taps, step, spread, samples=1000, columns=16, seed=1):
    """Code errors in % after the product trim search and at the default code, over samples of a macro.

    Each sample draws a read-current error for every stack of every column (and of the replica where its spread is
    given), an offset for each of the fourteen comparators, and fresh noise at every decision. The trim search runs on converter A with
    column 0 at MAC 0 to 7, as the trim bench does; then every column converts MAC 0 to 7.
    """
    random = np.random.default_rng(seed)
    table = np.asarray(table, float)
    rows = LEVELS - 1
    after = before = 0
    chosen = np.zeros(product_trim.CENTRE * 2, int)
    for _ in range(samples):
        column_draw = random.normal(0.0, spread.stack, (columns, rows))
        column_shift = -step * np.concatenate([np.zeros((columns, 1)), np.cumsum(column_draw, axis=1)], axis=1)
        replica_shift = -step * random.normal(0.0, spread.replica, rows).sum() if spread.replica > 0 else 0.0
        sample_taps = np.asarray(taps) + replica_shift * np.arange(1, TAPS + 1) / TAPS
        offsets = random.normal(spread.offset_mean, spread.offset_sigma, (2, TAPS))
        converter = np.repeat([0, 1], columns // 2)[:columns]

        def convert(code, macs, column=0):
            inputs = table[code][macs] + column_shift[column][macs]
            return list(codes(inputs, sample_taps, offsets[converter[column]], spread.noise, random))

        result = product_trim.search(convert)
        chosen[result.code] += 1
        for code, counter in ((result.code, "after"), (product_trim.CENTRE, "before")):
            inputs = table[code][None, :] + column_shift
            found = codes(inputs, sample_taps[None, None, :], offsets[converter][:, None, :], spread.noise, random)
            wrong = int(np.sum(found != np.arange(LEVELS)[None, :]))
            if counter == "after":
                after += wrong
            else:
                before += wrong
    conversions = samples * columns * LEVELS
    return 100.0 * after / conversions, 100.0 * before / conversions, chosen
