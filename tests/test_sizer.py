"""Sizer tests"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest

from sweep_sizer import cli, drivers, render, runner, sizer, sizes, sizing

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "stand_in_study.py"
SIZING = ROOT / "sizing" / "pixel_tile.toml"
PLAN = sizing.load(SIZING)

sys.path.insert(0, str(CASES))
import stand_in_study  # noqa: E402


def sizing_case(tmp_path, replace=(), name="sizing.toml"):
    """A copy of the project's sizing file with some of its lines replaced."""
    text = SIZING.read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# Sizing file

def test_the_project_sizing_file_reads():
    print("the sizing file's variables, guards and twin", flush=True)
    assert [variable.name for variable in PLAN.variables] == ["follower_w", "follower_l", "photodiode_width",
                                                              "photodiode_height", "bias_w", "bias_l"]
    assert [guard.label for guard in PLAN.guards] == ["sf_gain", "swing", "settling trim=0", "settling trim=1",
                                                      "supply_current", "settling_mismatch trim=0",
                                                      "settling_mismatch trim=1"]
    assert [guard.estimated for guard in PLAN.guards] == [False] * 5 + [True] * 2
    assert PLAN.objective.name == "supply_current"
    assert {row.name for row, _ in PLAN.left} == {f"offset_col{k}" for k in range(4)}
    assert [row.name for row in PLAN.twin.rows] == ["settling", "settling_mismatch"]
    assert [job.label for job in PLAN.twin_jobs()] == ["settle_ss_hot_cload_2p_trim_0", "settle_ss_hot_cload_2p_trim_1"]
    _, _, jobs = PLAN.jobs()
    assert len(jobs) == 28


@pytest.mark.parametrize("replace, message", [
    ((('name = "follower_w"', 'name = "follower_width"'),), "not a size that the sizes file knows"),
    ((('name = "bias_w"', 'name = "trim_bits"'),), "not a size that the sizes file knows"),
    ((('name = "bias_w"', 'name = "trim_unit_instances"'),), "not a size that the sizes file knows"),
    ((('name = "bias_w"', 'name = "step_mv"'),), "not a size that the sizes file knows"),
    ((('name = "bias_l"\nleast = 0.5', 'name = "bias_l"\nleast = 0.1'),), "least 0.1 is below the sizes reader's 0.15"),
    ((("most = 0.96", "most = 0.97"),), "beyond the sizes reader's 0.96"),
    ((("least = 0.4\nmost = 1.0", "least = 0.403\nmost = 1.003"),), "0.403 is off the 0.005 um layout grid"),
    ((("least = 0.84", "least = 0.845"),), "most 0.96 is not on the grid"),
    ((("least = 0.84", "least = 0.80"),), "below the sizes reader's 0.42, so the twin"),
    ((("least = 0.84\nmost = 0.96\nstep = 0.01", "least = 0.84\nmost = 0.96\nstep = 0.005"),),
     "off the 0.005 um layout grid"),
    ((("band = 0.20", "band = 1.0"),), "not a fraction"),
    ((('at = { trim = 1 }\n', ''),), "has 2 guards"),
    ((('[[guard]]\nrow = "swing"\nband = 0.10\n', ''),), "row swing at trim=0.5 has 0 guards"),
    ((('row = "sf_gain"', 'row = "offset_col0"'),), "offset_col0: a statistic over 40 samples that the search can't "
     "estimate: no estimate of the offset bench"),
    ((('rows = ["settling", "settling_mismatch"]', 'rows = ["settling", "offset_col0"]'),),
     "row 'offset_col0' is not a searched row"),
    ((('corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]',
       'corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]'),
      ('corners = ["ss_hot"]', 'corners = ["tt"]'), ('"ss_hot"', '"tt"')),
     "guard on settling_mismatch: none of its corners ss_hot, ff_hot is searched"),
    ((('"ss_hot", "ff_cold"', '"ss_hot", "nokit_hot"'),), "unknown corner nokit_hot"),
    ((('sampler = "tpe"', 'sampler = "cmaes"'),), "sampler must be one of"),
    ((("trials = 72", "trials = 0"),), "at least 1"),
    ((('objective = { row = "supply_current" }', 'objective = { row = "sf_gain" }'),), "with a maximum"),
    ((('benches = ["transfer", "settle", "supply"]', 'benches = ["transfer", "settle", "supply", "offset"]'),),
     "bench offset serves no binding row"),
    ((('sizes = "sizes/pixel_tile.toml"', 'sizes = "sizes/missing.toml"'),), "sizes file not found"),
    ((("seed = 1", "seed = 1.5"),), "not a whole number"),
    ((('bias = "bias_w"', 'bias = "ibias"'),), "bias 'ibias' is not a design variable"),
    ((("start = 4", "start = 0"),), "start and depth at least 1"),
    ((("depth = 4", "depth = 0"),), "start and depth at least 1"),
    ((("points = 60", "points = -1"),), "points must be 0 or more"),
    ((("\nsets = true", '\nsets = "yes"'),), "sets is not true or false"),
    ((("\nsets = true", "\nsets = true\nrounds = 3"),), "search: unknown key rounds"),
    ((('search_corners = ["ss_cold"]', 'search_corners = ["nokit_cold"]'),), "nokit_cold, which is not a search corner"),
    ((('search_corners = ["ss_cold"]', 'search_corners = "ss_cold"'),), "search_corners is not a list"),
    ((('row = "settling_mismatch"\nat = { trim = 0 }', 'row = "settling_mismatch"\nat = { trim = 0 }\n'
       'search_corners = ["ff_hot"]'),), "a row with samples is searched at its learnt corners"),
    ((('[search]\n', '[unsearched]\n'),), "unknown key unsearched"),
])
def test_a_wrong_sizing_file_fails(tmp_path, replace, message):
    print(f"a sizing file that must fail with {message!r}", flush=True)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(sizing_case(tmp_path, replace))


def test_a_missing_or_garbled_sizing_file_fails(tmp_path):
    print("a missing and a garbled sizing file", flush=True)
    with pytest.raises(sizing.SizingError, match="sizing file not found"):
        sizing.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZING.read_text()[:400] + "\n[[variable]\nname = ")
    with pytest.raises(sizing.SizingError, match="not a readable TOML file"):
        sizing.load(garbled)


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown variable"])
def test_the_size_command_writes_nothing_for_a_wrong_sizing_file(tmp_path, capsys, case):
    print(f"size with a {case} sizing file", flush=True)
    if case == "missing":
        path = tmp_path / "none.toml"
    elif case == "garbled":
        path = tmp_path / "garbled.toml"
        path.write_bytes(b"spec = \"signoff/pixel_tile.limits.toml\"\n\xff\xfe")
    else:
        path = sizing_case(tmp_path, [('name = "follower_l"', 'name = "follower_length"')])
    output = tmp_path / "sizes.toml"
    output.write_text("untouched\n")
    storage = tmp_path / "study.db"
    code = cli.main(["size", "--sizing", str(path), "--storage", str(storage), "--output", str(output),
                     "--work", str(tmp_path / "work")])
    assert code == 1
    assert "sweep-sizer: error:" in capsys.readouterr().err
    assert output.read_text() == "untouched\n"
    assert not storage.exists() and not (tmp_path / "work").exists()


# Candidates

def test_a_candidate_off_its_grid_or_bounds_fails():
    print("candidates off the follower's 0.01 um grid and past its bounds", flush=True)
    point = {"follower_w": 0.9, "follower_l": 0.55, "photodiode_width": 4.0, "photodiode_height": 6.3,
             "bias_w": 12.0, "bias_l": 0.5}
    assert PLAN.point_of(point) == point
    for key, value in [("follower_w", 0.845), ("follower_w", 0.97), ("follower_w", 0.83), ("photodiode_height", 6.32),
                       ("bias_w", 11.6), ("bias_w", 48.4), ("bias_w", 12.2), ("bias_l", 0.45),
                       ("bias_l", 2.05)]:
        with pytest.raises(sizing.SizingError, match="off its grid"):
            PLAN.point_of(dict(point, **{key: value}))
    with pytest.raises(sizing.SizingError, match="not a variable"):
        PLAN.point_of(dict(point, reset_w=0.5))
    with pytest.raises(sizing.SizingError, match="no value for bias_l"):
        PLAN.point_of({key: value for key, value in point.items() if key != "bias_l"})
    with pytest.raises(sizing.SizingError, match="ibias, which is not a variable"):
        PLAN.point_of(dict(point, ibias=0.6))
    with pytest.raises(sizing.SizingError, match="off its grid"):
        drivers.point_of(PLAN.variables, dict(point, follower_w=0.845))


def test_the_twin_halves_the_follower_to_a_legal_width():
    print("the twin of the least and greatest follower", flush=True)
    point = {"follower_w": 0.84, "follower_l": 0.55, "photodiode_width": 4.0, "photodiode_height": 6.3,
             "bias_w": 24.0, "bias_l": 1.0}
    for width, half in [(0.84, 0.42), (0.93, 0.465), (0.96, 0.48)]:
        table = PLAN.twin_table(dict(point, follower_w=width))
        assert table["pixel"]["follower_w"] == half
        sizes.check(table, "twin")
        assert PLAN.table(dict(point, follower_w=width))["pixel"]["follower_w"] == width


# Guard bands

def guard(name, trim=None):
    return next(entry for entry in PLAN.guards if entry.row.name == name and
                (trim is None or dict(entry.at).get("trim") == trim))


@pytest.mark.parametrize("name, trim, inside, outside", [
    ("sf_gain", None, 0.8251, 0.8249),
    ("swing", None, 0.7701, 0.7699),
    ("settling", 0, 899.9, 900.1),
    ("settling", 1, 799.9, 800.1),
    ("supply_current", None, 4.4999, 4.5001),
    ("settling_mismatch", 0, 949.9, 950.1),
    ("settling_mismatch", 1, 849.9, 850.1),
])
def test_a_figure_just_past_its_band_on_each_side(name, trim, inside, outside):
    print(f"{name} at {inside} and {outside}", flush=True)
    entry = guard(name, trim)
    assert entry.margin(inside) > 0 > entry.margin(outside)


def test_band_margins_against_a_hand_calculation():
    print("banded margins against hand figures", flush=True)
    # Settling of 855 ns at code 0: (900 - 855) / 1000
    assert guard("settling", 0).margin(855.0) == pytest.approx(0.045)
    # Settling of 700 ns at code 63: (800 - 700) / 1000
    assert guard("settling", 1).margin(700.0) == pytest.approx(0.100)
    # Gain of 0.9: (0.9 - 0.825) / 0.75
    assert guard("sf_gain").margin(0.9) == pytest.approx(0.1)
    # Supply of 4.0 uA: (4.5 - 4.0) / 5
    assert guard("supply_current").margin(4.0) == pytest.approx(0.1)
    with pytest.raises(sizing.SizingError, match="not a finite number"):
        guard("swing").margin(float("nan"))


# Scores

def outcomes_for(figures):
    """Runner outcomes of one candidate from {(bench, corner name, trim): {figure: value}}."""
    _, _, jobs = PLAN.jobs()
    found = {}
    for job in jobs:
        trim = dict(job.conditions).get("trim")
        value = figures.get((job.name, job.corner.name, trim))
        found[job] = [runner.Outcome(figures=value) if value is not None else runner.Outcome(reason="ngspice failed")]
    return found


def good_figures(**changes):
    figures = {}
    for corner in PLAN.corners:
        figures[("transfer", corner, 0.5)] = {"sf_gain": 0.93, "swing": 0.95}
        figures[("settle", corner, 0)] = {"settle_time": 750.0}
        figures[("settle", corner, 1)] = {"settle_time": 650.0}
        figures[("supply", corner, 1)] = {"column_current": 4.2}
    for key, value in changes.items():
        bench, corner, trim, figure = key.split("__")
        trim = {"0": 0, "1": 1, "05": 0.5}[trim]
        figures[(bench, corner, trim)] = dict(figures[(bench, corner, trim)], **{figure: value})
    return figures


def estimates(trim0=920.0, trim1=700.0, **changes):
    """A candidate's estimates of the settling row over mismatch, by point label."""
    found = {}
    for corner in ("ss_hot", "ff_hot"):
        found[f"{corner} cload=2p trim=0"] = trim0
        found[f"{corner} cload=2p trim=1"] = trim1
    for key, value in changes.items():
        corner, trim = key.split("__")
        found[f"{corner} cload=2p trim={trim}"] = value
    return {"settling_mismatch": found}


def test_the_score_takes_each_guard_at_its_worst_corner_in_both_orders():
    print("worst corner of settling and supply, each order", flush=True)
    for slow, fast in [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")]:
        figures = good_figures(**{f"settle__{slow}__0__settle_time": 880.0, f"settle__{fast}__0__settle_time": 870.0,
                                  f"supply__{slow}__1__column_current": 4.3,
                                  f"supply__{fast}__1__column_current": 4.4})
        result = sizing.score(PLAN, outcomes_for(figures), 0, estimates())
        assert result.feasible
        assert result.worst["settling trim=0"] == (f"{slow} cload=2p trim=0", 880.0)
        assert result.margins["settling trim=0"] == pytest.approx(0.02)
        assert result.objective == 4.4
    result = sizing.score(PLAN, outcomes_for(good_figures(**{"transfer__tt__05__swing": 0.75})), 0, estimates())
    assert result.ok and not result.feasible
    assert result.margins["swing"] == pytest.approx(-0.02 / 0.7)


def test_the_score_takes_the_estimate_at_its_worst_corner_in_both_orders():
    print("the settling estimate over mismatch at ss_hot and ff_hot, each order", flush=True)
    for slow, fast in [("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")]:
        found = estimates(**{f"{slow}__0": 940.0, f"{fast}__0": 930.0, f"{slow}__1": 820.0, f"{fast}__1": 830.0})
        result = sizing.score(PLAN, outcomes_for(good_figures()), 0, found)
        assert result.feasible
        assert result.worst["settling_mismatch trim=0"] == (f"{slow} cload=2p trim=0", 940.0)
        assert result.margins["settling_mismatch trim=0"] == pytest.approx(0.01)
        assert result.worst["settling_mismatch trim=1"] == (f"{fast} cload=2p trim=1", 830.0)
    result = sizing.score(PLAN, outcomes_for(good_figures()), 0, estimates(ff_hot__0=960.0))
    assert result.ok and not result.feasible
    assert result.margins["settling_mismatch trim=0"] == pytest.approx(-0.01)


def test_a_candidate_whose_estimate_fails_is_failed_with_its_reason():
    print("an estimate that could not be computed, and one missing at a corner", flush=True)
    reason = "settling_mismatch estimate: column current at ff_hot: ngspice: singular matrix"
    result = sizing.score(PLAN, outcomes_for(good_figures()), 0, {"reason": reason})
    assert not result.ok and result.reason == reason
    found = estimates()
    del found["settling_mismatch"]["ss_hot cload=2p trim=1"]
    result = sizing.score(PLAN, outcomes_for(good_figures()), 0, found)
    assert not result.ok and "settling_mismatch at ss_hot cload=2p trim=1: no estimate" in result.reason
    result = sizing.score(PLAN, outcomes_for(good_figures()), 0)
    assert not result.ok and "no estimate" in result.reason


def test_a_failed_or_missing_figure_fails_the_candidate():
    print("a failed run and a missing figure", flush=True)
    figures = good_figures()
    del figures[("settle", "sf_cold", 1)]
    result = sizing.score(PLAN, outcomes_for(figures), 0, estimates())
    assert not result.ok and "settling at sf_cold cload=2p trim=1: ngspice failed" in result.reason
    figures = good_figures()
    figures[("transfer", "tt", 0.5)] = {"sf_gain": 0.93}
    result = sizing.score(PLAN, outcomes_for(figures), 0, estimates())
    assert not result.ok and "gave no figure swing" in result.reason


# Studies

def run_stand_in(storage, sampler, *options, wait=True):
    command = [sys.executable, str(STAND_IN), str(storage), sampler, *options]
    if wait:
        return subprocess.run(command, capture_output=True, text=True, check=True, timeout=600).stdout
    return subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def places(storage):
    study = optuna.load_study(study_name="stand_in", storage=drivers.storage_url(str(storage)))
    return study, {place: (sorted(trial.params.items()), trial.value) for place, trial in drivers.history(study)}


@pytest.mark.parametrize("sampler", ["tpe", "de", "random"])
@pytest.mark.parametrize("where", ["after", "in"])
def test_a_killed_study_resumes_as_an_unbroken_one(tmp_path, sampler, where):
    print(f"{sampler} study killed with SIGKILL {where} batch 1, then resumed", flush=True)
    unbroken = tmp_path / "unbroken.db"
    run_stand_in(unbroken, sampler)
    broken = tmp_path / "broken.db"
    flag = tmp_path / "holding"
    process = run_stand_in(broken, sampler, f"--hold-{where}", "1", "--flag", str(flag), wait=False)
    for _ in range(1200):
        if flag.exists() or process.poll() is not None:
            break
        time.sleep(0.1)
    assert flag.exists(), "the study never held"
    os.kill(process.pid, signal.SIGKILL)
    process.wait()
    output = run_stand_in(broken, sampler)
    study, found = places(broken)
    _, expected = places(unbroken)
    assert found == expected
    assert len(found) == 18
    first = optuna.load_study(study_name="stand_in", storage=drivers.storage_url(str(unbroken)))
    assert drivers.point_of(stand_in_study.VARIABLES, drivers.best(study).params) == \
        drivers.point_of(stand_in_study.VARIABLES, drivers.best(first).params)
    left = [trial for trial in study.get_trials() if drivers.killed(trial)]
    if where == "in":
        assert len(left) == 6
        assert all("left running by process" in trial.user_attrs["reason"] for trial in left)
        assert output.count("marked failed and asked again") == 6
    else:
        assert not left


def test_a_study_with_other_settings_is_refused(tmp_path):
    print("a stored study resumed with another seed", flush=True)
    storage = tmp_path / "study.db"
    run_stand_in(storage, "random", "--trials", "6")
    with pytest.raises(subprocess.CalledProcessError) as caught:
        run_stand_in(storage, "random", "--trials", "6", "--seed", "4")
    assert "was made with seed = 3" in caught.value.stderr


def test_a_running_trial_of_a_live_process_is_not_taken(tmp_path):
    print("a trial held by this live process", flush=True)
    study = drivers.open_study(str(tmp_path / "study.db"), "live", {"sampler": "random", "seed": 1, "batch": 1,
                                                                   "space": []})
    trial = study.ask({"x": optuna.distributions.FloatDistribution(0, 1, step=0.5)})
    trial.set_user_attr("worker", drivers.worker_id())
    with pytest.raises(drivers.StudyError, match="still running"):
        drivers.recover(study)


def stored_trials(tmp_path, entries):
    """A study holding evaluated trials from (batch, position, value, feasible)."""
    study = drivers.open_study(str(tmp_path / "order.db"), "order", {"sampler": "random", "seed": 1, "batch": 2,
                                                                     "space": []})
    distribution = {"ibias": optuna.distributions.FloatDistribution(0.5, 1.2, step=0.01)}
    for number, position, value, feasible in entries:
        trial = study.ask(distribution)
        trial.set_user_attr("batch", number)
        trial.set_user_attr("position", position)
        trial.set_user_attr("feasible", feasible)
        trial.set_user_attr("margins", {"supply_current": 0.1 if feasible else -0.2})
        study.tell(trial, value)
    return study


def test_the_best_point_is_the_least_feasible_objective_in_both_orders(tmp_path):
    print("best of unequal and equal objectives, each order", flush=True)
    first = stored_trials(tmp_path / "a", [(0, 0, 4.3, True), (0, 1, 4.1, True), (1, 0, 3.0, False)])
    second = stored_trials(tmp_path / "b", [(0, 0, 4.1, True), (0, 1, 4.3, True), (1, 0, 3.0, False)])
    assert drivers.best(first).value == 4.1 and drivers.best(second).value == 4.1
    tie = stored_trials(tmp_path / "c", [(1, 0, 4.1, True), (0, 1, 4.1, True)])
    assert drivers.best(tie).user_attrs["batch"] == 0
    assert drivers.best(stored_trials(tmp_path / "d", [(0, 0, 3.0, False)])) is None


def test_de_energies_rank_feasible_then_infeasible_then_failed(tmp_path):
    print("DE's energies of feasible, infeasible and failed trials", flush=True)
    study = stored_trials(tmp_path, [(0, 0, 4.4, True), (0, 1, 3.0, False)])
    failed = study.ask({"ibias": optuna.distributions.FloatDistribution(0.5, 1.2, step=0.01)})
    study.tell(failed, state=optuna.trial.TrialState.FAIL)
    feasible, infeasible, lost = study.get_trials()
    assert drivers.energy(feasible) == 4.4
    assert drivers.energy(infeasible) == pytest.approx(drivers.INFEASIBLE * 1.2)
    assert drivers.energy(feasible) < drivers.energy(infeasible) < drivers.energy(lost)


# Sizes file

def test_the_sizes_text_reads_back_as_its_table(tmp_path):
    print("a sizes file written from a table", flush=True)
    table = PLAN.table({"follower_w": 0.93, "follower_l": 0.57, "photodiode_width": 3.51,
                        "photodiode_height": 6.35, "bias_w": 30.4, "bias_l": 1.25})
    path = tmp_path / "sizes.toml"
    sizer.write_sizes(path, table, ["Pixel tile sizes", "Generated by a test"])
    assert sizes.load(path) == table
    assert path.read_text().startswith("# Pixel tile sizes\n# Generated by a test\n\n[pixel]\n")


def test_a_bad_table_leaves_the_sizes_file_unchanged(tmp_path):
    print("a table that the sizes reader refuses", flush=True)
    path = tmp_path / "sizes.toml"
    path.write_text("untouched\n")
    table = PLAN.table({"follower_w": 0.93, "follower_l": 0.57, "photodiode_width": 3.51,
                        "photodiode_height": 6.35, "bias_w": 30.4, "bias_l": 1.25})
    table["pixel"]["reset_l"] = 0.1
    with pytest.raises(sizes.SizesError):
        sizer.write_sizes(path, table, ["Pixel tile sizes"])
    assert path.read_text() == "untouched\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["sizes.toml"]


# Real studies at one corner

ONE_CORNER = [('corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]', 'corners = ["ff_hot"]'),
              ('corners = ["ss_hot"]', 'corners = ["ff_hot"]'),
              ('search_corners = ["ss_cold"]', 'search_corners = ["ff_hot"]')]


def test_a_study_with_no_feasible_point_leaves_the_sizes_file(tmp_path, capsys):
    print("two candidates at ff_hot against a supply band that none meets", flush=True)
    path = sizing_case(tmp_path, ONE_CORNER + [('row = "supply_current"\nband = 0.10',
                                                'row = "supply_current"\nband = 0.90')])
    output = tmp_path / "sizes.toml"
    output.write_text((ROOT / "sizes" / "pixel_tile.toml").read_text())
    before = output.read_bytes()
    code = cli.main(["size", "--sizing", str(path), "--trials", "2", "--batch", "2", "--storage",
                     str(tmp_path / "study.db"), "--output", str(output)])
    text = capsys.readouterr().out
    assert code == 1
    assert ("2 trials evaluated (2 by the sampler, 0 by the search), 0 feasible at every search corner, 0 feasible "
            "at their search corners only, 0 failed") in text
    assert "search ended: the sampler left no feasible point run at every search corner to start from" in text
    assert "no feasible candidate" in text
    assert output.read_bytes() == before


def test_a_feasible_study_writes_its_best_point(tmp_path, capsys):
    print("two candidates at ff_hot, the best written with its header", flush=True)
    path = sizing_case(tmp_path, ONE_CORNER)
    output = tmp_path / "sizes.toml"
    code = cli.main(["size", "--sizing", str(path), "--trials", "2", "--batch", "2", "--seed", "5", "--points", "2",
                     "--storage", str(tmp_path / "study.db"), "--output", str(output)])
    text = capsys.readouterr().out
    assert code == 0, text
    assert "halved twin at ff_hot: settling " in text and "best feasible point: trial" in text
    assert "; settling_mismatch " in text
    written = sizes.load(output)
    header = output.read_text().split("\n")[:4]
    assert "study pixel_tile_search-tpe-seed5" in header[1] and "seed 5" in header[2]
    assert "search round 0: the bias down 1 to 4 grid steps, 2 points: bias_w -1, bias_w -2" in text
    assert "search ended: the search's budget of 2 points is spent" in text
    study = optuna.load_study(study_name="pixel_tile_search-tpe-seed5", storage=drivers.storage_url(str(tmp_path / "study.db")))
    best = drivers.best(study)
    assert PLAN.point_of({key: sizes.flatten(written)[key] for key in best.params}) == \
        drivers.point_of(PLAN.variables, best.params)
    assert best.user_attrs["twin"]["settling"] > 0
    assert best.user_attrs["twin"]["settling_mismatch"] > best.user_attrs["twin"]["settling"]


def test_convergence_counts_evaluations_to_the_first_feasible_point(tmp_path):
    print("best so far and evaluations to feasibility, each order", flush=True)
    study = stored_trials(tmp_path / "a", [(0, 0, 3.0, False), (0, 1, 4.4, True), (1, 0, 4.6, True),
                                           (1, 1, 4.2, True)])
    assert drivers.convergence(study) == [None, 4.4, 4.4, 4.2]
    assert drivers.first_feasible(study) == 2
    study = stored_trials(tmp_path / "b", [(0, 0, 4.2, True), (0, 1, 4.4, True)])
    assert drivers.convergence(study) == [4.2, 4.2]
    assert drivers.first_feasible(study) == 1
    assert drivers.first_feasible(stored_trials(tmp_path / "c", [(0, 0, 3.0, False)])) is None


def test_a_trial_with_no_worker_is_failed_on_resume(tmp_path):
    print("a running trial whose process died before it recorded itself", flush=True)
    study = drivers.open_study(str(tmp_path / "study.db"), "bare", {"sampler": "random", "seed": 1, "batch": 1,
                                                                   "space": []})
    study.ask({"x": optuna.distributions.FloatDistribution(0, 1, step=0.5)})
    assert drivers.recover(study, report=lambda line: None) == {}
    trial = study.get_trials()[0]
    assert trial.state == optuna.trial.TrialState.FAIL
    assert "recorded no worker" in trial.user_attrs["reason"]


def test_a_failed_read_back_leaves_the_file_and_no_temporary(tmp_path):
    print("an atomic write whose check refuses the text", flush=True)
    path = tmp_path / "sizes.toml"
    path.write_text("untouched\n")

    def refuse(written):
        assert written.read_text() == "new\n"
        raise sizing.SizingError("refused")

    with pytest.raises(sizing.SizingError, match="refused"):
        render.write_atomic(path, "new\n", refuse)
    assert path.read_text() == "untouched\n"
    assert [item.name for item in tmp_path.iterdir()] == ["sizes.toml"]


def test_the_report_of_a_sizing_without_a_twin_writes_the_best_point(tmp_path, capsys):
    print("report and write for a sizing file with no twin", flush=True)
    start = SIZING.read_text().index("# Halved-follower fault")
    path = tmp_path / "sizing.toml"
    path.write_text(SIZING.read_text()[:start])
    plan = sizing.load(path)
    assert plan.twin is None
    study = drivers.open_study(str(tmp_path / "study.db"), "no_twin", {"sampler": "random", "seed": 1, "batch": 1,
                                                                      "space": []})
    point = {"follower_w": 0.9, "follower_l": 0.55, "photodiode_width": 4.0, "photodiode_height": 6.3,
             "bias_w": 12.0, "bias_l": 0.5}
    study.enqueue_trial(point)
    trial = study.ask(drivers.space(plan.variables))
    trial.set_user_attr("batch", 0)
    trial.set_user_attr("position", 0)
    trial.set_user_attr("feasible", True)
    trial.set_user_attr("margins", {guard.label: 0.05 for guard in plan.guards})
    trial.set_user_attr("worst", {guard.label: ["tt", 1.0] for guard in plan.guards})
    study.tell(trial, 4.1)
    output = tmp_path / "sizes.toml"
    code = sizer.report(plan, study, {"sampler": "random", "seed": 1}, "no_twin", 1, None, output, sys.stdout)
    text = capsys.readouterr().out
    assert code == 0 and "halved twin" not in text
    assert sizes.flatten(sizes.load(output))["follower_w"] == 0.9
    assert "best feasible point at trial 0 after 1 evaluations" in output.read_text().replace("\n# ", " ")
