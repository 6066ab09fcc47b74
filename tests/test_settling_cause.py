"""Settling cause study tests"""

import math

import numpy as np
import pytest

import settling_mismatch_cause as cause
from sweep_sizer import decks, runner, sizes, study


def settle(columns):
    """Settle figures whose signal reads take the given times (ns), reset reads 1 ns less and precharges 10 ns."""
    figures = {}
    for c, value in enumerate(columns):
        figures[f"settle_precharge_col{c}"] = 10.0
        figures[f"settle_signal_read_col{c}"] = value
        figures[f"settle_reset_read_col{c}"] = value - 1.0
    figures["settle_time"] = max(columns)
    figures["settle_worst_col"] = int(np.argmax(columns))
    return figures


# One sample

def test_column_settling_takes_each_column_slowest_transition():
    print("columns 900, 950, 880, 910 ns", flush=True)
    assert cause.column_settling(settle([900.0, 950.0, 880.0, 910.0])) == [900.0, 950.0, 880.0, 910.0]


@pytest.mark.parametrize("drop, reason", [
    ("settle_signal_read_col2", "not 0 to 3"),
    ("settle_time", "settle_time is missing"),
])
def test_column_settling_fails_on_a_missing_figure(drop, reason):
    print(f"without {drop}", flush=True)
    figures = settle([900.0, 950.0, 880.0, 910.0])
    del figures[drop]
    with pytest.raises(study.StudyError, match=reason):
        cause.column_settling(figures)


def test_column_settling_fails_when_settle_time_is_not_the_slowest_column():
    print("settle_time 990 ns against a slowest column of 950 ns", flush=True)
    figures = settle([900.0, 950.0, 880.0, 910.0])
    figures["settle_time"] = 990.0
    with pytest.raises(study.StudyError, match="is not settle_time"):
        cause.column_settling(figures)


def test_column_settling_fails_without_any_column_figure():
    print("only settle_time", flush=True)
    with pytest.raises(study.StudyError, match="no settle"):
        cause.column_settling({"settle_time": 900.0})


@pytest.mark.parametrize("drop, value, reason", [
    ("idac1_code63", None, "idac1_code63 is missing"),
    ("isink2_code63", 0.0, "column 2 at code 63"),
    ("isink0_code63", math.nan, "column 0 at code 63"),
])
def test_column_currents_fail_on_a_missing_or_bad_figure(drop, value, reason):
    print(f"{drop} = {value}", flush=True)
    figures = {f"{part}{c}_code63": 1e-6 for part in ("isink", "idac") for c in range(4)}
    if value is None:
        del figures[drop]
    else:
        figures[drop] = value
    with pytest.raises(study.StudyError, match=reason):
        cause.column_currents(figures, 63)


# Statistics

@pytest.mark.parametrize("first, second", [
    ([900.0, 960.0, 880.0, 910.0], [940.0, 900.0, 890.0, 905.0]),
    ([960.0, 900.0, 880.0, 910.0], [900.0, 940.0, 890.0, 905.0]),
])
def test_slowest_column_statistic_in_either_order(first, second):
    print(f"samples {first} and {second}", flush=True)
    mean, sigma, figure = cause.slowest([first, second, [930.0, 920.0, 900.0, 950.0]])
    expected = np.array([960.0, 940.0, 950.0])
    assert mean == pytest.approx(expected.mean())
    assert sigma == pytest.approx(expected.std(ddof=1))
    assert figure == pytest.approx(expected.mean() + 3 * expected.std(ddof=1))


@pytest.mark.parametrize("samples", [[[900.0, 910.0]], [], [[900.0, 910.0], []], [[900.0, math.nan], [900.0, 910.0]]])
def test_slowest_column_statistic_fails_without_enough_samples(samples):
    print(f"samples {samples}", flush=True)
    with pytest.raises(study.StudyError):
        cause.slowest(samples)


def test_spread_of_columns_that_move_together_is_all_common():
    print("four equal columns over five samples", flush=True)
    values = [1.0, 1.1, 0.9, 1.05, 0.95]
    found = cause.spread([[value] * 4 for value in values])
    assert found["own"] == pytest.approx(0.0, abs=1e-12)
    assert found["common"] == pytest.approx(np.std(values, ddof=1))
    assert found["column"] == pytest.approx(np.std(values, ddof=1))


def test_spread_of_columns_whose_mean_stays_is_all_their_own():
    print("columns about a fixed mean over four samples", flush=True)
    samples = [[1.1, 0.9, 1.0, 1.0], [0.9, 1.1, 1.05, 0.95], [1.0, 1.0, 0.9, 1.1], [1.05, 0.95, 1.0, 1.0]]
    found = cause.spread(samples)
    assert found["average"] == pytest.approx(0.0, abs=1e-12)
    assert found["common"] == 0.0
    assert found["own"] ** 2 == pytest.approx(4 / 3 * found["column"] ** 2)


def test_spread_parts_add_in_squares():
    print("common and own parts drawn from a fixed seed", flush=True)
    generator = np.random.default_rng(3)
    samples = (generator.normal(0, 3, (400, 1)) + generator.normal(0, 2, (400, 4)) + 100).tolist()
    found = cause.spread(samples)
    assert found["common"] == pytest.approx(3, rel=0.15)
    assert found["own"] == pytest.approx(2, rel=0.1)
    assert found["common"] ** 2 + found["own"] ** 2 == pytest.approx(found["column"] ** 2, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_least_current_slowest_counts_in_either_order(order):
    print(f"columns in {'forward' if order == 1 else 'reverse'} order", flush=True)
    settling = [[900.0, 950.0, 880.0][::order], [910.0, 890.0, 905.0][::order]]
    currents = [[0.60, 0.55, 0.62][::order], [0.60, 0.57, 0.58][::order]]
    assert cause.least_current_slowest(settling, currents) == 1


def test_least_current_slowest_fails_on_unequal_lengths():
    print("two samples of settling against one of current", flush=True)
    with pytest.raises(study.StudyError):
        cause.least_current_slowest([[900.0, 950.0], [910.0, 890.0]], [[0.6, 0.55]])


def test_sensitivity_of_a_power_law():
    print("settling as current to the power -0.8", flush=True)
    currents = [0.9, 0.95, 1.0, 1.05, 1.1]
    settling = [900.0 * value ** -0.8 for value in currents]
    assert cause.sensitivity(currents, settling) == pytest.approx(-0.8)
    assert cause.predicted_settling([[0.95, 1.05]], 1.0, 900.0, -0.8)[0] == pytest.approx([settling[1], settling[3]])


# Runs

def test_a_failed_run_fails_the_study():
    print("second of three samples failed", flush=True)
    entry = runner.job("settle", decks.corners()["ff_hot"], {"trim": 0}, mismatch_seed=2)
    outcomes = {entry: [runner.Outcome(figures={"settle_time": 900.0}), runner.Outcome(reason="ngspice: error"),
                        runner.Outcome(figures={"settle_time": 910.0})]}
    with pytest.raises(study.StudyError, match="candidate 1: ngspice: error"):
        study.figures_of(outcomes, entry)


# Probe deck

def test_probe_deck_sets_code_0_again_before_the_transient(tmp_path):
    print("probe deck of the committed sizes", flush=True)
    table = sizes.load(study.SIZES)
    lines = cause.probe_deck(table, tmp_path, 1.89).read_text().split("\n")
    assert tmp_path.joinpath("settle.sp").is_file()
    run = lines.index("run")
    operating = [n for n, line in enumerate(lines) if line == "op"]
    assert len(operating) == 2 and operating[-1] < run
    last = lines[operating[-1]:run]
    bits = table["column"]["trim_bits"]
    top = cause.codes(table)[1]
    assert top == 2 ** bits - 1
    assert sum(line.startswith("alter vt") and line.endswith("= 0") for line in last) == 4 * bits
    assert f"print isink3_code{top}" in last and f"print idac3_code{top}" in last
    assert not any(line.startswith(".include ../") for line in lines)
