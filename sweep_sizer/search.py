"""Search corners and the coordinate search"""

import dataclasses

import numpy as np
import optuna
from optuna.trial import TrialState

from . import drivers


def corner_of(label):
    """The corner's name in a point label such as 'ss_hot trim=1'."""
    return label.split()[0]


def own_corners(guard, sizing):
    """The search corners at which a guard's row runs: the row's own corners, or every search corner."""
    return sizing.all_corners()[guard.label]


def corner_sets(study, sizing, number):
    """Each guard's search corners for one batch, {guard label: corner names in the corners' order}.

    All of the row's corners in the first batch and in a study without sets; the fixed corners of a
    guard that names them; otherwise the corners where a trial of an earlier batch was worst for the
    guard (all of the row's corners while no trial has a figure)."""
    if number == 0 or not sizing.search.sets:
        return sizing.all_corners()
    trials = [trial for place, trial in drivers.evaluated(study).items()
              if place[0] < number and trial.state == TrialState.COMPLETE]
    found = {}
    for guard in sizing.guards:
        if guard.fixed:
            found[guard.label] = guard.fixed
            continue
        worst = {corner_of(trial.user_attrs["worst"][guard.label][0]) for trial in trials
                 if guard.label in trial.user_attrs.get("worst", {})}
        names = own_corners(guard, sizing)
        found[guard.label] = tuple(name for name in names if name in worst) or names
    return found


def explore(sets, sizing, number, position):
    """The one corner of each row outside its learnt set that a candidate also runs, {guard label:
    name or None}, drawn from the batch, the position and the guard's place alone, so that a resumed
    study runs the same one."""
    found = {}
    for order, guard in enumerate(sizing.guards):
        outside = [name for name in own_corners(guard, sizing) if name not in sets[guard.label]]
        if guard.fixed or not outside or not sizing.search.sets:
            found[guard.label] = None
            continue
        draw = int(np.random.SeedSequence([number, position, order]).generate_state(1)[0])
        found[guard.label] = outside[draw % len(outside)]
    return found


def plan_of(sets, sizing, number, position):
    """A candidate's corners: each guard's set and its explored corner, {guard label: names}."""
    extra = explore(sets, sizing, number, position)
    return {label: tuple(name for name in sizing.corners if name in names or name == extra[label])
            for label, names in sets.items()}


def complete(plan, sizing):
    """Whether a plan runs every guard at all of its row's corners."""
    return all(set(own_corners(guard, sizing)) <= set(plan[guard.label]) for guard in sizing.guards)


# Coordinate search

@dataclasses.dataclass
class State:
    point: dict
    value: float
    step: int
    kind: str
    ended: str | None = None


@dataclasses.dataclass
class Round:
    number: int
    index: int
    kind: str
    step: int
    points: list


def key(point):
    return tuple(sorted(point.items()))


def with_index(point, variable, index):
    moved = dict(point)
    moved[variable.name] = variable.value(index)
    return moved


def proposals(state, variables, bias, depth):
    """The points of the next round, each with its move: bias rounds lower the bias by 1 to depth
    grid steps, move rounds take each variable one step up and down in the file's order. A point off
    a variable's bounds is never proposed."""
    found = []
    if state.kind == "bias":
        variable = next(known for known in variables if known.name == bias)
        here = variable.index(state.point[variable.name])
        for steps in range(1, depth + 1):
            if here - steps >= 0:
                found.append((with_index(state.point, variable, here - steps), f"{variable.name} -{steps}"))
        return found
    for variable in variables:
        here = variable.index(state.point[variable.name])
        for sign in (1, -1):
            index = here + sign * state.step
            if 0 <= index < variable.count:
                found.append((with_index(state.point, variable, index), f"{variable.name} {sign * state.step:+d}"))
    return found


def advance(state, better, points, bias):
    """The state after a round: better is the round's best trial that lowers the objective, or None."""
    if better is not None:
        state.point, state.value = dict(better[0]), better[1]
    if state.kind == "bias":
        deepest = better is not None and points and key(better[0]) == key(points[-1][0])
        state.kind = "bias" if deepest else "move"
        return
    if better is not None:
        state.kind = "bias" if bias else "move"
    elif state.step > 1:
        state.step = max(1, state.step // 2)
    else:
        state.ended = "no move of one grid step lowers the objective inside every band"


def describe(kind, step, depth):
    """A round's kind in words."""
    if kind == "bias":
        return f"the bias down 1 to {depth} grid steps"
    return f"each variable {step} grid step{'s' if step > 1 else ''} up and down"


def replay(study, variables, search, first):
    """Replay the stored search from the sampler's best point: (next round to run or None, why the
    search ended or None, one line a round done)."""
    done = drivers.evaluated(study)
    start = drivers.best(study, before=first)
    if start is None:
        return None, "the sampler left no feasible point run at every search corner to start from", []
    state = State(drivers.point_of(variables, start.params), start.value, search.start,
                  "bias" if search.bias else "move")
    seen = {key(drivers.point_of(variables, trial.params)) for place, trial in done.items() if place[0] < first}
    used, number, index, lines = 0, first, 0, []
    while True:
        if state.ended:
            return None, state.ended, lines
        if used >= search.points:
            return None, f"the search's budget of {search.points} points is spent", lines
        points = [(point, move) for point, move in proposals(state, variables, search.bias, search.depth)
                  if key(point) not in seen]
        points = points[:search.points - used]
        if not points:
            lines.append(f"no point of a {describe(state.kind, state.step, search.depth)} to ask: each lies past a "
                         "bound or was evaluated before")
            advance(state, None, points, search.bias)
            continue
        stored = {place[1]: trial for place, trial in done.items() if place[0] == number}
        for position, trial in stored.items():
            if position >= len(points) or key(drivers.point_of(variables, trial.params)) != key(points[position][0]):
                raise drivers.StudyError(f"stored trial {trial.number} at search batch {number} holds "
                                         f"{trial.params}, not the search's point; the study was made by another "
                                         "run")
        if len(stored) < len(points):
            return Round(number, index, state.kind, state.step, points), None, lines
        better = [(trial.value, position) for position, trial in stored.items()
                  if drivers.taken(trial) and trial.value < state.value]
        found = None
        if better:
            value, position = min(better)
            found = (points[position][0], value)
            lines.append(f"search round {index} ({describe(state.kind, state.step, search.depth)}, {len(points)} "
                         f"points): {points[position][1]} lowers the objective to {value:.4g}")
        else:
            lines.append(f"search round {index} ({describe(state.kind, state.step, search.depth)}, {len(points)} "
                         "points): no move lowers the objective inside every band")
        advance(state, found, points, search.bias)
        seen.update(key(point) for point, _ in points)
        used += len(points)
        number += 1
        index += 1


def run(study, variables, search, first, evaluate, on_batch=None, on_round=None):
    """Run or resume the coordinate search as trials of the study from batch number first on.

    Returns why it ended and one line a round."""
    passive = optuna.samplers.RandomSampler(seed=0)
    drivers.recover(study)
    while True:
        found, ended, lines = replay(study, variables, search, first)
        if on_round:
            on_round(lines, found)
        if found is None:
            return ended, lines
        done = drivers.evaluated(study)
        asked = [drivers.ask(study, variables, (found.number, position), passive, point,
                             {"phase": "search", "round": found.index, "move": move})
                 for position, (point, move) in enumerate(found.points) if (found.number, position) not in done]
        drivers.score(study, variables, found.number, asked, evaluate, on_batch)


# Reports of stored studies

def sampler_best(study):
    """The best point that the sampler alone left: the best of the trials before the search's first
    batch (of every trial when the study has no search trial)."""
    batches = [place[0] for place, trial in drivers.history(study) if trial.user_attrs.get("phase") == "search"]
    return drivers.best(study, before=min(batches) if batches else None)


def spread(values):
    """The spread of end points: the greatest less the least, as a fraction of the least."""
    if len(values) < 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                              for value in values):
        raise ValueError(f"a spread needs two or more positive end points, not {values!r}")
    return (max(values) - min(values)) / min(values)


def first_difference(one, other):
    """The first place at which two studies' histories ((place, trial) in place order) hold another
    place or point, or None when the shorter is a prefix of the longer."""
    for (place, trial), (other_place, other_trial) in zip(one, other):
        if place != other_place or trial.params != other_trial.params:
            return place
    return None
