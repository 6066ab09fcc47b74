"""Calibration routine"""

import math

import pytest

from sweep_sizer import calibrate
from sweep_sizer.calibrate import CalibrationError, Target

BITS = 3
LSB = 1e-3


def ramp(start, lsb=LSB, codes=2 ** BITS):
    """A column whose level falls by one LSB a code from start."""
    return [start - code * lsb for code in range(codes)]


def table(columns):
    """levels[code][column] from each column's levels by code."""
    return [list(row) for row in zip(*columns)]


# Operating-point form

def test_each_column_takes_its_own_nearest_code():
    print("unequal columns take their own codes, in both orders")
    columns = [ramp(1.000), ramp(1.002), ramp(1.0004), ramp(0.999)]
    target = Target("step", 3e-3)
    wanted = sum(column[0] for column in columns) / 4 - 3e-3
    choices = calibrate.operating_point_form(table(columns), target, BITS)
    codes = [choice.code for choice in choices]
    assert codes == [min(range(8), key=lambda code: abs(column[code] - wanted)) for column in columns]
    assert codes == [3, 5, 3, 2]
    reversed_codes = [choice.code for choice in calibrate.operating_point_form(table(columns[::-1]), target, BITS)]
    assert reversed_codes == codes[::-1]
    assert not any(choice.out_of_range for choice in choices)


def test_a_step_of_the_wrong_sense_keeps_the_nearest_code():
    print("a step of the wrong sense at the carry: the nearest code still wins")
    column = [1.000, 0.999, 0.998, 0.997, 0.9984, 0.9974, 0.9964, 0.9954]
    others = [ramp(1.000)] * 3
    levels = table([column] + others)
    target = Target("step", 2.55e-3)
    wanted = (1.000 * 4) / 4 - 2.55e-3
    choice = calibrate.operating_point_form(levels, target, BITS)[0]
    expected = min(range(8), key=lambda code: abs(column[code] - wanted))
    assert expected == 5
    assert choice.code == expected
    assert math.isclose(choice.level, column[5])


def test_a_target_just_outside_one_column_is_out_of_range():
    print("a target just below one column's least level is reported out of range with its code")
    columns = [ramp(1.0), ramp(1.0), ramp(1.0), ramp(1.0 + 7.5e-3)]
    levels = table(columns)
    mean = sum(column[0] for column in columns) / 4
    step = mean - columns[3][-1] + 0.1e-3
    choices = calibrate.operating_point_form(levels, Target("step", step), BITS)
    assert choices[3].out_of_range and choices[3].code == 7
    inside = calibrate.operating_point_form(levels, Target("step", step - 0.2e-3), BITS)
    assert inside[3].code == 7 and inside[3].out_of_range
    assert [choice.out_of_range for choice in choices[:3]] == [True, True, True]


def test_a_column_inside_its_range_away_from_the_ends_is_not_out_of_range():
    columns = [ramp(1.0), ramp(1.001), ramp(0.999), ramp(1.0005)]
    choices = calibrate.operating_point_form(table(columns), Target("step", 3.2e-3), BITS)
    assert not any(choice.out_of_range for choice in choices)


def test_the_mid_code_target_is_the_mean_at_mid_code():
    columns = [ramp(1.0), ramp(1.002), ramp(0.998), ramp(1.0)]
    choices = calibrate.operating_point_form(table(columns), Target("mid"), BITS)
    assert [choice.code for choice in choices] == [4, 6, 2, 4]


def test_missing_or_garbled_operating_reads_fail():
    columns = table([ramp(1.0)] * 4)
    with pytest.raises(CalibrationError, match="codes read"):
        calibrate.operating_point_form(columns[:-1], Target("step", 2e-3), BITS)
    garbled = [list(row) for row in columns]
    garbled[3][2] = float("nan")
    with pytest.raises(CalibrationError, match="not a finite number"):
        calibrate.operating_point_form(garbled, Target("step", 2e-3), BITS)
    short = [list(row) for row in columns]
    short[5] = short[5][:3]
    with pytest.raises(CalibrationError, match="3 values where 4"):
        calibrate.operating_point_form(short, Target("step", 2e-3), BITS)
    text = [list(row) for row in columns]
    text[1][0] = "1.0"
    with pytest.raises(CalibrationError):
        calibrate.operating_point_form(text, Target("step", 2e-3), BITS)


def test_a_target_needs_a_known_kind_and_a_positive_step():
    for kind, step in (("step", None), ("step", -1e-3), ("step", 0.0), ("step", float("nan")), ("mid", 1e-3),
                       ("nokind", 1e-3), ("step", True)):
        with pytest.raises(CalibrationError):
            Target(kind, step)


# Reset-read form

def reads_of(columns, windows):
    return [{code: column[code] for code in codes} for column, codes in zip(columns, windows)]


def test_windows_end_at_the_ends_of_the_range():
    assert calibrate.window(0, 2, BITS) == [0, 1, 2]
    assert calibrate.window(7, 2, BITS) == [5, 6, 7]
    assert calibrate.window(4, 2, BITS) == [2, 3, 4, 5, 6]
    with pytest.raises(CalibrationError):
        calibrate.window(8, 2, BITS)
    with pytest.raises(CalibrationError):
        calibrate.window(3, 0, BITS)


def test_the_read_plan_starts_at_the_targets_code_and_holds_a_short_window():
    plan, windows = calibrate.read_plan([0, 3, 7, 4], 1, Target("mid"), BITS)
    assert plan[0] == (4, 4, 4, 4)
    assert windows == [[0, 1], [2, 3, 4], [6, 7], [3, 4, 5]]
    assert plan[1:] == [(0, 2, 6, 3), (1, 3, 7, 4), (1, 4, 7, 5)]


def test_the_reset_read_form_takes_each_columns_nearest_code_in_both_orders():
    print("reset-read form: unequal columns in both orders")
    columns = [ramp(1.000), ramp(1.002), ramp(1.0004), ramp(0.999)]
    target = Target("step", 3e-3)
    predicted = [3, 5, 3, 2]
    _, windows = calibrate.read_plan(predicted, 2, target, BITS)
    first = [column[0] for column in columns]
    choices = calibrate.reset_read_form(first, reads_of(columns, windows), windows, target, BITS)
    assert [choice.code for choice in choices] == predicted
    _, flipped = calibrate.read_plan(predicted[::-1], 2, target, BITS)
    again = calibrate.reset_read_form(first[::-1], reads_of(columns[::-1], flipped), flipped, target, BITS)
    assert [choice.code for choice in again] == predicted[::-1]
    offsets = calibrate.offsets(choices)
    assert math.isclose(sum(offsets), 0.0, abs_tol=1e-9)


def test_a_code_on_the_windows_edge_fails_the_sample():
    print("the nearest code on the window's edge fails")
    columns = [ramp(1.000)] * 4
    target = Target("step", 4e-3)
    _, windows = calibrate.read_plan([2, 4, 4, 4], 1, target, BITS)
    with pytest.raises(CalibrationError, match="column 0: the nearest code 3 is on the edge of its window 1 to 3"):
        calibrate.reset_read_form([1.0] * 4, reads_of(columns, windows), windows, target, BITS)


def test_a_code_at_an_end_of_the_range_is_out_of_range_not_a_failure():
    columns = [ramp(1.004)] * 3 + [ramp(0.992)]
    target = Target("step", 2e-3)
    first = [column[0] for column in columns]
    wanted = sum(first) / 4 - 2e-3
    assert wanted > columns[3][0]
    _, windows = calibrate.read_plan([5, 5, 5, 0], 2, target, BITS)
    choices = calibrate.reset_read_form(first, reads_of(columns, windows), windows, target, BITS)
    assert [choice.code for choice in choices] == [5, 5, 5, 0]
    assert choices[3].out_of_range
    assert not any(choice.out_of_range for choice in choices[:3])


def test_a_missing_or_garbled_reset_read_fails():
    columns = [ramp(1.000)] * 4
    target = Target("step", 2e-3)
    _, windows = calibrate.read_plan([2, 2, 2, 2], 2, target, BITS)
    reads = reads_of(columns, windows)
    del reads[2][3]
    with pytest.raises(CalibrationError, match="column 2: no read at code 3"):
        calibrate.reset_read_form([1.0] * 4, reads, windows, target, BITS)
    reads = reads_of(columns, windows)
    reads[1][2] = float("inf")
    with pytest.raises(CalibrationError, match="not a finite number"):
        calibrate.reset_read_form([1.0] * 4, reads, windows, target, BITS)
    with pytest.raises(CalibrationError, match="target reads"):
        calibrate.reset_read_form([1.0] * 3, reads_of(columns, windows), windows, target, BITS)


# Figures

def test_three_sigma_takes_the_farther_side_in_both_senses():
    values = [0.1, 0.3, 0.2, 0.4]
    mean, sigma, worst = calibrate.three_sigma(values)
    assert math.isclose(worst, mean + 3 * sigma)
    mean, sigma, worst = calibrate.three_sigma([-value for value in values])
    assert math.isclose(worst, -mean + 3 * sigma)
    assert math.isclose(sigma, 0.12909944487358055)


def test_three_sigma_just_past_and_just_inside_the_offset_limit():
    print("a column just past 1 mV of three sigma, and one just inside")
    base = [-1.0, 1.0] * 20
    scale_past, scale_in = 1.001 / 3, 0.999 / 3
    past = calibrate.three_sigma([value * scale_past / calibrate.three_sigma(base)[1] for value in base])[2]
    inside = calibrate.three_sigma([value * scale_in / calibrate.three_sigma(base)[1] for value in base])[2]
    assert past > 1.0 > inside
    assert math.isclose(past, 1.001) and math.isclose(inside, 0.999)


def test_three_sigma_needs_two_finite_values():
    for values in ([], [0.1], [0.1, float("nan")]):
        with pytest.raises(CalibrationError):
            calibrate.three_sigma(values)


def test_the_range_gives_the_clip_free_steps_and_the_margins():
    first = table([ramp(1.000), ramp(1.004), ramp(0.998), ramp(0.998)])
    second = table([ramp(1.001), ramp(0.999), ramp(1.000), ramp(1.000)])
    found = calibrate.dac_range([first, second], BITS)
    assert math.isclose(found.span, 7e-3)
    assert math.isclose(found.clip_free[0], 2.0e-3, abs_tol=1e-12)
    assert math.isclose(found.clip_free[1], 3.0e-3, abs_tol=1e-12)
    assert math.isclose(calibrate.middle_step(found), 2.5e-3)
    below, above = found.step_margins(3e-3)
    assert math.isclose(below * found.sigma, 3e-3) and math.isclose(above * found.sigma, 4e-3)
    reordered = calibrate.dac_range([second, first], BITS)
    assert reordered.clip_free == found.clip_free and math.isclose(reordered.sigma, found.sigma)


def test_an_empty_clip_free_window_has_no_middle():
    wide = table([ramp(1.000), ramp(1.010), ramp(0.990), ramp(1.000)])
    found = calibrate.dac_range([wide], BITS)
    assert found.clip_free[0] > found.clip_free[1]
    assert calibrate.middle_step(found) is None


def test_a_tie_far_from_the_nearest_code_widens_that_columns_window():
    print("a code of the wrong-sense carry that ties with the nearest widens its column's window on its own side,")
    print("in both orders of the columns")
    carry = [1.000, 0.999, 0.998, 0.997, 0.996, 0.9973, 0.9963, 0.9953]
    plain = ramp(1.000)
    target = Target("step", 2.9e-3)
    halves = calibrate.half_widths(table([carry, plain, plain, plain]), target, BITS, 1, 0.3e-3)
    assert halves == [(1, 3), (1, 1), (1, 1), (1, 1)]
    assert calibrate.half_widths(table([plain, plain, plain, carry]), target, BITS, 1, 0.3e-3)[::-1] == halves
    assert calibrate.half_widths(table([carry, plain, plain, plain]), target, BITS, 1, 0.05e-3) == [(1, 1)] * 4
    assert calibrate.half_widths(table([carry, plain, plain, plain]), target, BITS, 4, 0.3e-3) == [(4, 4)] * 4
    plan, windows = calibrate.read_plan([3, 3, 3, 3], halves, target, BITS)
    assert windows[0] == [2, 3, 4, 5, 6] and windows[1] == [2, 3, 4]
    assert len(plan) == 6

    # A tie below the nearest code widens the window downwards only
    falling = [1.000, 0.9973, 0.9963, 0.9953, 0.995, 0.994, 0.993, 0.992]
    assert calibrate.half_widths(table([plain, falling, plain, plain]), target, BITS, 1, 0.3e-3)[1] == (1, 1)
    mirrored = [1.000, 0.9990, 0.9973, 0.998, 0.9971, 0.996, 0.995, 0.994]
    assert calibrate.half_widths(table([plain, mirrored, plain, plain]), target, BITS, 1, 0.3e-3)[1] == (3, 1)
    with pytest.raises(calibrate.CalibrationError, match="whole number of at least 1"):
        calibrate.window(3, (0, 2), BITS)