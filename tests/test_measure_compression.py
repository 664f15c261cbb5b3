import math

import pytest

from watl.measure import Crossing, MeasureError, input_p1db

POWERS = [-30.0, -25.0, -20.0, -15.0, -10.0, -5.0]


def test_interpolation_between_the_bracketing_steps():
    found = input_p1db(POWERS, [12.0, 12.0, 11.8, 11.5, 10.5, 9.0])
    # 11.0 dB lies halfway between 11.5 dB at -15 dBm and 10.5 dB at -10 dBm.
    assert found == Crossing(pytest.approx(-12.5), "at", 4)
    assert found.found


def test_gain_exactly_one_db_down_gives_that_step():
    assert input_p1db(POWERS, [12.0, 11.9, 11.0, 10.0, 9.0, 8.0]) == Crossing(pytest.approx(-20.0), "at", 2)


@pytest.mark.parametrize("drop, side", [(0.999, "above"), (1.001, "at")])
def test_just_short_of_and_just_past_one_db(drop, side):
    found = input_p1db(POWERS, [12.0, 12.0, 12.0, 12.0, 12.0, 12.0 - drop])
    assert found.side == side
    if side == "above":
        assert found == Crossing(-5.0, "above")
    else:
        assert found.value == pytest.approx(-5.0 - 5 * 0.001 / 1.001)


def test_not_compressed_gives_a_bound_above_the_highest_step():
    found = input_p1db([-20.0, -15.0], [10.0, 9.5])
    assert found == Crossing(-15.0, "above", None)
    assert not found.found


def test_expansion_before_compression_is_allowed():
    # The small-signal gain stays that of the lowest step even when later steps expand.
    found = input_p1db(POWERS, [10.0, 10.4, 10.8, 10.2, 8.5, 7.0])
    assert found == Crossing(pytest.approx(-15 + 5 * 1.2 / 1.7), "at", 4)


@pytest.mark.parametrize("gains, expected", [
    ([10.0, 10.0, 8.5, 9.5, 7.0, 6.0], -25 + 5 / 1.5),
    ([10.0, 10.0, 9.5, 8.5, 7.0, 6.0], -20 + 5 * 0.5 / 1.0),
    ([10.0, 10.0, 8.9, 7.0, 9.9, 6.0], -25 + 5 / 1.1),
    ([10.0, 10.0, 7.0, 8.9, 9.9, 6.0], -25 + 5 / 3.0),
])
def test_first_compressed_step_counts_whatever_follows(gains, expected):
    assert input_p1db(POWERS, gains).value == pytest.approx(expected)


def test_given_small_signal_gain():
    found = input_p1db(POWERS[:3], [11.8, 11.6, 10.9], small_signal_db=12.0)
    assert found == Crossing(pytest.approx(-25 + 5 * 0.6 / 0.7), "at", 2)
    assert input_p1db(POWERS[:3], [11.8, 11.6, 10.9]) == Crossing(-20.0, "above")


def test_lowest_step_already_compressed_gives_a_bound_below():
    found = input_p1db(POWERS[:3], [10.9, 10.5, 10.0], small_signal_db=12.0)
    assert found == Crossing(-30.0, "below", 0)
    assert not found.found


def test_six_steps_at_most_and_two_at_least():
    assert input_p1db(POWERS, [12.0] * 6).side == "above"
    with pytest.raises(MeasureError, match=r"^powers_dbm: 7 steps, at most 6"):
        input_p1db(POWERS + [0.0], [12.0] * 7)
    assert input_p1db(POWERS[:2], [12.0, 10.0]).found
    with pytest.raises(MeasureError, match=r"^powers_dbm: 1 steps, at least 2"):
        input_p1db(POWERS[:1], [12.0])
    with pytest.raises(MeasureError, match=r"^powers_dbm: 0 steps"):
        input_p1db([], [])


@pytest.mark.parametrize("powers", [[-30.0, -25.0, -25.0], [-30.0, -20.0, -25.0], [-20.0, -25.0, -30.0]])
def test_steps_that_do_not_ascend_are_refused(powers):
    with pytest.raises(MeasureError, match=r"^powers_dbm: .* does not rise above"):
        input_p1db(powers, [12.0, 11.0, 10.0])


def test_missing_truncated_or_garbled_input_is_refused():
    cases = [
        ((None, [12.0, 11.0]), r"^powers_dbm: missing"),
        (([-30.0, -25.0], None), r"^gains_db: missing"),
        (([-30.0, -25.0, -20.0], [12.0, 11.0]), r"^gains_db: 2 values against 3 steps"),
        (([-30.0, "x"], [12.0, 11.0]), r"^powers_dbm: not an array of numbers"),
        (([-30.0, math.nan], [12.0, 11.0]), r"^powers_dbm: nan at index 1 is not finite"),
        (([-30.0, -25.0], [12.0, math.nan]), r"^gains_db: nan at index 1 is not finite"),
        (([-30.0, -25.0], [[12.0, 11.0]]), r"^gains_db: a 1-D array"),
    ]
    for (powers, gains), message in cases:
        with pytest.raises(MeasureError, match=message):
            input_p1db(powers, gains)
    with pytest.raises(MeasureError, match=r"^small_signal_db: nan is not finite"):
        input_p1db([-30.0, -25.0], [12.0, 11.0], small_signal_db=math.nan)
