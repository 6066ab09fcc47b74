"""Search corner and coordinate search tests"""

import dataclasses
import io
import socket

import optuna
import pytest
from optuna.trial import TrialState

from sweep_sizer import drivers, evaluate, runner, search, sizer, sizing
from sweep_sizer.sizing import Score, Variable

PLAN = dataclasses.replace(sizing.load(), twin=None)
CORNERS = list(PLAN.corners)
START = {"follower_w": 0.9, "follower_l": 0.6, "photodiode_width": 4.0, "photodiode_height": 6.0,
         "bias_w": 20.0, "bias_l": 0.5}


class Killed(Exception):
    """The stand-in for a kill: the process stops where it is."""


def dead(study):
    """Leave the running trials as a killed process would: their worker names a process that ended."""
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        study._storage.set_trial_user_attr(trial._trial_id, "worker", f"{socket.gethostname()}:999999999:0")


# Stand-in benches

def figures(point, bench, corner, trim, shifts):
    """Smooth stand-in figures: settling falls and the current rises with the sink's width; shifts
    {(figure, corner): value} replace one figure at one corner."""
    current = 3.0 + 0.05 * point["bias_w"] + 0.01 * point["follower_l"] + 0.01 * point["photodiode_height"]
    settle = 14000.0 / point["bias_w"] * (1.0 if corner == "ff_hot" else 0.97)
    found = {
        "transfer": {"sf_gain": 0.93, "swing": 0.95 if corner != "ss_cold" else 0.94},
        "settle": {"settle_time": settle if trim == 0 else 0.8 * settle},
        "supply": {"column_current": current * (1.0 if corner == "ff_cold" else 0.98)},
        "estimate": {"settle_time": 1.04 * settle if trim == 0 else 0.85 * settle},
    }[bench]
    for (name, where), value in shifts.items():
        if where == corner and name in found:
            found = dict(found, **{name: value(point) if callable(value) else value})
    return found


def stand_in(shifts=None):
    """A BenchEvaluator whose runner and estimate are the stand-in figures; it records each run."""
    shifts = shifts or {}

    class StandIn(sizer.BenchEvaluator):
        asked = []

        def values(self, table):
            flat = {**table["pixel"], **table["column"]}
            return {variable.name: flat[variable.name] for variable in self.sizing.variables}

        def run(self, tables, jobs, folder, workers=None, subsets=None):
            found = {}
            for entry in jobs:
                column = []
                for index, table in enumerate(tables):
                    if subsets is not None and index not in subsets[entry]:
                        column.append(runner.Outcome(reason="not asked"))
                        continue
                    point = self.values(table)
                    StandIn.asked.append((sizing_key(point), entry.name, entry.corner.name))
                    trim = dict(entry.conditions).get("trim")
                    column.append(runner.Outcome(figures=figures(point, entry.name, entry.corner.name, trim, shifts)))
                found[entry] = column
            return found

        def estimates(self, tables, rows, folder, names=None, wanted=None):
            found = []
            for index, table in enumerate(tables):
                point = self.values(table)
                given = {}
                for entry in wanted[index]:
                    StandIn.asked.append((sizing_key(point), "estimate", entry.corner.name))
                    trim = dict(entry.conditions)["trim"]
                    value = figures(point, "estimate", entry.corner.name, trim, shifts)["settle_time"]
                    given.setdefault("settling_mismatch", {})[evaluate.point_label(entry)] = value
                found.append(given)
            return found

    return StandIn


def sizing_key(point):
    return tuple(sorted(point.items()))


def open_study(tmp_path, plan=PLAN, name="sets"):
    settings = {"sampler": "random", "seed": 1, "batch": 3,
                "space": [[v.name, v.least, v.most, v.step] for v in plan.variables],
                "corners": CORNERS, "search": plan.search.settings(plan.guards)}
    return drivers.open_study(str(tmp_path / f"{name}.db"), name, settings)


def evaluate_batch(study, evaluator, number, points):
    """Ask one batch at fixed points, score it with the evaluator and tell the study."""
    passive = optuna.samplers.RandomSampler(seed=0)
    asked = [drivers.ask(study, PLAN.variables, (number, position), passive, point, {"phase": "sampler"})
             for position, point in enumerate(points)]
    drivers.score(study, PLAN.variables, number, asked, evaluator)
    return [drivers.evaluated(study)[(number, position)] for position in range(len(points))]


def moved(**changes):
    return dict(START, **changes)


def test_the_first_batch_runs_every_corner_and_later_ones_the_learnt_sets(tmp_path):
    print("sets after a first batch whose worst corners are known", flush=True)
    study = open_study(tmp_path)
    evaluator = stand_in()(PLAN, tmp_path, study=study)
    first = evaluate_batch(study, evaluator, 0, [moved(bias_w=20.0), moved(bias_w=24.0)])
    assert all(trial.user_attrs["confirmed"] for trial in first)
    sets = search.corner_sets(study, PLAN, 1)
    assert sets["swing"] == ("ss_cold",) and sets["settling trim=0"] == ("ff_hot",)
    assert sets["supply_current"] == ("ff_cold",) and sets["sf_gain"] == ("ss_cold",)
    assert sets["settling_mismatch trim=0"] == ("ff_hot",)
    plan = search.plan_of(sets, PLAN, 1, 0)
    assert plan == search.plan_of(sets, PLAN, 1, 0)
    for label, names in plan.items():
        extra = [name for name in names if name not in sets[label]]
        assert len(extra) == (0 if label == "sf_gain" else 1)
    for number, position in ((1, 0), (1, 1), (2, 5), (7, 11)):
        for label in ("settling_mismatch trim=0", "settling_mismatch trim=1"):
            assert set(search.plan_of(sets, PLAN, number, position)[label]) == {"ss_hot", "ff_hot"}


def better_at_a_corner_outside_its_set(tmp_path, swing_at_tt):
    """A first batch whose worst swing is at ss_cold, then a better candidate (a narrower sink) whose
    swing at tt is swing_at_tt, at a position whose explored corner for the swing is not tt, so that
    only the run at every corner sees it; returns the study and that candidate's trial."""
    study = open_study(tmp_path)
    evaluator = stand_in({("swing", "tt"): lambda point: swing_at_tt if point["bias_w"] < 20 else 0.95})(
        PLAN, tmp_path, study=study)
    evaluate_batch(study, evaluator, 0, [moved(bias_w=20.0), moved(bias_w=24.0)])
    sets = search.corner_sets(study, PLAN, 1)
    assert "tt" not in sets["swing"]
    position = next(place for place in range(20) if search.plan_of(sets, PLAN, 1, place)["swing"].count("tt") == 0)
    points = [moved(bias_w=24.4)] * position + [moved(bias_w=18.0)]
    return study, evaluate_batch(study, evaluator, 1, points)[position]


def test_a_worst_corner_outside_the_set_is_found_before_the_candidate_is_taken(tmp_path):
    print("a better candidate whose worst swing lies at a corner outside its set", flush=True)
    study, trial = better_at_a_corner_outside_its_set(tmp_path, 0.93)
    assert trial.user_attrs["confirmed"] and trial.user_attrs["feasible"]
    assert trial.user_attrs["worst"]["swing"][0].startswith("tt ")
    assert drivers.best(study).number == trial.number
    assert "tt" in search.corner_sets(study, PLAN, 2)["swing"]


def test_a_candidate_that_fails_at_a_corner_outside_its_set_is_not_taken(tmp_path):
    print("a better candidate that breaks the swing band at a corner outside its set", flush=True)
    study, trial = better_at_a_corner_outside_its_set(tmp_path, 0.70)
    assert trial.user_attrs["confirmed"] and not trial.user_attrs["feasible"]
    assert drivers.best(study).params["bias_w"] == 20.0
    assert "tt" in search.corner_sets(study, PLAN, 2)["swing"]


def test_an_ordinary_candidate_keeps_its_search_corners_and_is_never_taken(tmp_path):
    print("a feasible candidate no better than the best stays at its search corners", flush=True)
    study = open_study(tmp_path)
    evaluator = stand_in()(PLAN, tmp_path, study=study)
    evaluate_batch(study, evaluator, 0, [moved(bias_w=20.0)])
    trial = evaluate_batch(study, evaluator, 1, [moved(bias_w=24.0)])[0]
    assert trial.user_attrs["feasible"] and not trial.user_attrs["confirmed"]
    assert not drivers.taken(trial)
    assert len(trial.user_attrs["corners"]["supply_current"]) == 2


def run_study(tmp_path, name, kill=None, points=9):
    """A stand-in study of 6 sampler trials in batches of 3 and its search, killed once where kill
    says: ("in" or "after", batch number)."""
    storage = tmp_path / f"{name}.db"
    evaluator_type = stand_in()
    state = {"armed": kill is not None}

    class Killing(evaluator_type):
        def __call__(self, points_, number, positions=None):
            if state["armed"] and kill == ("in", number):
                state["armed"] = False
                raise Killed
            return super().__call__(points_, number, positions)

    original = drivers.score

    def score(study, variables, number, asked, evaluate_, on_batch=None):
        original(study, variables, number, asked, evaluate_, on_batch)
        if state["armed"] and kill == ("after", number):
            state["armed"] = False
            raise Killed

    stream = io.StringIO()
    for _ in range(2):
        try:
            drivers.score = score
            code = sizer.run(PLAN, "random", 1, 6, 3, str(storage), name, tmp_path / name, None, stream=stream,
                             points=points, evaluator_type=Killing)
            break
        except Killed:
            dead(optuna.load_study(study_name=name, storage=drivers.storage_url(str(storage))))
        finally:
            drivers.score = original
    study = optuna.load_study(study_name=name, storage=drivers.storage_url(str(storage)))
    places = {place: (sorted(trial.params.items()), trial.value, trial.user_attrs.get("corners"))
              for place, trial in drivers.history(study)}
    sets = {key: value for key, value in study.user_attrs.items() if key.startswith("corner_sets_")}
    return code, places, sets, drivers.best(study), stream.getvalue()


@pytest.mark.parametrize("kill", [("in", 1), ("after", 1), ("in", 3), ("after", 2)])
def test_a_killed_study_resumes_with_the_sets_and_search_of_an_unbroken_one(tmp_path, kill):
    print(f"a stand-in study killed {kill[0]} batch {kill[1]} and resumed", flush=True)
    code, places, sets, best, text = run_study(tmp_path, "unbroken")
    assert code == 1 or code == 0
    assert any(trial[0] for place, trial in places.items() if place[0] >= 2), "the search asked no point"
    found = run_study(tmp_path, "broken", kill)
    assert found[1] == places
    assert found[2] == sets
    assert found[3].params == best.params and found[3].value == best.value
    assert "search round" in text


def test_a_study_whose_search_settings_differ_is_refused(tmp_path):
    print("a stored study resumed with another first step of the search", flush=True)
    open_study(tmp_path, name="settings")
    other = dataclasses.replace(PLAN, search=dataclasses.replace(PLAN.search, start=2))
    with pytest.raises(drivers.StudyError, match="was made with search = .*'start': 4"):
        open_study(tmp_path, other, name="settings")


# Coordinate search on a stand-in objective

VARIABLES = (Variable("a", 0.0, 1.0, 0.1), Variable("b", 0.0, 1.0, 0.1), Variable("bias", 0.0, 2.0, 0.1))


def searched(tmp_path, start, objective, margin=lambda point: 1.0, budget=60, bias="bias", first_step=4,
             stop=None, rounds=None):
    """Run the search from a stored best point; returns (asked points, why it ended, lines, best).

    stop kills it inside the batch that asks its stop-th point, rounds after that many rounds."""
    settings = {"sampler": "random", "seed": 1, "batch": 6, "space": [], "search": {"start": first_step}}
    study = drivers.open_study(str(tmp_path / "search.db"), "search", settings)
    asked = []

    def score(points, number, positions=None):
        asked.extend(points)
        if stop is not None and len(asked) >= stop:
            raise Killed
        return [Score(objective=objective(point), margins={"band": margin(point)},
                      worst={"band": ["tt", margin(point)]}, extra={"confirmed": True}) for point in points]

    passive = optuna.samplers.RandomSampler(seed=0)
    if not drivers.evaluated(study):
        trial = drivers.ask(study, VARIABLES, (0, 0), passive, start, {"phase": "sampler"})
        drivers.tell(study, trial, score([start], 0)[0])
        asked.clear()
    plan = sizing.Search(budget, bias, first_step)
    told = []

    def after(study, number):
        told.append(number)
        if rounds is not None and len(told) >= rounds:
            raise Killed

    ended, lines = search.run(study, VARIABLES, plan, 1, score, after)
    return asked, ended, lines, drivers.best(study)


def test_a_start_with_no_improving_neighbour_keeps_the_best_point(tmp_path):
    print("a start at every least bound of an objective that rises with every variable", flush=True)
    start = {"a": 0.0, "b": 0.0, "bias": 0.0}
    asked, ended, lines, best = searched(tmp_path, start, lambda point: 1 + sum(point.values()))
    assert best.params == start
    assert ended.startswith("no move of one grid step")
    assert [sorted(point.items()) for point in asked] == [
        [("a", 0.4), ("b", 0.0), ("bias", 0.0)], [("a", 0.0), ("b", 0.4), ("bias", 0.0)],
        [("a", 0.0), ("b", 0.0), ("bias", 0.4)], [("a", 0.2), ("b", 0.0), ("bias", 0.0)],
        [("a", 0.0), ("b", 0.2), ("bias", 0.0)], [("a", 0.0), ("b", 0.0), ("bias", 0.2)],
        [("a", 0.1), ("b", 0.0), ("bias", 0.0)], [("a", 0.0), ("b", 0.1), ("bias", 0.0)],
        [("a", 0.0), ("b", 0.0), ("bias", 0.1)]]


def test_a_move_off_the_grid_or_past_a_bound_is_never_asked(tmp_path):
    print("a search that walks to the bounds of every variable", flush=True)
    asked, ended, _, best = searched(tmp_path, {"a": 0.7, "b": 0.3, "bias": 1.7},
                                     lambda point: 5 - point["a"] + point["b"] + point["bias"])
    assert best.params == {"a": 1.0, "b": 0.0, "bias": 0.0}
    for point in asked:
        for variable in VARIABLES:
            assert variable.index(point[variable.name]) is not None, point
    assert ended.startswith("no move of one grid step")


def test_a_move_that_breaks_one_band_is_refused(tmp_path):
    print("a lower objective below a = 0.5 that breaks the band", flush=True)
    asked, ended, _, best = searched(tmp_path, {"a": 0.9, "b": 0.0, "bias": 0.0}, lambda point: 1 + point["a"],
                                     margin=lambda point: point["a"] - 0.45)
    assert best.params["a"] == 0.5
    assert any(point["a"] < 0.45 for point in asked)


@pytest.mark.parametrize("weights", [(2.0, 1.0), (1.0, 2.0)])
def test_the_search_takes_the_better_of_two_moves_in_both_orders(tmp_path, weights):
    print(f"two improving moves weighted {weights}", flush=True)
    asked, _, lines, _ = searched(tmp_path, {"a": 0.5, "b": 0.5, "bias": 0.0},
                                  lambda point: 10 - weights[0] * point["a"] - weights[1] * point["b"], bias=None)
    better = "a +4" if weights[0] > weights[1] else "b +4"
    assert f"): {better} lowers the objective" in lines[0]


@pytest.mark.parametrize("stop", [{"stop": 2}, {"stop": 9}, {"stop": 15}, {"rounds": 1}, {"rounds": 3}])
def test_a_killed_search_resumes_to_the_same_end(tmp_path, stop):
    print(f"a search killed at {stop}, then resumed", flush=True)

    def objective(point):
        return 3 + (point["a"] - 0.3) ** 2 + (point["b"] - 0.8) ** 2 + point["bias"]

    def margin(point):
        return point["bias"] - 0.25

    whole = searched(tmp_path / "whole", {"a": 0.9, "b": 0.1, "bias": 1.5}, objective, margin)
    with pytest.raises(Killed):
        searched(tmp_path / "broken", {"a": 0.9, "b": 0.1, "bias": 1.5}, objective, margin, **stop)
    dead(optuna.load_study(study_name="search", storage=drivers.storage_url(str(tmp_path / "broken" / "search.db"))))
    again = searched(tmp_path / "broken", {"a": 0.9, "b": 0.1, "bias": 1.5}, objective, margin)
    assert again[1] == whole[1] and again[2] == whole[2]
    assert again[3].params == whole[3].params and again[3].value == whole[3].value
    study = {name: optuna.load_study(study_name="search", storage=drivers.storage_url(str(tmp_path / name / "search.db")))
             for name in ("whole", "broken")}
    assert [(place, trial.params) for place, trial in drivers.history(study["whole"])] == \
        [(place, trial.params) for place, trial in drivers.history(study["broken"])]


def test_a_larger_sampler_budget_after_the_search_began_is_refused(tmp_path):
    print("a study whose search began after 6 trials, resumed with 9", flush=True)
    run_study(tmp_path, "short", points=3)
    with pytest.raises(drivers.StudyError, match="began its search before batch 3"):
        sizer.run(PLAN, "random", 1, 9, 3, str(tmp_path / "short.db"), "short", tmp_path / "again", None,
                  stream=io.StringIO(), points=3, evaluator_type=stand_in())


# Reports of stored studies

def test_the_spread_of_end_points_in_both_orders_and_against_a_hand_calculation():
    print("spread of 4.0 and 4.1 uA, each order, and of three points", flush=True)
    assert search.spread([4.0, 4.1]) == pytest.approx(0.025)
    assert search.spread([4.1, 4.0]) == pytest.approx(0.025)
    assert search.spread([4.315, 4.402, 4.35]) == pytest.approx((4.402 - 4.315) / 4.315)


@pytest.mark.parametrize("values", [[], [4.0], [4.0, None], [4.0, "4.1"], [4.0, 0.0], [4.0, True]])
def test_a_spread_of_missing_or_garbled_end_points_fails(values):
    print(f"spread of {values!r}", flush=True)
    with pytest.raises(ValueError):
        search.spread(values)


def test_the_sampler_best_is_taken_before_the_search(tmp_path):
    print("a sampler's best and a better search point, and a study with no search", flush=True)
    asked, _, _, best = searched(tmp_path, {"a": 0.5, "b": 0.5, "bias": 0.5},
                                 lambda point: 1 + point["a"] + point["b"] + point["bias"], budget=6)
    study = optuna.load_study(study_name="search", storage=drivers.storage_url(str(tmp_path / "search.db")))
    assert search.sampler_best(study).params == {"a": 0.5, "b": 0.5, "bias": 0.5}
    assert best.value < search.sampler_best(study).value
    other = searched(tmp_path / "none", {"a": 0.5, "b": 0.5, "bias": 0.5}, lambda point: 2.0, budget=0)[3]
    study = optuna.load_study(study_name="search", storage=drivers.storage_url(str(tmp_path / "none" / "search.db")))
    assert search.sampler_best(study).number == other.number


def test_the_first_place_where_two_studies_differ(tmp_path):
    print("two searches from one start, one with another objective", flush=True)
    start = {"a": 0.5, "b": 0.5, "bias": 0.5}
    searched(tmp_path / "one", start, lambda point: 1 + point["a"] + point["bias"], budget=12)
    searched(tmp_path / "two", start, lambda point: 1 + point["a"] + point["bias"], budget=12)
    searched(tmp_path / "three", start, lambda point: 1 + point["b"] + point["bias"], budget=12)
    one, two, three = (drivers.history(optuna.load_study(study_name="search", storage=drivers.storage_url(
        str(tmp_path / name / "search.db")))) for name in ("one", "two", "three"))
    assert search.first_difference(one, two) is None
    assert search.first_difference(one, one[:5]) is None
    place = search.first_difference(one, three)
    assert place is not None and place[0] >= 1
