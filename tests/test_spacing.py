import math
from pathlib import Path

import pytest

from finmac import spacing
from finmac.waves import WaveError, crossings, read_wrdata, value_at

CASES = Path(__file__).parent / "cases"
SWEEP = "0,1,2,3,4,5,6,7"


def run(name, schedule=SWEEP, vdd=1.2):
    waves = read_wrdata(CASES / name, spacing.SIGNALS)
    return spacing.judge(spacing.read_cycles(waves, spacing.parse_schedule(schedule), vdd))


def test_known_levels_smallest_step_last():
    errors, smallest, settle, steps = run("mac_smallest_last.txt")
    assert errors == 0
    assert smallest == pytest.approx(0.058, abs=0.2e-3)
    assert steps[0] == pytest.approx(0.070, abs=0.2e-3)
    assert settle == pytest.approx(11.45e-9, abs=0.1e-9)


def test_known_levels_smallest_step_first():
    errors, smallest, settle, steps = run("mac_smallest_first.txt")
    assert errors == 0
    assert smallest == pytest.approx(0.058, abs=0.2e-3)
    assert steps[0] == pytest.approx(0.058, abs=0.2e-3)
    assert settle == pytest.approx(13.2e-9, abs=0.1e-9)


def test_level_is_taken_at_the_strobe_rise():
    # the input returns to VDD at the next cycle's precharge, so a level read at the STB fall would be VDD
    waves = read_wrdata(CASES / "mac_smallest_last.txt", spacing.SIGNALS)
    cycles = spacing.read_cycles(waves, spacing.parse_schedule(SWEEP), 1.2)
    assert cycles[7][1] == pytest.approx(1.2 - 0.035 - 0.448, abs=1e-3)


def test_swapped_code_bits_are_errors():
    errors, _, _, _ = run("mac_swapped_bits.txt")
    assert errors == 2


def test_unjudged_cycles_are_skipped_and_runs_split():
    errors, smallest, _, steps = run("mac_smallest_last.txt", "-,1,2,3,-,5,6,7")
    assert errors == 0
    assert len(steps) == 4
    assert smallest == pytest.approx(0.058, abs=0.2e-3)


def test_overflow_step_expects_code_seven():
    errors, _, _, _ = run("mac_smallest_last.txt", "0,1,2,3,4,5,6,x")
    assert errors == 0
    errors, _, _, _ = run("mac_smallest_last.txt", "0,1,2,3,4,5,x,7")
    assert errors == 1


def test_schedule_longer_than_record_fails():
    with pytest.raises(WaveError, match="CLK rises"):
        run("mac_smallest_last.txt", ",".join(["0"] * 12))


def test_bad_schedule_step_fails():
    with pytest.raises(WaveError, match="schedule step"):
        spacing.parse_schedule("0,1,9")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_wrdata(tmp_path / "none.txt", spacing.SIGNALS)


def test_garbled_file_fails(tmp_path):
    text = (CASES / "mac_smallest_last.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(text))
    with pytest.raises(WaveError, match="not a row of numbers"):
        read_wrdata(path, spacing.SIGNALS)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0 0 1\n1e-9 1 1e-9 0\n")
    with pytest.raises(WaveError, match="columns"):
        read_wrdata(path, spacing.SIGNALS)


def test_main_prints_figures_and_fails_on_missing_input(capsys, tmp_path):
    assert spacing.main([str(CASES / "mac_smallest_last.txt"), "--schedule", SWEEP, "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    assert "min_spacing_mv = 58.00" in out
    assert "errors = 0" in out
    assert spacing.main([str(tmp_path / "none.txt"), "--schedule", SWEEP, "--vdd", "1.2"]) == 1
    assert "min_spacing_mv" not in capsys.readouterr().out


def test_crossings_rise_and_fall():
    time = [0, 1, 2, 3, 4]
    value = [0, 1, 0, 1, 0]
    assert list(crossings(time, value, 0.5, "rise")) == [0.5, 2.5]
    assert list(crossings(time, value, 0.5, "fall")) == [1.5, 3.5]
    with pytest.raises(WaveError):
        crossings(time, value, 0.5, "up")
    with pytest.raises(WaveError):
        crossings(time, [0, 1, math.nan, 1, 0], 0.5, "rise")


def test_value_outside_record_fails():
    with pytest.raises(WaveError, match="outside"):
        value_at([0, 1], [0, 1], 2)


def margins(taps_name, schedule=SWEEP):
    waves = read_wrdata(CASES / "mac_smallest_last.txt", spacing.SIGNALS)
    cycles = spacing.read_cycles(waves, spacing.parse_schedule(schedule), 1.2)
    taps = read_wrdata(CASES / taps_name, spacing.TAPS)
    return spacing.tap_margins(cycles, taps), spacing.replica_error(cycles, taps)


def test_tap_margins_have_known_values():
    # tap j sits 20 mV above level j, so every level clears its own tap by 20 mV and the next by its step less 20 mV
    found, offset = margins("taps_above.txt")
    assert found[0] == (0, None, pytest.approx(0.070 - 0.020, abs=0.3e-3))
    assert found[7] == (7, pytest.approx(0.020, abs=0.3e-3), None)
    assert found[3][2] == pytest.approx(0.064 - 0.020, abs=0.3e-3)
    # VBOT is 20 mV above level 7, which lies half of a 58 mV step under the untrimmed level
    assert offset == pytest.approx(0.020 - 0.029, abs=0.3e-3)


def test_level_on_the_wrong_side_gives_a_negative_margin():
    found, offset = margins("taps_below.txt")
    assert all(above == pytest.approx(-0.015, abs=0.3e-3) for _, above, _ in found[1:])
    assert offset == pytest.approx(-0.015 - 0.029, abs=0.3e-3)


def test_taps_out_of_order_fail(tmp_path):
    rows = (CASES / "taps_above.txt").read_text().splitlines()
    swapped = []
    for row in rows:
        words = row.split()
        words[1], words[3] = words[3], words[1]
        swapped.append(" ".join(words))
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(swapped))
    waves = read_wrdata(CASES / "mac_smallest_last.txt", spacing.SIGNALS)
    cycles = spacing.read_cycles(waves, spacing.parse_schedule(SWEEP), 1.2)
    with pytest.raises(WaveError, match="do not fall"):
        spacing.tap_margins(cycles, read_wrdata(path, spacing.TAPS))


def test_replica_error_needs_mac_six_then_seven():
    with pytest.raises(WaveError, match="MAC 7 cycle right after"):
        margins("taps_above.txt", "0,1,2,3,4,5,-,7")


def test_main_prints_margins_and_fails_on_missing_taps(capsys, tmp_path):
    args = [str(CASES / "mac_smallest_last.txt"), "--schedule", SWEEP, "--vdd", "1.2"]
    assert spacing.main(args + ["--taps", str(CASES / "taps_above.txt")]) == 0
    out = capsys.readouterr().out
    assert "min_margin_mv = 20.00" in out
    assert "replica_error_mv = -9.00" in out
    assert spacing.main(args + ["--taps", str(tmp_path / "none.txt")]) == 1
    assert "min_spacing_mv" not in capsys.readouterr().out


def test_quiet_level_is_read_before_the_strobe_edge():
    # a level of 1.0 V that the strobe's edge lifts by 11 mV while STB rises from 0 to VDD over 0.4 ns
    vdd = 1.2
    time = [0.0, 1e-9, 1.2e-9, 5e-9, 9e-9, 10e-9, 10.2e-9, 10.4e-9, 10.6e-9, 20e-9]
    clk = [0.0, vdd, vdd, vdd, vdd, 0.0, 0.0, 0.0, 0.0, 0.0]
    stb = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, vdd / 2, vdd, vdd, vdd]
    level = [vdd, vdd, 1.0, 1.0, 1.0, 1.0, 1.011, 1.0, 1.0, 1.0]
    # a second CLK rise after the record gives the cycle its period
    waves = {"clk": (time + [21e-9, 22e-9], clk + [vdd, vdd]), "stb": (time, stb), "in": (time, level)}
    for bit in range(3):
        waves[f"q{bit}"] = (time, [0.0] * len(time))
    cycles = spacing.read_cycles(waves, spacing.parse_schedule("0"), vdd)
    assert cycles[0][1] == pytest.approx(1.011, abs=1e-4)
    (step, quiet), = spacing.quiet_levels(waves, cycles, vdd)
    assert step == "0"
    assert quiet == pytest.approx(1.0, abs=1e-6)
