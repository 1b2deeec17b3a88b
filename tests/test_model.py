import math
from pathlib import Path

import numpy as np
import pytest

from finmac.model import __main__ as model_main
from finmac.model import fit, law, runs
from finmac.trim import CENTRE

CASES = Path(__file__).parent / "cases"
VDD = 1.2
CURRENT = 15e-6
WINDOW = 2e-9
LOAD = 375e-15
STEP = CURRENT * WINDOW / LOAD  # 80 mV


def flat_stack(current=CURRENT, edge=0.0):
    volts = np.array([0.0, 0.6, 1.3])
    return fit.Stack(volts, np.full(3, current), 0.0, volts, np.full(3, current), np.full(3, edge))


def linear_trim(fraction=1 / 8, edge=0.0):
    """Bit b draws 2**b eighths of a stack's current, scaled by fraction * 8."""
    volts = np.array([0.0, 1.3])
    bits = np.array([[CURRENT * fraction * 2 ** bit] * 2 for bit in range(3)])
    return fit.Trim(volts, bits, np.full((3, 2), edge))


def constant(value):
    return lambda volts: value


# level law
def test_discharge_of_constant_current_is_linear():
    end = law.discharge(VDD, WINDOW, lambda v: CURRENT, lambda v: LOAD)
    assert end == pytest.approx(VDD - STEP, abs=1e-6)


def test_levels_step_down_by_one_row_each():
    levels = law.levels(0, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD))
    assert levels[0] == pytest.approx(VDD, abs=1e-9)
    assert np.diff(levels) == pytest.approx(np.full(7, -STEP), abs=1e-5)


def test_trim_code_moves_every_level_down_by_its_eighths():
    plain = law.levels(0, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD))
    for code in (1, 2, 4, 7):
        trimmed = law.levels(code, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD))
        assert plain - trimmed == pytest.approx(np.full(8, code * STEP / 8), abs=1e-5)


def test_edge_charge_adds_per_row():
    edge = 1.5e-15
    levels = law.levels(0, VDD, WINDOW, flat_stack(edge=edge), linear_trim(), constant(LOAD))
    assert -np.diff(levels) == pytest.approx(np.full(7, STEP + edge / LOAD), abs=1e-5)


def test_falling_current_gives_a_shrinking_step():
    volts = np.array([0.0, 0.6, 1.3])
    falling = fit.Stack(volts, np.array([0.0, 0.5, 1.0]) * CURRENT * 1.3 / 1.3, 0.0, volts, np.zeros(3), np.zeros(3))
    steps = -np.diff(law.levels(0, VDD, WINDOW / 2, falling, linear_trim(), constant(LOAD)))
    assert np.all(np.diff(steps) < 0)


def test_larger_load_gives_a_smaller_step():
    small = law.level(1, 0, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD))
    large = law.level(1, 0, VDD, WINDOW, flat_stack(), linear_trim(), constant(2 * LOAD))
    assert VDD - large == pytest.approx((VDD - small) / 2, rel=1e-4)


# ladder and decisions
def test_leak_in_the_hold_lifts_every_level_alike():
    # 375 nA pulled up through the path for 6 ns on 375 fF lifts each level by 6 mV
    volts = np.array([0.0, 1.3])
    leak = fit.Leak(volts, np.full(2, -375e-9))
    plain = law.levels(0, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD))
    held = law.levels(0, VDD, WINDOW, flat_stack(), linear_trim(), constant(LOAD), 6e-9, leak)
    assert held - plain == pytest.approx(np.full(8, 6e-3), abs=1e-6)


def test_leak_and_hold_records():
    leak = fit.leak("leak 1.2 -4e-7\nleak 0.6 -5e-7\n")
    assert leak.at(0.9) == pytest.approx(-4.5e-7)
    with pytest.raises(fit.FitError):
        fit.leak("leak 1.2 2e-5\nleak 0.6 1e-7\n")
    with pytest.raises(fit.FitError):
        fit.leak("load 1.2 350 340 370\n")
    assert fit.hold("hold 6.5e-09\n") == pytest.approx(6.5e-9)
    with pytest.raises(fit.FitError):
        fit.hold("hold 25e-9\n")


def test_ladder_taps_are_equal_segments_to_vbot():
    taps = law.ladder(1.2, 0.64)
    assert taps[-1] == pytest.approx(0.64)
    assert np.diff(taps) == pytest.approx(np.full(6, -0.08))
    assert law.ladder(1.2, 0.64, np.arange(7) * 1e-3)[3] == pytest.approx(1.2 - 4 * 0.08 + 3e-3)


def test_probability_of_a_wrong_decision():
    assert law.probability_wrong(0.0, 1e-3) == pytest.approx(0.5)
    assert law.probability_wrong(1e-3, 1e-3) == pytest.approx(0.158655, abs=1e-5)
    assert law.probability_wrong(2e-3, 1e-3) == pytest.approx(0.0227501, abs=1e-6)
    assert law.probability_wrong(-1e-3, 1e-3) == pytest.approx(0.841345, abs=1e-5)
    assert law.probability_wrong(1e-3, 0.0) == 0.0


def test_codes_count_the_comparators_above_the_input():
    taps = law.ladder(VDD, VDD - 7 * STEP)
    random = np.random.default_rng(0)
    centred = VDD - (np.arange(8) + 0.5) * STEP
    assert list(law.codes(centred, taps, np.zeros(7), 0.0, random)) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert list(law.codes(centred + STEP, taps, np.zeros(7), 0.0, random)) == [0, 0, 1, 2, 3, 4, 5, 6]
    assert list(law.codes(centred - STEP, taps, np.zeros(7), 0.0, random)) == [1, 2, 3, 4, 5, 6, 7, 7]


def test_positive_offset_raises_the_threshold():
    taps = np.array([1.0] * 7)
    random = np.random.default_rng(0)
    assert law.codes([1.002], taps, np.full(7, 3e-3), 0.0, random)[0] == 7
    assert law.codes([1.002], taps, np.full(7, -3e-3), 0.0, random)[0] == 0


def centred_table(shift=0.0):
    """Level k at TRIM code c sits k + c/8 + shift steps below VDD, so the default code centres it between taps."""
    return np.array([[VDD - (mac + code / 8 + shift) * STEP for mac in range(8)] for code in range(8)])


def quiet(offset_sigma=0.1e-3):
    return law.Spread(0.0, offset_sigma, 0.1e-3, 0.0)


def test_centred_levels_have_no_errors():
    taps = law.ladder(VDD, VDD - 7 * STEP)
    expected = law.expected_errors(centred_table(), taps, STEP, quiet())
    assert np.max(expected) < 1e-12
    after, before, chosen = law.monte_carlo(centred_table(), taps, STEP, quiet(), samples=50)
    assert (after, before, chosen[CENTRE]) == (0.0, 0.0, 50)


@pytest.mark.parametrize("shift, code", [(0.6, 3), (-0.6, 5)])
def test_common_offset_is_trimmed_out_the_right_way(shift, code):
    taps = law.ladder(VDD, VDD - 7 * STEP)
    # levels 0.6 step low: seven MAC values read one high at the default code, and a lower code puts them back
    after, before, chosen = law.monte_carlo(centred_table(shift), taps, STEP, quiet(), samples=20)
    assert before == pytest.approx(100 * 7 / 8)
    assert after == 0.0
    assert chosen[code] == 20


def test_expected_errors_match_one_marginal_comparator():
    taps = law.ladder(VDD, VDD - 7 * STEP)
    table = centred_table()
    table[CENTRE][3] = taps[3] + 1e-3  # 1 mV above its next tap
    spread = law.Spread(0.0, 1e-3, 0.0, 0.0)
    expected = law.expected_errors(table, taps, STEP, spread)
    assert expected[3] == pytest.approx(0.158655, abs=1e-4)
    assert expected[2] < 1e-9 and expected[4] < 1e-9


def test_monte_carlo_follows_the_decision_probability():
    taps = law.ladder(VDD, VDD - 7 * STEP)
    table = centred_table()
    table[CENTRE][2] = taps[2] + 4e-3  # MAC 2 sits 4 mV over tap 3
    spread = law.Spread(0.0, 4e-3, 0.0, 0.0)
    chance = 100 * law.expected_errors(table, taps, STEP, spread).mean()
    assert chance == pytest.approx(100 * 0.158655 / 8, rel=1e-3)
    _, before, _ = law.monte_carlo(table, taps, STEP, spread, samples=400)
    assert before == pytest.approx(chance, rel=0.15)


def test_replica_spread_moves_taps_by_their_share():
    spread = law.Spread(0.0, 0.0, 0.0, 0.03, replica=0.03)
    taps = law.ladder(VDD, VDD - 7 * STEP)
    table = centred_table()
    expected = law.expected_errors(table, taps, STEP, spread)
    # MAC 7 against tap 7: sigma 3 % of a step times sqrt(14), half a step of margin
    assert expected[7] == pytest.approx(law.probability_wrong(STEP / 2, 0.03 * STEP * math.sqrt(14)), rel=1e-6)
    frozen = law.expected_errors(table, taps, STEP, law.Spread(0.0, 0.0, 0.0, 0.03))
    assert frozen[7] == pytest.approx(law.probability_wrong(STEP / 2, 0.03 * STEP * math.sqrt(7)), rel=1e-6)


# block records
def test_records_read_rows_and_fail_on_gaps():
    text = "noise 1e-6 2.0\nother 1 2\n"
    assert fit.records(text, "noise", 2).tolist() == [[1e-6, 2.0]]
    with pytest.raises(fit.FitError, match="no 'width' line"):
        fit.records(text, "width", 2)
    with pytest.raises(fit.FitError, match="not a row of numbers"):
        fit.records("width 1e-9 abc\n", "width", 2)
    with pytest.raises(fit.FitError, match="needs 2 finite"):
        fit.records("width 1e-9\n", "width", 2)
    with pytest.raises(fit.FitError, match="needs 2 finite"):
        fit.records("width 1e-9 nan\n", "width", 2)


def test_window_charges_separate_current_and_edge():
    widths = (0.8e-9, 1.6e-9)
    rows = [(volt, -(current * widths[0] + edge), -(current * widths[1] + edge))
            for volt, current, edge in ((1.2, 15e-6, 1.5e-15), (0.6, 14e-6, 1.0e-15))]
    volts, current, edge = fit.window_charges(rows, widths, 1)
    assert volts.tolist() == [0.6, 1.2]
    assert current == pytest.approx([14e-6, 15e-6], rel=1e-9)
    assert edge == pytest.approx([1.0e-15, 1.5e-15], rel=1e-6)
    four = fit.window_charges([(volt, 4 * first, 4 * second) for volt, first, second in rows], widths, 4)
    assert four[1] == pytest.approx([14e-6, 15e-6], rel=1e-9)


def test_window_charges_fail_on_swapped_windows_or_sign():
    rows = [(1.2, -12e-15, -24e-15), (0.6, -11e-15, -22e-15)]
    with pytest.raises(fit.FitError, match="longer"):
        fit.window_charges(rows, (1.6e-9, 0.8e-9), 1)
    with pytest.raises(fit.FitError, match="more charge"):
        fit.window_charges([(1.2, -24e-15, -12e-15), (0.6, -22e-15, -11e-15)], (0.8e-9, 1.6e-9), 1)
    with pytest.raises(fit.FitError, match="more charge"):
        fit.window_charges([(1.2, 12e-15, 24e-15), (0.6, 11e-15, 22e-15)], (0.8e-9, 1.6e-9), 1)


def test_read_current_mean_and_spread():
    voltage, mean, spread = fit.read_current(CASES / "model_stack_iv.txt", 3)
    assert mean[-1] == pytest.approx(10e-6)
    assert mean[6] == pytest.approx(5e-6)
    assert spread == pytest.approx(0.1, rel=1e-6)


def test_read_current_fails_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(fit.FitError, match="no such"):
        fit.read_current(tmp_path / "none.txt", 3)
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_current(CASES / "model_stack_iv.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1e-6 0 1e-6\n0.1 x 0.1 2e-6\n")
    with pytest.raises(fit.FitError, match="not a row of numbers"):
        fit.read_current(garbled, 2)


def test_trim_bits_add_up():
    trimdac = linear_trim()
    assert trimdac.current(5, 1.0) == pytest.approx(5 * CURRENT / 8)
    assert trimdac.current(0, 1.0) == 0
    with pytest.raises(fit.FitError, match="outside"):
        trimdac.current(8, 1.0)


def test_trim_record_needs_every_bit():
    text = "width 8e-10 1.6e-9\n" + "".join(
        f"bit {bit} {volt} {-(2 ** bit) * 2e-15 * 0.8} {-(2 ** bit) * 2e-15 * 1.6}\n" for bit in (0, 1) for volt in (1.2, 0.6))
    with pytest.raises(fit.FitError, match="no line for bit 2"):
        fit.trim(text)
    text += "".join(f"bit 2 {volt} {-8e-15 * 0.8} {-8e-15 * 1.6}\n" for volt in (1.2, 0.6))
    trimdac = fit.trim(text)
    assert trimdac.current(4, 1.0) == pytest.approx(4 * 2e-15 / 1e-9, rel=1e-6)
    assert trimdac.current(1, 1.0) == pytest.approx(2e-15 / 1e-9, rel=1e-6)


def test_load_checks_its_parts():
    text = "load 0.6 350 340 370\nload 1.2 352 342 372\n"
    load = fit.load(text)
    assert load.column[0] == pytest.approx(350e-15)
    assert load.charge("column", 1.2, 0.6) == pytest.approx(0.6 * 351e-15, rel=1e-3)
    with pytest.raises(fit.FitError, match="mux side less"):
        fit.load("load 0.6 350 360 370\nload 1.2 352 342 372\n")
    with pytest.raises(fit.FitError, match="two or more"):
        fit.load("load 0.6 350 340 370\n")


REFERENCE = "reference 1.2 1.87e-09 1.209 1.2197 0.694 0.6803 0.6805\ntaps 1.1257 1.0513 0.977 0.9027 0.8284 0.7541 0.6799\n"


def test_reference_reads_pedestal_and_taps():
    reference = fit.reference(REFERENCE)
    assert reference.pedestal == pytest.approx(19.7e-3)
    assert reference.window == pytest.approx(1.87e-9)
    assert reference.taps[-1] == pytest.approx(0.6799)


def test_reference_fails_on_unsettled_or_unordered_taps():
    with pytest.raises(fit.FitError, match="still moves"):
        fit.reference(REFERENCE.replace("0.6805", "0.6903"))
    with pytest.raises(fit.FitError, match="do not fall"):
        fit.reference(REFERENCE.replace("1.0513 0.977", "0.977 1.0513"))
    with pytest.raises(fit.FitError, match="no 'taps' line"):
        fit.reference(REFERENCE.splitlines()[0])


def test_reference_deck_lengthens_to_twice_its_cycles():
    deck = Path(__file__).parents[1].joinpath("benches/model/reference.sp").read_text()
    cycles = model_main.REFERENCE_CYCLES
    longer = model_main.lengthened(deck)
    assert f"rise={cycles}" in deck and f"rise={cycles}" not in longer
    assert longer.count(f"rise={2 * cycles}") == deck.count(f"rise={cycles}")
    assert f"tran 200p {5 + 40 * cycles}n" in longer
    with pytest.raises(runs.BlockError):
        model_main.lengthened(deck.replace("tran 200p", "tran 100p"))


def test_slice_moves_the_first_pass_ahead():
    deck = Path(__file__).parents[1].joinpath("benches/mac.sp").read_text()
    moved = model_main.earlier(deck)
    ahead = model_main.EARLIER_NS
    assert f"VACT0 act0_host 0 pwl(0 0 {182 - ahead}n 0 {182.05 - ahead:g}n {{vdd}}" in moved
    assert f"from={165 - ahead}n" in moved and f"from={305 - ahead}n to={315 - ahead}n" in moved
    assert "pulse(0 {vdd} 5n 50p 50p 9.95n 20n)" in moved
    schedule = model_main.SCHEDULE.split(",")
    assert schedule.count("-") == model_main.SLICE_IDLE and schedule[-1] == "7"
    assert model_main.SLICE_NS >= model_main.FIRST_RISE_NS + model_main.PERIOD_NS * len(schedule)
    with pytest.raises(runs.BlockError):
        model_main.earlier(deck.replace("VACT", "VROW"))


def test_offsets_of_known_copies_in_both_signs():
    found, resolution = fit.offsets(CASES / "model_offsets.txt", 3)
    assert resolution == pytest.approx(2e-3, rel=1e-3)
    assert found == pytest.approx([3.1e-3, -4.9e-3, 0.2e-3], abs=resolution / 2 + 0.05e-3)


def test_offsets_fail_on_a_missing_file_or_copy(tmp_path):
    with pytest.raises(fit.FitError, match="no such"):
        fit.offsets(tmp_path / "none.txt", 3)
    with pytest.raises(fit.FitError, match="columns"):
        fit.offsets(CASES / "model_offsets.txt", 4)


def test_noise_is_root_of_output_over_gain():
    rms, gain = fit.noise("noise 4e-6 2.0\n")
    assert rms == pytest.approx(1e-3)
    with pytest.raises(fit.FitError, match="positive"):
        fit.noise("noise 4e-6 0\n")


# bench plumbing
def test_compose_takes_the_cells_from_the_netlist_and_sets_parameters(tmp_path):
    from finmac.model import runs
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell a b\n.ends bitcell\n")
    env = {"header": "/corner/header.spice", "netlist": str(netlist)}
    body = "* title\n.include ../../ip/bitcell.sp\n.include $ROOT/benches/host.sp\n.param vbot={0.55*vdd}\nV1 a 0 1\n.end\n"
    deck = runs.compose(body, env, "probe", {"vbot": "0.68"})
    assert "ip/bitcell.sp" not in deck
    assert f".include {Path.cwd()}/benches/host.sp" in deck
    assert ".param vbot=0.68" in deck and "0.55*vdd" not in deck
    assert deck.splitlines()[1:3] == [".include /corner/header.spice", f".include {netlist}"]
    assert deck.count(".end\n") == 1
    with pytest.raises(runs.BlockError, match="no single .param span"):
        runs.compose(body, env, "probe", {"span": "1"})
    with pytest.raises(runs.BlockError, match="no title"):
        runs.compose(".param vbot=1\n", env, "probe")


def test_bench_outside_signoff_fails_clearly():
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "-m", "finmac.model"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(Path.cwd())})
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_report_fails_on_a_missing_block_record(tmp_path, capsys):
    from finmac.model.__main__ import report
    env = {"folder": str(tmp_path), "vdd": VDD}
    texts = {"reference": "", "load": "", "stack": "", "trim": "", "offset": "", "noise": ""}
    assert report(texts, env, 0) == 1
    assert "no 'reference' line" in capsys.readouterr().err


def test_swapped_pair_of_levels_reads_two_codes_wrong():
    taps = law.ladder(VDD, VDD - 7 * STEP)
    table = centred_table()
    table[:, [3, 4]] = table[:, [4, 3]]
    after, before, _ = law.monte_carlo(table, taps, STEP, quiet(), samples=20)
    assert before == pytest.approx(100 * 2 / 8)
    assert after == pytest.approx(100 * 2 / 8)
    expected = law.expected_errors(table, taps, STEP, quiet())
    assert expected[3] == pytest.approx(1.0) and expected[4] == pytest.approx(1.0)


def test_read_ground_degeneration_known_answer():
    # 0.02 V over 100 uA is 200 ohm; the lifted stack loses 1 % of 10 uA for 20 mV, 0.5 per volt
    log = "footer 0.02 1e-4\nsource 0.02 1e-5 0.99e-5\n"
    assert fit.degeneration(log) == pytest.approx(100.0)


def test_read_ground_degeneration_needs_both_lines():
    with pytest.raises(fit.FitError):
        fit.degeneration("footer 0.02 1e-4\n")
    with pytest.raises(fit.FitError):
        fit.degeneration("footer 0.02 0\nsource 0.02 1e-5 0.99e-5\n")
