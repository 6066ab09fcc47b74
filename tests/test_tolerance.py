"""Tolerance comparison tests"""

import subprocess
import sys

import pytest

from sweep_sizer import decks, tolerance
from sweep_sizer.tolerance import ToleranceError

DECK = """* settle: a bench
.include ../build/benches/operating.spice
.include trim.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15
.param tedge=1n tread=6u tgap=10n
.tran 0.5n {tstop} 0 2n
.control
run
.endc
.end
"""


def points(**values):
    """Two points of one bench's figures, tt and ff_hot."""
    return {"tt": dict(values), "ff_hot": dict(values)}


def settle_runs(reference, candidate):
    return {"tt": {"settle_time": reference[0]}, "ff_hot": {"settle_time": reference[1]}}, \
        {"tt": {"settle_time": candidate[0]}, "ff_hot": {"settle_time": candidate[1]}}


# Settings

def test_settings_reach_the_options_steps_and_params():
    print("reltol, tstep, tmax and tread set anew", flush=True)
    text = tolerance.with_settings(DECK, {"reltol": "1e-3", "tstep": "1n", "tmax": "10n", "tread": "3u"},
                                   tolerance.BENCHES)
    assert ".option reltol=1e-3 vntol=1e-8 abstol=1e-14 gmin=1e-15" in text
    assert ".tran 1n {tstop} 0 10n" in text
    assert ".param tedge=1n tread=3u tgap=10n" in text
    assert f".include {(tolerance.BENCHES / 'trim.spice').resolve()}" in text
    assert f".include {(tolerance.ROOT / 'build' / 'benches' / 'operating.spice').resolve()}" in text


def test_no_settings_leave_the_deck_but_its_includes():
    text = tolerance.with_settings(DECK, {}, tolerance.BENCHES)
    assert text.split("\n")[3:] == DECK.split("\n")[3:]


@pytest.mark.parametrize("settings, message", [
    ({"tramp": "4m"}, "found 0 times"),
    ({"reltol": "tight"}, "not a number"),
    ({"tmax": "2n;quit"}, "not a number"),
])
def test_a_setting_that_the_deck_lacks_or_a_garbled_value_fails(settings, message):
    print(f"setting {settings}", flush=True)
    with pytest.raises(ToleranceError, match=message):
        tolerance.with_settings(DECK, settings, tolerance.BENCHES)


def test_a_step_of_a_deck_without_its_tran_line_fails():
    with pytest.raises(ToleranceError, match="0 .tran lines"):
        tolerance.with_settings(DECK.replace(".tran 0.5n {tstop} 0 2n\n", ""), {"tmax": "10n"}, tolerance.BENCHES)


def test_references_are_todays_settings():
    print("the settle and supply references at reltol 1e-5, 2 ns and 6 us reads", flush=True)
    path, settings = tolerance.REFERENCE["settle"]
    text = tolerance.with_settings(path.read_text(), settings, path.parent)
    assert ".option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15" in text
    assert ".tran 0.5n {tstop} 0 2n" in text
    assert "tread=6u" in text
    path, settings = tolerance.REFERENCE["transfer"]
    assert "dc Vpd 0 $&top 0.002" in path.read_text()


# Comparison

@pytest.mark.parametrize("change, held", [(0.0099, True), (0.0101, False)])
def test_settling_just_either_side_of_one_percent(change, held):
    print(f"settling {change:+.2%} from its reference", flush=True)
    reference, candidate = settle_runs((700.0, 750.0), (700.0, 750.0 * (1 + change)))
    found = tolerance.compare("settle", reference, candidate)
    assert found[0].held == held
    assert found[0].point == "ff_hot"


@pytest.mark.parametrize("figure, reference, value, held", [
    ("sf_gain", 0.9, 0.9 * 1.0049, True), ("sf_gain", 0.9, 0.9 * 0.9949, False),
    ("swing", 0.9, 0.9 - 1.99e-3, True), ("swing", 0.9, 0.9 + 2.01e-3, False),
    ("reset_level_col2", 1.83, 1.83 + 0.99e-3, True), ("reset_level_col2", 1.83, 1.83 - 1.01e-3, False),
])
def test_transfer_figures_just_either_side_of_their_tolerances(figure, reference, value, held):
    print(f"{figure}: {reference} against {value}", flush=True)
    base = {"sf_gain": 0.9, "swing": 0.9, **{f"reset_level_col{c}": 1.83 for c in range(4)}}
    moved = dict(base, **{figure: value})
    base[figure] = reference
    found = {change.tolerance.figure: change for change in
             tolerance.compare("transfer", {"tt": base}, {"tt": moved})}
    assert found[figure].held == held
    assert all(change.held for name, change in found.items() if name != figure)


def test_supply_just_either_side_of_half_a_percent():
    for change, held in ((0.0049, True), (-0.0051, False)):
        reference, candidate = {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.0 * (1 + change)}}
        assert tolerance.held(tolerance.compare("supply", reference, candidate)) == held


@pytest.mark.parametrize("worse", ["tt", "ff_hot"])
def test_worst_point_in_either_order(worse):
    print(f"{worse} moves more", flush=True)
    small, large = 0.002, 0.006
    reference = {"tt": {"settle_time": 700.0}, "ff_hot": {"settle_time": 750.0}}
    candidate = {point: {"settle_time": value["settle_time"] * (1 + (large if point == worse else small))}
                 for point, value in reference.items()}
    found = tolerance.compare("settle", reference, candidate)[0]
    assert found.point == worse
    assert found.change == pytest.approx(large)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_fall_counts_as_much_as_a_rise(sign):
    reference = {"tt": {"settle_time": 700.0}, "ff_hot": {"settle_time": 700.0}}
    candidate = {"tt": {"settle_time": 700.0 * (1 + 0.003)}, "ff_hot": {"settle_time": 700.0 * (1 - sign * 0.02)}}
    found = tolerance.compare("settle", reference, candidate)[0]
    assert found.point == "ff_hot"
    assert not found.held


@pytest.mark.parametrize("candidate, message", [
    ({"tt": {"settle_time": 700.0}}, "differ in their points"),
    ({"tt": {"settle_time": 700.0}, "ff_hot": {"other": 1.0}}, "gives no settle_time at ff_hot"),
    ({"tt": {"settle_time": 700.0}, "ff_hot": {"settle_time": float("nan")}}, "not a finite number"),
    ({"tt": {"settle_time": 700.0}, "ff_hot": {"settle_time": "750"}}, "not a finite number"),
])
def test_a_missing_or_garbled_figure_fails(candidate, message):
    print(f"candidate {candidate}", flush=True)
    reference = {"tt": {"settle_time": 700.0}, "ff_hot": {"settle_time": 750.0}}
    with pytest.raises(ToleranceError, match=message):
        tolerance.compare("settle", reference, candidate)


def test_a_missing_reference_figure_fails():
    with pytest.raises(ToleranceError, match="reference gives no column_current"):
        tolerance.compare("supply", {"tt": {}}, {"tt": {"column_current": 4.0}})
    with pytest.raises(ToleranceError, match="no point"):
        tolerance.compare("supply", {}, {})
    with pytest.raises(ToleranceError, match="no tolerances"):
        tolerance.compare("offset", {"tt": {"x": 1.0}}, {"tt": {"x": 1.0}})


@pytest.mark.parametrize("first", ["fast", "slow"])
def test_cheapest_setting_that_holds_in_either_order(first):
    print(f"{first} setting listed first", flush=True)
    held = tolerance.compare("supply", {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.001}})
    missed = tolerance.compare("supply", {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.1}})
    settings = {"fast": (20.0, held), "slow": (40.0, held), "fastest": (10.0, missed)}
    ordered = {name: settings[name] for name in ([first] + [n for n in settings if n != first])}
    assert tolerance.cheapest(ordered) == "fast"
    assert tolerance.cheapest({"fastest": (10.0, missed)}) is None


def test_cheapest_refuses_a_garbled_cost():
    held = tolerance.compare("supply", {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.0}})
    for cost in (float("nan"), 0, "many"):
        with pytest.raises(ToleranceError, match="a cost of"):
            tolerance.cheapest({"a": (cost, held)})


# Points and solver counts

def test_points_come_from_the_rows():
    print("transfer at 7 corners, settle at 7 corners and two trims, supply at 7", flush=True)
    corners = decks.corners()
    assert [tolerance.point_label(p) for p in tolerance.bench_points("transfer")] == \
        [f"{name} trim=0.5" for name in corners]
    assert len(tolerance.bench_points("settle")) == 2 * len(corners)
    assert tolerance.point_label(tolerance.bench_points("supply")[0]) == "tt cload=2p trim=1"
    with pytest.raises(ToleranceError, match="no binding row"):
        tolerance.bench_points("pd_node")


def test_solver_counts_read_and_refuse():
    text = "Total iterations = 4140\nMatrix reorder time = 0.04\nTotal analysis time (seconds) = 6.1\n"
    assert tolerance.solver_counts(text) == {"iterations": 4140, "reorder_seconds": 0.04, "analysis_seconds": 6.1}
    with pytest.raises(ToleranceError, match="0 lines of iterations"):
        tolerance.solver_counts(text.replace("Total iterations", "iterations"))
    with pytest.raises(ToleranceError, match="not a number"):
        tolerance.solver_counts(text.replace("4140", "many"))
    with pytest.raises(ToleranceError, match="not one"):
        tolerance.with_rusage("* deck\n.end\n")


@pytest.mark.parametrize("first", ["dear", "cheap"])
def test_ranked_in_either_order(first):
    held = tolerance.compare("supply", {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.0}})
    missed = tolerance.compare("supply", {"tt": {"column_current": 4.0}}, {"tt": {"column_current": 4.1}})
    settings = {"dear": (30, held), "cheap": (10, held), "missed": (5, missed)}
    ordered = {name: settings[name] for name in ([first] + [n for n in settings if n != first])}
    assert tolerance.ranked(ordered) == ["cheap", "dear"]


def test_drawn_candidates_judged_where_both_runs_measured():
    print("a point measured by both, one failed by both, one failed by the candidate only", flush=True)
    reference = ({"tt candidate 0": {"column_current": 4.0}, "tt candidate 2": {"column_current": 4.2}},
                 {"tt candidate 1": "measure: no read"})
    candidate = ({"tt candidate 0": {"column_current": 4.01}},
                 {"tt candidate 1": "measure: no read", "tt candidate 2": "measure: does not settle"})
    changes, apart = tolerance.judge_drawn("supply", reference, candidate)
    assert changes[0].point == "tt candidate 0"
    assert changes[0].change == pytest.approx(0.0025)
    assert apart == ["tt candidate 2"]
    with pytest.raises(ToleranceError, match="measured by both"):
        tolerance.judge_drawn("supply", ({}, {"tt candidate 0": "x"}), ({}, {"tt candidate 0": "x"}))


def test_child_seconds_counts_a_reaped_child():
    print("a child that spends 0.3 CPU s before it exits, timed from its parent", flush=True)
    start = decks.child_seconds()
    subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.3: pass"], check=True)
    spent = decks.child_seconds() - start
    print(f"child CPU s: {spent:.3f}", flush=True)
    assert 0.3 <= spent < 0.55
