import math

import pytest

from finmac.trim import BUDGET, CENTRE, SPAN, search


def converter(offset, spread=(0,) * 8):
    """Ideal flash: level k sits k + TRIM/8 + offset + spread[k] steps below the precharge level."""
    calls = []

    def convert(trim, macs):
        calls.append((trim, tuple(macs)))
        return [max(0, min(7, math.floor(mac + trim / 8 + offset + spread[mac]))) for mac in macs]

    convert.calls = calls
    return convert


def test_centred_levels_keep_the_centre_code():
    convert = converter(0.0)
    result = search(convert)
    assert (result.code, result.errors_before, result.conversions) == (CENTRE, 0, 16)
    assert [trim for trim, _ in convert.calls] == [CENTRE, CENTRE - SPAN, CENTRE + SPAN]


@pytest.mark.parametrize("offset, code", [(0.3, 3), (-0.3, 5), (0.15, 4), (-0.15, 4)])
def test_clean_pass_moves_towards_the_middle_of_the_taps(offset, code):
    convert = converter(offset)
    result = search(convert)
    assert (result.code, result.errors_before) == (code, 0)
    assert convert(result.code, list(range(8))) == list(range(8))


@pytest.mark.parametrize("offset, code", [(0.6, 3), (0.7, 2), (0.9, 0), (-0.6, 5), (-0.7, 6), (-0.95, 7)])
def test_common_offset_moves_the_code_the_right_way(offset, code):
    convert = converter(offset)
    result = search(convert)
    assert result.code == code
    assert result.errors_before == 7
    assert result.conversions <= BUDGET
    after = convert(result.code, list(range(8)))
    assert after == list(range(8)) or abs(offset) > 0.875


def test_single_low_level_in_either_order():
    for wrong in (1, 6):
        spread = [0.0] * 8
        spread[wrong] = 0.6
        result = search(converter(0.0, spread))
        assert result.errors_before == 1
        assert result.code == 3
        assert converter(0.0, spread)(result.code, list(range(8))) == list(range(8))


def test_errors_both_ways_keep_the_centre():
    spread = [0.0] * 8
    spread[2], spread[5] = 0.7, -0.7
    result = search(converter(0.0, spread))
    assert result.code == CENTRE
    assert result.errors_before == 2
    assert result.conversions == 8


def test_budget_is_never_exceeded():
    for offset in [x / 20 for x in range(-30, 31)]:
        convert = converter(offset)
        result = search(convert)
        assert sum(len(macs) for _, macs in convert.calls) == result.conversions <= BUDGET


def test_short_answer_fails():
    with pytest.raises(ValueError, match="conversions"):
        search(lambda trim, macs: [0])



def test_first_pass_is_kept_only_where_the_search_stays_at_the_centre():
    kept = search(converter(0.0))
    assert kept.code == CENTRE and kept.kept_first_pass
    moved = search(converter(0.6))
    assert moved.code != CENTRE and not moved.kept_first_pass
