"""Block figures read from the model's block runs: each reader takes a run's text or file and fails on a gap."""
import math
import re
from dataclasses import dataclass

import numpy as np

from finmac.waves import WaveError, crossings, read_wrdata, value_at


class FitError(ValueError):
    """A block run's output is missing, garbled or outside what the model can use."""


class Unsettled(FitError):
    """The reference run's held level still moved at the cycle it was read."""


def records(text, key, width):
    """The rows 'key v1 v2 ...' of a run's log, each with exactly width numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"'{key}' line is not a row of numbers: {line.strip()[:80]!r}") from None
        if len(values) != width or not all(map(math.isfinite, values)):
            raise FitError(f"'{key}' line needs {width} finite numbers: {line.strip()[:80]!r}")
        rows.append(values)
    if not rows:
        raise FitError(f"the run printed no '{key}' line")
    return np.array(rows)


def increasing(points, what):
    order = np.argsort(points[:, 0])
    points = points[order]
    if len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise FitError(f"{what}: needs two or more distinct voltages")
    return points


# read current
@dataclass
class Stack:
    voltage: np.ndarray        # RBL voltage, V
    current: np.ndarray        # mean read current of one stack, A
    spread: float              # sigma(I)/I at the supply
    window_voltage: np.ndarray
    window_current: np.ndarray  # current from two window lengths, A
    edge_charge: np.ndarray     # charge per window beyond current times window, C
    degeneration: float = 0.0  # fraction of read current lost per ampere through the column's footer, 1/A

    def at(self, volts):
        return np.interp(volts, self.voltage, self.current)

    def edge(self, volts):
        return np.interp(volts, self.window_voltage, self.edge_charge)


def read_current(path, count):
    """Mean current and its spread from a DC sweep of count stacks (wrdata: sweep, current pairs)."""
    try:
        waves = read_wrdata(path, [f"stack{k}" for k in range(count)])
    except WaveError as error:
        raise FitError(str(error)) from None
    voltage = waves["stack0"][0]
    currents = np.array([waves[f"stack{k}"][1] for k in range(count)])
    if np.any(np.diff(voltage) <= 0):
        raise FitError(f"{path}: the sweep voltage does not rise")
    mean = currents.mean(axis=0)
    if mean[-1] <= 0:
        raise FitError(f"{path}: no read current at the top of the sweep")
    spread = float(currents[:, -1].std(ddof=1) / mean[-1]) if count > 1 else 0.0
    return voltage, mean, spread


def window_charges(rows, widths, stacks):
    """Per voltage, current and edge charge from the charge of two windows: Q = I T + Q_edge.

    rows: (voltage, first charge, second charge) as the source integrals print them, negative for charge drawn;
    widths: the two window lengths; stacks: cells sharing each source.
    """
    first, second = widths
    if not second > first > 0:
        raise FitError(f"window lengths {first:.3g} s and {second:.3g} s: the second must be the longer")
    rows = increasing(np.asarray(rows, float), "window charge")
    charge_first, charge_second = -rows[:, 1] / stacks, -rows[:, 2] / stacks
    if np.any(charge_first <= 0) or np.any(charge_second <= charge_first):
        raise FitError("window charge: a longer window must draw more charge, and every window some")
    current = (charge_second - charge_first) / (second - first)
    edge = charge_first - current * first
    return rows[:, 0], current, edge


def stack(iv_path, log, count=40, per_voltage=4):
    voltage, mean, spread = read_current(iv_path, count)
    widths = records(log, "width", 2)[0]
    window_voltage, window_current, edge = window_charges(records(log, "window", 3), widths, per_voltage)
    return Stack(voltage, mean, spread, window_voltage, window_current, edge, degeneration(log))


def degeneration(log):
    """Read current lost per ampere through the footer: the footer's resistance times the stack's relative
    loss per volt of lift on its read ground."""
    (drive, current), = records(log, "footer", 2)[:1]
    (lift, grounded, lifted), = records(log, "source", 3)[:1]
    if current <= 0 or grounded <= 0 or lifted <= 0 or drive <= 0 or lift <= 0:
        raise FitError("read ground: the footer and both stacks must conduct")
    return (drive / current) * (grounded - lifted) / (lift * grounded)


# trimdac
@dataclass
class Trim:
    voltage: np.ndarray
    bits: np.ndarray      # current per bit, A: shape (3, voltages)
    edge: np.ndarray      # per bit, C

    def current(self, code, volts):
        """Current that a TRIM code draws from the converter input while the window is open."""
        return sum(np.interp(volts, self.voltage, self.bits[bit]) for bit in self.bits_of(code))

    def edge_charge(self, code, volts):
        """Charge beyond current times window that a TRIM code draws at its enable edges."""
        return sum(np.interp(volts, self.voltage, self.edge[bit]) for bit in self.bits_of(code))

    @staticmethod
    def bits_of(code):
        if not 0 <= code <= 7:
            raise FitError(f"TRIM code {code} is outside 0 to 7")
        return [bit for bit in range(3) if code >> bit & 1]


def trim(log):
    widths = records(log, "width", 2)[0]
    rows = records(log, "bit", 4)
    currents, edges, voltage = [], [], None
    for bit in range(3):
        chosen = rows[rows[:, 0] == bit][:, 1:]
        if len(chosen) == 0:
            raise FitError(f"the trim run printed no line for bit {bit}")
        volts, current, edge = window_charges(chosen, widths, 1)
        if voltage is not None and not np.allclose(volts, voltage):
            raise FitError("the trim bits were run at different voltages")
        voltage = volts
        currents.append(current)
        edges.append(edge)
    return Trim(voltage, np.array(currents), np.array(edges))


# capacitance
@dataclass
class Load:
    voltage: np.ndarray
    column: np.ndarray     # whole column path, F
    converter: np.ndarray  # mux side of it, F
    replica: np.ndarray    # replica bitline, F

    def charge(self, which, top, bottom):
        """Charge that moves a node from top down to bottom, from its capacitance curve."""
        curve = getattr(self, which)
        grid = np.linspace(bottom, top, 64)
        return float(np.trapezoid(np.interp(grid, self.voltage, curve), grid))


def load(log):
    """Capacitance curves from the 'load' rows: voltage, whole column path, its mux side, replica bitline (fF)."""
    rows = increasing(records(log, "load", 4), "capacitance")
    if np.any(rows[:, 1:] <= 0) or np.any(rows[:, 2] >= rows[:, 1]):
        raise FitError("capacitance: every value must be positive and the mux side less than the whole path")
    return Load(rows[:, 0], rows[:, 1] * 1e-15, rows[:, 2] * 1e-15, rows[:, 3] * 1e-15)


@dataclass
class Leak:
    voltage: np.ndarray
    current: np.ndarray   # DC current that the column path draws in the window's state, A; negative where it
                          # is pulled up from VDD

    def at(self, volts):
        return np.interp(volts, self.voltage, self.current)


def leak(log):
    """The column path's leakage against voltage from the load run's 'leak' rows: voltage, current (A)."""
    rows = increasing(records(log, "leak", 2), "leakage")
    if np.any(np.abs(rows[:, 1]) > 1e-5):
        raise FitError("leakage: a current above 10 uA is not a leak; the stair did not settle")
    return Leak(rows[:, 0], rows[:, 1])


# reference
@dataclass
class Reference:
    supply: float
    window: float      # wordline pulse of the replica at half supply, s
    start: float       # replica bitline just before the window, V
    idle: float        # idle copy of the column path at the strobe, V
    evaluated: float   # replica bitline just before the sample, V
    held: float        # hold capacitor at the strobe, V
    settled: float     # held level a cycle earlier, V
    taps: np.ndarray   # tap 1 to 6 and VBOT at the strobe, V

    @property
    def pedestal(self):
        """Whole precharge pedestal: the idle path settles there, and it is still rising when the window opens."""
        return self.idle - self.supply


def reference(log):
    supply, window, start, idle, evaluated, held, previous = records(log, "reference", 7)[-1]
    taps = records(log, "taps", 7)[-1]
    if not 0.2e-9 < window < 10e-9:
        raise FitError(f"window of {window * 1e9:.3g} ns: the wordline pulse was not found")
    if np.any(np.diff(np.concatenate([[supply], taps])) >= 0):
        raise FitError("the taps do not fall from the supply to VBOT")
    if abs(held - previous) > 2e-3:
        raise Unsettled(f"the held level still moves by {(held - previous) * 1e3:.1f} mV a cycle")
    return Reference(supply, window, start, idle, evaluated, held, previous, taps)


def hold(log):
    """Time from the window's end to the strobe (s), in which the level rests on the converter input."""
    (value,), = records(log, "hold", 1)[-1:]
    if not 0 < value < 20e-9:
        raise FitError(f"hold of {value * 1e9:.3g} ns: the window's end or the strobe was not found")
    return float(value)


# comparator offset
def offsets(path, copies, before=0.05e-9, read=4.8e-9):
    """Offset of each comparator copy (INN - INP where its decision flips), from a stepped ramp.

    The output is high while INN lies below INP. The flip lies between the last strobe that kept the output
    high and the first that pulled it low.
    """
    names = ["stb"] + [f"{kind}{k}" for k in range(copies) for kind in ("out", "in", "tap")]
    try:
        waves = read_wrdata(path, names)
        time, strobe = waves["stb"]
        high = max(strobe)
        rises = crossings(time, strobe, high / 2, "rise")
        rises = rises[rises + read < time[-1]]
        if len(rises) < 3:
            raise FitError(f"{path}: fewer than three strobes")
        found = []
        for k in range(copies):
            difference = value_at(*waves[f"in{k}"], rises - before) - value_at(*waves[f"tap{k}"], rises - before)
            output = value_at(*waves[f"out{k}"], rises + read) > high / 2
            if not output[0]:
                raise FitError(f"copy {k + 1}: its offset lies below the ramp ({difference[0] * 1e3:.1f} mV)")
            if output.all():
                raise FitError(f"copy {k + 1}: its offset lies above the ramp ({difference[-1] * 1e3:.1f} mV)")
            flip = int(np.argmin(output))
            found.append(0.5 * (difference[flip - 1] + difference[flip]))
    except WaveError as error:
        raise FitError(str(error)) from None
    return np.array(found), float(np.median(np.diff(difference)))


# noise
def noise(log):
    """Input-referred rms noise of the preamp over its own bandwidth, from .noise and its gain."""
    output, gain = records(log, "noise", 2)[-1]
    if output <= 0 or gain <= 0:
        raise FitError("noise: output noise and gain must be positive")
    return math.sqrt(output) / gain, gain
