import math
from pathlib import Path

import pytest

from finmac import settle
from finmac.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["a", "b", "q0", "q1", "q2"]
SLOW = 30e-9 * math.log(0.5 / 0.010)


@pytest.mark.parametrize("case", ["wake_slow_last.txt", "wake_slow_first.txt"])
def test_worst_trace_sets_the_settling_time(case):
    waves = read_wrdata(CASES / case, NAMES)
    moment = settle.worst_settle(waves, ["a", "b"], 50e-9, 500e-9, 0.010)
    assert moment == pytest.approx(SLOW, abs=0.5e-9)


def test_tolerance_is_not_a_factor_of_two_off():
    waves = read_wrdata(CASES / "wake_slow_last.txt", NAMES)
    moment = settle.worst_settle(waves, ["a", "b"], 50e-9, 500e-9, 0.020)
    assert moment == pytest.approx(30e-9 * math.log(0.5 / 0.020), abs=0.5e-9)


def test_release_time_is_subtracted():
    waves = read_wrdata(CASES / "wake_slow_last.txt", NAMES)
    early = settle.worst_settle(waves, ["a"], 40e-9, 500e-9, 0.010)
    assert early == pytest.approx(20e-9 * math.log(0.5 / 0.010) + 10e-9, abs=0.5e-9)


def test_a_trace_still_moving_is_an_error():
    waves = read_wrdata(CASES / "wake_slow_last.txt", NAMES)
    with pytest.raises(WaveError, match="still moving"):
        settle.worst_settle(waves, ["b"], 50e-9, 150e-9, 0.010)


def test_window_outside_record_fails():
    waves = read_wrdata(CASES / "wake_slow_last.txt", NAMES)
    with pytest.raises(WaveError, match="outside"):
        settle.worst_settle(waves, ["a"], 50e-9, 900e-9, 0.010)


def test_main_reads_settling_and_bits(capsys):
    args = [str(CASES / "wake_slow_first.txt"), "--traces", "a,b", "--bits", "q0,q1,q2", "--expect", "100",
            "--read-at", "400e-9", "--window", "50e-9:500e-9", "--vdd", "1.2"]
    assert settle.main(args) == 0
    out = capsys.readouterr().out
    assert f"settle_ns = {SLOW * 1e9:.1f}" in out
    assert "data_errors = 0" in out
    args[args.index("100")] = "101"
    assert settle.main(args) == 0
    assert "data_errors = 1" in capsys.readouterr().out


def test_main_fails_on_bad_window_or_expectation(capsys):
    base = [str(CASES / "wake_slow_first.txt"), "--traces", "a,b", "--vdd", "1.2"]
    assert settle.main(base + ["--window", "50e-9"]) == 1
    assert settle.main(base + ["--window", "50e-9:500e-9", "--bits", "q0", "--expect", "10", "--read-at", "1e-7"]) == 1
    assert "settle_ns" not in capsys.readouterr().out
