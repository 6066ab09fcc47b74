"""Optuna and SciPy drivers with stored, resumable studies"""

import math
import os
import socket
import warnings
from pathlib import Path

import numpy as np
import optuna
from optuna.distributions import FloatDistribution
from optuna.trial import TrialState
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from .sizing import SizingError

# Energies that rank every feasible candidate ahead of every infeasible one, and a failed run last
INFEASIBLE = 1e3
FAILED = 1e6
SETTINGS = ("sampler", "seed", "batch", "space", "corners", "search")

optuna.logging.set_verbosity(optuna.logging.WARNING)
warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)


class StudyError(RuntimeError):
    """A stored study that can't be run or resumed."""


def storage_url(text):
    """An Optuna storage URL from a URL or the path of an SQLite file."""
    if "://" in text:
        return text
    path = Path(text).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{path}"


def space(variables):
    return {variable.name: FloatDistribution(variable.least, variable.most, step=variable.step)
            for variable in variables}


def worker_id(pid=None):
    """The host, process and its start time, so that a reused process number is told apart."""
    pid = pid or os.getpid()
    return f"{socket.gethostname()}:{pid}:{start_time(pid)}"


def start_time(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    return text.rsplit(")", 1)[1].split()[19]


def gone(worker):
    """Whether the process that a worker names has ended; None when it ran on another host."""
    host, _, rest = worker.partition(":")
    pid, _, started = rest.partition(":")
    if host != socket.gethostname():
        return None
    if not pid.isdigit():
        return True
    return str(start_time(int(pid))) != started


def sampler_seed(seed, batch, position):
    return int(np.random.SeedSequence([seed, batch, position]).generate_state(1)[0])


def make_sampler(kind, seed, batch, position, startup):
    """A sampler seeded for one place in the study, so that a resumed study asks what an unbroken one does."""
    own = sampler_seed(seed, batch, position)
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=own, n_startup_trials=startup, multivariate=True,
                                          constant_liar=True)
    return optuna.samplers.RandomSampler(seed=own)


def open_study(storage, name, settings):
    """Create a study or load it, refusing one that was made with other settings."""
    try:
        study = optuna.create_study(study_name=name, storage=storage_url(storage), direction="minimize",
                                    load_if_exists=True)
    except Exception as error:
        raise StudyError(f"storage {storage} can't hold study {name}: {error}") from None
    stored = study.user_attrs
    if not stored:
        for key in SETTINGS:
            study.set_user_attr(key, settings.get(key))
    else:
        for key in SETTINGS:
            if stored.get(key) != settings.get(key):
                raise StudyError(f"study {name} in {storage} was made with {key} = {stored.get(key)!r}, "
                                 f"not {settings.get(key)!r}; give another study name")
    return study


def killed(trial):
    return trial.state == TrialState.FAIL and trial.user_attrs.get("killed", False)


def evaluated(study):
    """Trials that were evaluated, by (batch, position)."""
    found = {}
    for trial in study.get_trials(deepcopy=False):
        if trial.state in (TrialState.COMPLETE, TrialState.FAIL) and not killed(trial) and "batch" in trial.user_attrs:
            found[(trial.user_attrs["batch"], trial.user_attrs["position"])] = trial
    return found


def recover(study, report=print):
    """Fail the trials that a process which has ended left running, and return their points by place.

    A trial with no worker was killed between its ask and its first attribute, so it is failed too."""
    again = {}
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        worker = trial.user_attrs.get("worker")
        ended = gone(worker) if worker else True
        if ended is None:
            report(f"trial {trial.number} is running on another host ({worker}) and is left as it is")
            continue
        if not ended:
            raise StudyError(f"trial {trial.number} is still running in process {worker}; stop it first")
        where = f"process {worker}" if worker else "a process that recorded no worker"
        storage = study._storage
        storage.set_trial_user_attr(trial._trial_id, "killed", True)
        storage.set_trial_user_attr(trial._trial_id, "reason", f"left running by {where}, which ended before the "
                                    "trial was told; its point is asked again")
        storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
        if "position" in trial.user_attrs and len(trial.params) == len(trial.distributions):
            again[(trial.user_attrs["batch"], trial.user_attrs["position"])] = dict(trial.params)
        report(f"trial {trial.number} was left running by {where}; marked failed and asked again")
    return again


def tell(study, trial, result):
    """Store a candidate's score in its trial."""
    if result.ok:
        for label, margin in sorted(result.margins.items()):
            trial.set_constraint(label, -margin)
        trial.set_user_attr("margins", result.margins)
        trial.set_user_attr("worst", {label: list(entry) for label, entry in result.worst.items()})
        trial.set_user_attr("feasible", result.feasible)
        for key, value in result.extra.items():
            trial.set_user_attr(key, value)
        study.tell(trial, result.objective)
    else:
        trial.set_user_attr("reason", result.reason)
        study.tell(trial, state=TrialState.FAIL)


def run_batches(study, variables, trials, batch, evaluate, choose, on_batch=None):
    """Ask, evaluate and tell batch after batch, resuming where the stored study stops.

    choose(batch, position) gives the sampler of one place or the point that it must be.
    evaluate(points, batch, positions) scores the points of the places not yet evaluated."""
    again = recover(study)
    done = evaluated(study)
    for number in range(math.ceil(trials / batch)):
        size = min(batch, trials - number * batch)
        places = [(number, position) for position in range(size) if (number, position) not in done]
        if not places:
            continue
        asked = []
        for place in places:
            sampler, fixed = choose(*place)
            asked.append(ask(study, variables, place, sampler, again.get(place, fixed), {"phase": "sampler"}))
        score(study, variables, number, asked, evaluate, on_batch)
    return study


def ask(study, variables, place, sampler, fixed=None, attributes=None):
    """Ask the trial of one place, at a fixed point when one is given, and record its place."""
    if fixed is not None:
        study.enqueue_trial(fixed)
    study.sampler = sampler
    trial = study.ask(space(variables))
    trial.set_user_attr("worker", worker_id())
    trial.set_user_attr("batch", place[0])
    trial.set_user_attr("position", place[1])
    for key, value in (attributes or {}).items():
        trial.set_user_attr(key, value)
    return trial


def score(study, variables, number, asked, evaluate, on_batch=None):
    """Evaluate the asked trials of one batch and tell the study their scores."""
    points = [point_of(variables, trial.params) for trial in asked]
    results = evaluate(points, number, [trial.user_attrs["position"] for trial in asked])
    if len(results) != len(points):
        raise StudyError(f"the evaluator gave {len(results)} scores for {len(points)} candidates")
    for trial, result in zip(asked, results):
        tell(study, trial, result)
    if on_batch:
        on_batch(study, number)


def point_of(variables, params):
    point = {}
    for variable in variables:
        index = variable.index(params[variable.name])
        if index is None:
            raise SizingError(f"the sampler asked {variable.name} = {params[variable.name]}, off its grid")
        point[variable.name] = variable.value(index)
    return point


def run_optuna(study, kind, seed, variables, trials, batch, evaluate, on_batch=None):
    """A study driven by Optuna's TPE or random sampler in batches by ask and tell."""
    return run_batches(study, variables, trials, batch, evaluate,
                       lambda number, position: (make_sampler(kind, seed, number, position, batch), None), on_batch)


def energy(trial):
    """DE's energy of a stored trial: its objective when feasible, a ranked penalty otherwise."""
    if trial.state != TrialState.COMPLETE:
        return FAILED
    excess = sum(max(0.0, -margin) for margin in trial.user_attrs["margins"].values())
    return trial.value if excess == 0 else INFEASIBLE * (1 + excess)


def run_de(study, seed, variables, trials, batch, evaluate, on_batch=None):
    """A study driven by SciPy's differential evolution, one generation a batch, on the variables' grids.

    DE runs from its seed every time; a generation that the stored study already holds is answered
    from it, so a resumed study evaluates only what is missing."""
    if trials % batch or trials // batch < 2:
        raise StudyError(f"differential evolution needs trials ({trials}) to be a multiple of two or more "
                         f"batches of {batch}")
    if batch < 5:
        raise StudyError("differential evolution needs a batch of at least 5")
    generation = [0]
    counts = np.array([variable.count for variable in variables])
    passive = optuna.samplers.RandomSampler(seed=seed)

    def energies(x):
        number = generation[0]
        generation[0] += 1
        points = [{variable.name: variable.value(int(round(x[k, s]))) for k, variable in enumerate(variables)}
                  for s in range(x.shape[1])]
        done = evaluated(study)
        for position, point in enumerate(points):
            stored = done.get((number, position))
            if stored is not None and point_of(variables, stored.params) != point:
                raise StudyError(f"stored trial {stored.number} at generation {number} holds {stored.params}, "
                                 f"not {point}; the study was made by another run")
        run_batches(study, variables, (number + 1) * batch, batch, evaluate,
                    lambda n, position: (passive, points[position]), on_batch)
        done = evaluated(study)
        return np.array([energy(done[(number, position)]) for position in range(len(points))])

    unit = qmc.LatinHypercube(d=len(variables), rng=np.random.default_rng(seed)).random(batch)
    init = np.floor(unit * counts)
    differential_evolution(energies, [(0, count - 1) for count in counts], integrality=[True] * len(variables),
                           vectorized=True, init=init, maxiter=trials // batch - 1, polish=False, tol=0, atol=0,
                           rng=seed, updating="deferred")
    return study


def run(study, kind, seed, variables, trials, batch, evaluate, on_batch=None):
    """Run or resume a study with the sampler that kind names."""
    if kind == "de":
        return run_de(study, seed, variables, trials, batch, evaluate, on_batch)
    if kind not in ("tpe", "random"):
        raise StudyError(f"unknown sampler {kind}")
    return run_optuna(study, kind, seed, variables, trials, batch, evaluate, on_batch)


def confirmed(trial):
    """Whether a trial ran at every search corner; a trial that records no corners ran at all of them."""
    return trial.user_attrs.get("confirmed", True)


def taken(trial):
    """Whether a trial can be the best point: feasible and confirmed at every search corner."""
    return trial.state == TrialState.COMPLETE and bool(trial.user_attrs.get("feasible")) and confirmed(trial)


def best(study, before=None):
    """The feasible trial of least objective that ran at every search corner, the earlier place on a
    tie, or None; with before, only of the batches before that number."""
    found = [(place, trial) for place, trial in evaluated(study).items()
             if taken(trial) and (before is None or place[0] < before)]
    return min(found, key=lambda entry: (entry[1].value, entry[0]))[1] if found else None


def history(study):
    """Evaluated trials in the order of their places: (place, trial)."""
    return sorted(evaluated(study).items())


def convergence(study):
    """The least objective of the trials that can be taken (feasible at every search corner) after
    each evaluation in place order, None until there is one."""
    curve, least = [], None
    for _, trial in history(study):
        if taken(trial):
            least = trial.value if least is None else min(least, trial.value)
        curve.append(least)
    return curve


def first_feasible(study):
    """The count of evaluations up to and with the first feasible one, or None."""
    for count, least in enumerate(convergence(study), 1):
        if least is not None:
            return count
    return None
