"""The model bench: block runs at the signoff corner, the mac slice beside them, then the model's figures."""
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from finmac import spacing
from finmac import trim as product_trim
from finmac.host import compose, environment
from finmac.model import fit, law, runs
from finmac.waves import WaveError

# The model's slice is the mac bench's first pass: idle cycles to settle, then MAC 0 to 7 from a precharged start.
# The bench's over-range cycle and second pass test the column's memory, which the level law has no term for.
# The slice keeps two of the bench's eight idle cycles. At ss the MAC 0 level at the third cycle was 0.4 mV below
# the ninth, the steps of the pass moved by 0.4 mV or less and the smallest by 0.35 mV. That is the time step's own
# scatter: with four idle cycles single steps moved by up to 0.9 mV.
REFERENCE_CYCLES = 7
FIRST_RISE_NS = 5
PERIOD_NS = 20
BENCH_IDLE = 8
SLICE_IDLE = 2
EARLIER_NS = PERIOD_NS * (BENCH_IDLE - SLICE_IDLE)
SCHEDULE = ",".join(["-"] * SLICE_IDLE + [str(mac) for mac in range(8)])
# The slice ends with its last cycle, whose codes are read 19 ns after the CLK rise.
SLICE_NS = FIRST_RISE_NS + PERIOD_NS * (SLICE_IDLE + 8)
STACKS = 40
STACKS_PER_VOLTAGE = 4
COPIES = 28
SAMPLES = 1000


def earlier(text):
    """The row activations and the measure windows of a mac deck moved EARLIER_NS ahead, idle cycles left out."""
    def shift(found):
        time = float(found[2])
        return f"{found[1]}{time - EARLIER_NS:g}n" if time >= EARLIER_NS else found[0]

    lines, moved = [], 0
    for line in text.splitlines():
        if re.match(r"(?i)vact\d+\s", line):
            line = re.sub(r"(?<![\w.])()(\d+(?:\.\d+)?)n\b", shift, line)
            moved += 1
        elif re.match(r"(?i)meas\s", line):
            line = re.sub(r"\b((?:from|to)=)(\d+(?:\.\d+)?)n\b", shift, line)
        lines.append(line)
    if not moved:
        raise runs.BlockError("benches/mac.sp: no VACT sources to move earlier")
    return "\n".join(lines) + "\n"


def slice_deck(env):
    """benches/mac.sp as signoff runs it, its first pass moved EARLIER_NS ahead, up to the end of that pass."""
    text, count = re.subn(r"(?m)^tran 200p \d+n$", f"tran 200p {SLICE_NS}n", Path("benches/mac.sp").read_text())
    if count != 1:
        raise runs.BlockError("benches/mac.sp: no single 'tran 200p ...n' line to end at the first pass")
    text = earlier(text)
    path = Path(env["folder"]) / "mac.sp"
    try:
        path.write_text(compose(text, env)[0])
    except ValueError as error:
        raise runs.BlockError(f"benches/mac.sp: {error}") from None
    return path


def slice_spacing(env):
    """Smallest level step of the slice (V), read by the product's spacing code from the mac deck's record, and
    the slice's levels as the spacing code reads them (at the STB rise) and before the strobe's edge."""
    folder = Path(env["folder"])
    waves = spacing.read_wrdata(folder / "mac.txt", spacing.SIGNALS)
    cycles = spacing.read_cycles(waves, spacing.parse_schedule(SCHEDULE), env["vdd"])
    errors, smallest, _, steps = spacing.judge(cycles)
    at_strobe = np.array([level for _, level, *_ in cycles])
    quiet = np.array([level for _, level in spacing.quiet_levels(waves, cycles, env["vdd"])])
    return smallest, steps, errors, at_strobe, quiet


def lengthened(deck):
    """The reference deck run to twice as many cycles, reading the last."""
    stop = FIRST_RISE_NS + PERIOD_NS * REFERENCE_CYCLES
    deck, reads = re.subn(rf"\b(rise|fall)={REFERENCE_CYCLES}\b", rf"\1={2 * REFERENCE_CYCLES}", deck)
    deck, stops = re.subn(rf"(?m)^tran 200p {stop}n$", f"tran 200p {stop + PERIOD_NS * REFERENCE_CYCLES}n", deck)
    if not reads or stops != 1:
        raise runs.BlockError(f"benches/model/reference.sp: no 'tran 200p {stop}n' and reads of cycle "
                              f"{REFERENCE_CYCLES} to lengthen")
    return deck


def settled_reference(text, env):
    """The reference run's record once its held level has settled: the deck reads its seventh cycle, and where the
    held level still moves there by more than the fit takes (a replica far from the column, as with the planted
    replica fault), the run is made again to twice as many cycles."""
    try:
        fit.reference(text)
        return text
    except fit.Unsettled:
        pass
    deck = lengthened(Path("benches/model/reference.sp").read_text())
    path = Path(env["folder"]) / "reference_long_source.sp"
    path.write_text(deck)
    return runs.run(path, env, "reference_long")


def simulate(env, with_slice):
    """Every block run, two ngspice runs at a time: beside the blocks in turn runs the slice, or in a mismatch
    sample the reference, which the capacitance run then waits for."""
    begun = time.time()
    side = runs.start_deck(slice_deck(env), env, "mac") if with_slice else \
        runs.start("benches/model/reference.sp", env, "reference")
    texts = {}
    try:
        if with_slice:
            texts["reference"] = runs.run("benches/model/reference.sp", env, "reference")
        for name in ("stack", "trim", "offset", "noise"):
            texts[name] = runs.run(f"benches/model/{name}.sp", env, name)
        if not with_slice:
            texts["reference"] = runs.finish(side)
            side = None
        texts["reference"] = settled_reference(texts["reference"], env)
        bottom = fit.reference(texts["reference"]).taps[-1]
        texts["load"] = runs.run("benches/model/load.sp", env, "load", {"vbot": f"{bottom:.5f}"})
    except (runs.BlockError, fit.FitError):
        if side:
            runs.stop(side)
        raise
    if side:
        texts["mac"] = runs.finish(side, minutes=40)
    return texts, time.time() - begun


def main():
    env = environment()
    # The spacing row is judged on the nominal runs only, so a mismatch sample leaves the slice out.
    with_slice = not os.environ.get("SIGNOFF_SEED")
    try:
        texts, seconds = simulate(env, with_slice)
    except (runs.BlockError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(texts, env, seconds)


def report(texts, env, seconds):
    folder = Path(env["folder"])
    try:
        reference = fit.reference(texts["reference"])
        stack = fit.stack(folder / "stack_iv.txt", texts["stack"], STACKS, STACKS_PER_VOLTAGE)
        trimdac = fit.trim(texts["trim"])
        load = fit.load(texts["load"])
        leak = fit.leak(texts["load"])
        hold = fit.hold(texts["reference"])
        offsets, resolution = fit.offsets(folder / "offset.txt", COPIES)
        noise, gain = fit.noise(texts["noise"])
        smallest_slice = slice_spacing(env) if "mac" in texts else None
    except (runs.BlockError, fit.FitError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    vdd = reference.supply
    start = vdd + reference.pedestal
    window = reference.window
    column = lambda volts: np.interp(volts, load.voltage, load.column)
    replica = lambda volts: np.interp(volts, load.voltage, load.replica)
    no_trim = fit.Trim(trimdac.voltage, np.zeros_like(trimdac.bits), np.zeros_like(trimdac.edge))

    # levels, every TRIM code
    table = np.array([law.levels(code, start, window, stack, trimdac, column, hold, leak) for code in range(8)])
    default = table[product_trim.CENTRE]
    untrimmed = table[0]
    steps = -np.diff(default)
    smallest = float(steps.min())
    step = float((untrimmed[0] - untrimmed[-1]) / 7)
    plain_dv = float(stack.at(vdd) * window / column(vdd))

    # replica and taps
    replica_level = law.level(7, 0, start, window, stack, no_trim, replica)
    taps_law = law.ladder(vdd, reference.taps[-1])
    residual = reference.taps - taps_law
    taps = law.ladder(vdd, reference.taps[-1], residual)
    trim_step = float(np.mean(untrimmed - table[product_trim.CENTRE]) / product_trim.CENTRE)

    # random terms
    mismatch = stack.spread > 0
    by_tap = offsets.reshape(law.TAPS, -1).mean(axis=1)
    # The replica, buffer and ladder are one draw per macro, and this run's draw is already in the taps.
    spread = law.Spread(float(np.mean(offsets)), float(np.std(offsets, ddof=1)), noise, stack.spread)
    expected = law.expected_errors(table, taps, step, spread)
    after, before, chosen = law.monte_carlo(table, taps, step, spread, samples=SAMPLES)

    bow = untrimmed - (untrimmed[0] - np.arange(8) * step)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"block runs and slice: {seconds:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} s of ngspice CPU")
    print(f"mismatch: {'on, the spreads come from this run' if mismatch else 'off in this run, so the offset and current spreads are nil'}")
    print(f"i_stack_ua = {stack.at(vdd) * 1e6:.3f}")
    print(f"i_stack_bottom_ua = {stack.at(taps[-1]) * 1e6:.3f}")
    print(f"q_edge_fc = {stack.edge(vdd) * 1e15:.3f}")
    print(f"footer_loss_pct_per_100ua = {stack.degeneration * 1e-4 * 100:.3f}")
    print(f"t_win_ns = {window * 1e9:.4f}")
    print(f"c_rbl_ff = {(column(vdd) - np.interp(vdd, load.voltage, load.converter)) * 1e15:.2f}")
    print(f"c_converter_ff = {np.interp(vdd, load.voltage, load.converter) * 1e15:.2f}")
    print(f"c_column_ff = {column(vdd) * 1e15:.2f} at VDD, {column(untrimmed[-1]) * 1e15:.2f} at level 7")
    print(f"c_replica_ff = {replica(vdd) * 1e15:.2f} at VDD, {replica(untrimmed[-1]) * 1e15:.2f} at level 7")
    print(f"dv_plain_mv = {plain_dv * 1e3:.2f}")
    print(f"dv_mv = {step * 1e3:.2f}")
    print(f"pedestal_mv = {reference.pedestal * 1e3:.2f}")
    print(f"hold_ns = {hold * 1e9:.3f}")
    print(f"leak_na = {leak.at(untrimmed[0]) * 1e9:.1f} at level 0, {leak.at(untrimmed[-1]) * 1e9:.1f} at level 7")
    without_hold = law.levels(product_trim.CENTRE, start, window, stack, trimdac, column)
    print("hold_drift_mv = " + " ".join(f"{value * 1e3:.1f}" for value in default - without_hold))
    print("levels_v = " + " ".join(f"{value:.4f}" for value in default))
    print("levels_untrimmed_v = " + " ".join(f"{value:.4f}" for value in untrimmed))
    print("steps_mv = " + " ".join(f"{value * 1e3:.1f}" for value in steps))
    print("bow_mv = " + " ".join(f"{value * 1e3:.1f}" for value in bow))
    print(f"last_over_first = {steps[-1] / steps[0]:.3f}")
    print("taps_v = " + " ".join(f"{value:.4f}" for value in taps))
    print("tap_residual_mv = " + " ".join(f"{value * 1e3:.2f}" for value in residual))
    print(f"replica_law_v = {replica_level:.4f}")
    print(f"replica_evaluated_v = {reference.evaluated:.4f}")
    print(f"replica_held_v = {reference.held:.4f}")
    print(f"replica_error_mv = {(reference.taps[-1] - untrimmed[-1]) * 1e3:.2f}")
    print(f"trim_step_mv = {trim_step * 1e3:.2f}")
    print(f"trim_step_of_dv8 = {trim_step / (step / 8):.3f}")
    print(f"offset_mean_mv = {spread.offset_mean * 1e3:.3f}")
    print(f"offset_sigma_mv = {spread.offset_sigma * 1e3:.3f}")
    print(f"offset_resolution_mv = {resolution * 1e3:.2f}")
    print("offset_by_tap_mv = " + " ".join(f"{value * 1e3:.2f}" for value in by_tap))
    print(f"noise_mv = {noise * 1e3:.4f} rms at the input, an estimate from .noise of the preamp alone")
    print(f"preamp_gain = {gain:.3f}")
    print(f"stack_sigma_pct = {stack.spread * 100:.3f}")
    print(f"model_min_spacing_mv = {smallest * 1e3:.2f}")
    if smallest_slice is None:
        print("slice: not run in a mismatch sample, so this run gives no spacing_error_pct")
    else:
        slice_smallest, slice_steps, slice_errors, slice_at_strobe, slice_quiet = smallest_slice
        print("slice_steps_mv = " + " ".join(f"{value * 1e3:.1f}" for value in slice_steps))
        # The law's level is what the window's discharge leaves on the converter input; the slice's level at the
        # STB rise adds the strobe edge's kick, so the two are compared before that edge.
        print("slice_levels_v = " + " ".join(f"{value:.4f}" for value in slice_quiet))
        print("strobe_kick_mv = " + " ".join(f"{value * 1e3:.1f}" for value in slice_at_strobe - slice_quiet))
        offset = default - slice_quiet
        print("level_offset_mv = " + " ".join(f"{value * 1e3:.1f}" for value in offset))
        print(f"max_level_offset_mv = {offset[np.argmax(np.abs(offset))] * 1e3:.2f}")
        print(f"slice_errors = {slice_errors}")
        print(f"slice_min_spacing_mv = {slice_smallest * 1e3:.2f}")
        print(f"spacing_error_pct = {100 * abs(smallest - slice_smallest) / slice_smallest:.3f}")
    print("expected_errors_pct = " + " ".join(f"{value * 100:.3g}" for value in expected))
    print(f"decision_error_pct = {np.mean(expected) * 100:.4f}")
    print("trim_codes_chosen = " + " ".join(str(count) for count in chosen))
    print(f"code_error_pct = {after:.4f}")
    print(f"untrimmed_error_pct = {before:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
