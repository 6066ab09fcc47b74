"""Sizing file reader and candidate scores"""

import dataclasses
import math
import tomllib
from pathlib import Path

from . import estimate, evaluate, measures, render, runner, sizes, spec

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "pixel_tile.toml"
SAMPLERS = ("tpe", "random", "de")
TOP_KEYS = {"spec", "sizes", "benches", "corners", "objective", "study", "variable", "guard", "twin", "search"}


class SizingError(ValueError):
    """A sizing file or a candidate that can't be used."""


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    least: float
    most: float
    step: float

    @property
    def count(self):
        """The number of grid values from least to most."""
        return int(round((self.most - self.least) / self.step)) + 1

    def value(self, index):
        return round(self.least + self.step * index, 6)

    def index(self, value):
        """The grid index of a value, or None when it is off the grid or out of bounds."""
        steps = (value - self.least) / self.step
        if abs(steps - round(steps)) > 1e-6 or round(steps) < 0 or round(steps) >= self.count:
            return None
        return int(round(steps))


@dataclasses.dataclass(frozen=True)
class Guard:
    """A guard band on one row at some of its conditions; band is a fraction of the limit.

    fixed, when given, names the corners where the search runs the row instead of its learnt set."""
    row: spec.Row
    at: tuple
    band: float
    fixed: tuple | None = None

    @property
    def label(self):
        return " ".join([self.row.name] + [f"{key}={value}" for key, value in self.at])

    def covers(self, conditions):
        return all(conditions.get(key) == value for key, value in self.at)

    @property
    def estimated(self):
        """Whether the row takes a statistic over mismatch samples, which the search estimates."""
        return self.row.samples is not None

    def limits(self):
        """The row's limits moved inward by the band: (least, most)."""
        least = self.row.least + self.band * abs(self.row.least) if self.row.least is not None else None
        most = self.row.most - self.band * abs(self.row.most) if self.row.most is not None else None
        return least, most

    def margin(self, value):
        """Margin of a figure to the banded limits as a fraction of the row's limit, negative past it."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"guard {self.label}: {value!r} is not a finite number")
        least, most = self.limits()
        found = []
        if least is not None:
            found.append((value - least) / (abs(self.row.least) or 1.0))
        if most is not None:
            found.append((most - value) / (abs(self.row.most) or 1.0))
        return min(found)


@dataclasses.dataclass(frozen=True)
class Twin:
    variable: str
    factor: float
    rows: tuple
    corners: tuple


@dataclasses.dataclass(frozen=True)
class Study:
    name: str
    sampler: str
    seed: int
    trials: int
    batch: int


@dataclasses.dataclass(frozen=True)
class Search:
    """The coordinate search after the sampler and the search corners.

    points: the search's budget of evaluations; bias: the variable searched down after each kept
    move (None for none); start: the first moves' size in grid steps; sets: whether each row runs at
    its own learnt corners (True) or every candidate at every search corner (False); depth: the
    grid steps down that one round of the bias tries, one point each."""
    points: int
    bias: str | None
    start: int
    sets: bool = True
    depth: int = 4

    def settings(self, guards):
        return {"bias": self.bias, "start": self.start, "sets": self.sets, "depth": self.depth,
                "fixed": {guard.label: list(guard.fixed) for guard in guards if guard.fixed}}


@dataclasses.dataclass
class Sizing:
    path: Path
    limits: Path
    sizes_path: Path
    base: dict
    variables: tuple
    guards: tuple
    objective: spec.Row
    corners: dict
    benches: tuple
    twin: Twin | None
    study: Study
    left: tuple
    search: Search | None = None

    def estimated_rows(self):
        """The guarded rows with samples, each once, in the guards' order."""
        return list(dict.fromkeys(guard.row for guard in self.guards if guard.estimated))

    def all_corners(self):
        """Every guard at all of its row's search corners: {guard label: corner names}."""
        return {guard.label: tuple(name for name in self.corners if not guard.row.corners or name in guard.row.corners)
                for guard in self.guards}

    def objective_corners(self, plan):
        """The objective's corners under a plan: those of the guards on its row."""
        names = {name for guard in self.guards if guard.row is self.objective for name in plan[guard.label]}
        return [name for name in self.corners if name in names]

    def jobs(self, plan=None):
        """Each guard's jobs at its corners in plan ({guard label: corner names}, every search corner
        when None), the objective's and every job once; the rows with samples are estimated apart
        (sweep_sizer.estimate)."""
        plan = plan or self.all_corners()
        found = {}
        for guard in self.guards:
            if guard.estimated:
                continue
            names = [name for name in (guard.row.corners or self.corners)
                     if name in self.corners and name in plan[guard.label]]
            found[guard] = [runner.job(guard.row.bench, self.corners[name], conditions)
                            for name in names for conditions in guard.row.conditions() if guard.covers(conditions)]
        chosen = self.objective_corners(plan)
        objective = [runner.job(self.objective.bench, self.corners[name], conditions)
                     for name in (self.objective.corners or self.corners) if name in chosen
                     for conditions in self.objective.conditions()]
        unique = list(dict.fromkeys([entry for entries in found.values() for entry in entries] + objective))
        return found, objective, unique

    def estimate_runs(self, plan=None):
        """The estimated rows' bench runs under a plan: the set of sweep_sizer.estimate.second_jobs
        at each estimated guard's corners and conditions."""
        plan = plan or self.all_corners()
        return {entry for guard in self.guards if guard.estimated
                for entry in estimate.second_jobs(guard.row, self.corners, plan[guard.label])
                if guard.covers(dict(entry.conditions))}

    def twin_jobs(self, corners=None):
        """The twin's bench runs of its rows without samples; those with samples are estimated apart."""
        names = corners or self.twin.corners
        return list(dict.fromkeys(runner.job(row.bench, self.corners[name], conditions)
                                  for row in self.twin.rows if row.samples is None
                                  for name in names if name in (row.corners or self.corners)
                                  for conditions in row.conditions()))

    def point_of(self, values):
        """A candidate's point on the grid from its values; raises for a value off its grid or bounds."""
        point = {}
        for variable in self.variables:
            if variable.name not in values:
                raise SizingError(f"candidate has no value for {variable.name}")
            value = values[variable.name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"candidate's {variable.name} is not a number: {value!r}")
            index = variable.index(value)
            if index is None:
                raise SizingError(f"candidate's {variable.name} = {value} is off its grid ({variable.least:g} to "
                                  f"{variable.most:g} in steps of {variable.step:g})")
            point[variable.name] = variable.value(index)
        unknown = sorted(set(values) - {variable.name for variable in self.variables})
        if unknown:
            raise SizingError(f"candidate sets {unknown[0]}, which is not a variable of {self.path}")
        return point

    def table(self, point):
        return runner.candidate(self.base, self.point_of(point))

    def twin_table(self, point):
        point = self.point_of(point)
        twin = dict(point)
        twin[self.twin.variable] = round(point[self.twin.variable] * self.twin.factor, 6)
        return runner.candidate(self.base, twin)


def _number(entry, key, where, integer=False):
    if key not in entry:
        raise SizingError(f"{where} has no {key}")
    value = entry[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is not a {'whole ' if integer else ''}number: {value!r}")
    return value


def _bounds(name, section):
    """The least and greatest value that the sizes reader takes for a key."""
    least = sizes.SECTIONS[section][name]
    most = sizes.PIXEL_MOST.get(name) if section == "pixel" else None
    if most is None and section != "operating":
        most = sizes.MOS_MAX_L_UM if name.endswith("_l") else sizes.MOS_MAX_UM
    return least, most


def _variables(entries, base, where):
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{where} names no [[variable]]")
    found = []
    for n, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SizingError(f"{where}: variable {n + 1} has no name")
        name = entry["name"]
        here = f"{where}: variable {name}"
        sections = [section for section, table in base.items() if isinstance(table, dict) and name in table]
        if not sections or sections[0] not in sizes.SECTIONS or name in render.STRUCTURE_KEYS:
            raise SizingError(f"{here} is not a size that the sizes file knows")
        least, most, step = (_number(entry, key, here) for key in ("least", "most", "step"))
        if step <= 0 or least > most:
            raise SizingError(f"{here}: needs least <= most and a positive step")
        reader_least, reader_most = _bounds(name, sections[0])
        if reader_least is not None and least < reader_least - 1e-9:
            raise SizingError(f"{here}: least {least:g} is below the sizes reader's {reader_least:g}")
        if reader_most is not None and most > reader_most + 1e-9:
            raise SizingError(f"{here}: most {most:g} is beyond the sizes reader's {reader_most:g}")
        steps = (most - least) / step
        if abs(steps - round(steps)) > 1e-6:
            raise SizingError(f"{here}: most {most:g} is not on the grid from {least:g} in steps of {step:g}")
        if sections[0] != "operating":
            for value in (least, step):
                if abs(value / sizes.GRID_UM - round(value / sizes.GRID_UM)) > 1e-6:
                    raise SizingError(f"{here}: {value:g} is off the {sizes.GRID_UM} um layout grid")
        if any(known.name == name for known in found):
            raise SizingError(f"{here} is given twice")
        found.append(Variable(name, float(least), float(most), float(step)))
    return tuple(found)


def _guards(entries, runnable, corners, where):
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{where} names no [[guard]]")
    by_name = {row.name: row for row in runnable}
    found = []
    for n, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("row"), str):
            raise SizingError(f"{where}: guard {n + 1} has no row")
        here = f"{where}: guard on {entry['row']}"
        if entry["row"] not in by_name:
            raise SizingError(f"{here}: not a binding row with a bench in the specification")
        row = by_name[entry["row"]]
        band = _number(entry, "band", here)
        if not 0 <= band < 1:
            raise SizingError(f"{here}: band {band} is not a fraction from 0 to below 1")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SizingError(f"{here}: 'at' is not a table")
        fixed = entry.get("search_corners")
        if fixed is not None:
            if not isinstance(fixed, list) or not fixed or not all(isinstance(name, str) for name in fixed):
                raise SizingError(f"{here}: search_corners is not a list of corner names")
            if any(name not in corners for name in fixed):
                raise SizingError(f"{here}: search_corners names {[n for n in fixed if n not in corners][0]}, "
                                  "which is not a search corner")
            if row.samples is not None:
                raise SizingError(f"{here}: a row with samples is searched at its learnt corners, not fixed ones")
            fixed = tuple(name for name in corners if name in fixed)
        unknown = sorted(set(entry) - {"row", "band", "at", "search_corners"})
        if unknown:
            raise SizingError(f"{here}: unknown key {unknown[0]}")
        found.append(Guard(row, tuple(sorted(at.items())), float(band), fixed))

    # Require each row's conditions to be guarded exactly once
    for row in runnable:
        for conditions in row.conditions():
            count = sum(1 for guard in found if guard.row is row and guard.covers(conditions))
            text = ", ".join(f"{key}={value}" for key, value in sorted(conditions.items()))
            if count != 1:
                raise SizingError(f"{where}: row {row.name} at {text or 'its conditions'} has {count} guards, "
                                  "not exactly one")
    return tuple(found)


def load(path=SIZING):
    """Read and check a sizing file against the specification and the sizes file that it names."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a readable TOML file: {error}") from None
    where = str(path)
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise SizingError(f"{where}: unknown key {unknown[0]}")
    for key in ("spec", "sizes"):
        if not isinstance(data.get(key), str):
            raise SizingError(f"{where} names no {key} file")
    limits = ROOT / data["spec"]
    sizes_path = ROOT / data["sizes"]
    try:
        base = sizes.load(sizes_path)
        all_corners = spec.corners(limits)
        rows = spec.rows(limits)
    except (sizes.SizesError, spec.SpecError) as error:
        raise SizingError(str(error)) from None

    # Search corners and benches
    names = data.get("corners")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise SizingError(f"{where}: corners is not a list of corner names")
    missing = [name for name in names if name not in all_corners]
    if missing:
        raise SizingError(f"{where}: unknown corner {missing[0]}")
    corners = {name: all_corners[name] for name in names}
    benches = data.get("benches")
    if not isinstance(benches, list) or not benches or not all(isinstance(name, str) for name in benches):
        raise SizingError(f"{where}: benches is not a list of bench names")
    runnable, left = evaluate.binding_rows(rows)
    searched = [row for row in runnable if row.bench in benches]
    left = list(left) + [(row, f"its bench {row.bench} is not searched") for row in runnable if row.bench not in benches]
    for name in benches:
        if not any(row.bench == name for row in runnable):
            raise SizingError(f"{where}: bench {name} serves no binding row")

    # Rows with samples that a guard names are searched through their estimate
    guarded = {entry.get("row") for entry in data.get("guard") or [] if isinstance(entry, dict)}
    estimated = []
    for row, reason in list(left):
        if row.samples is None or row.name not in guarded:
            continue
        ok, why = estimate.estimable(row)
        if not ok:
            raise SizingError(f"{where}: guard on {row.name}: a statistic over {row.samples} samples that the "
                              f"search can't estimate: {why}")
        if row.bench not in benches:
            raise SizingError(f"{where}: guard on {row.name}: its bench {row.bench} is not searched")
        if not estimate.row_corners(row, corners):
            raise SizingError(f"{where}: guard on {row.name}: none of its corners {', '.join(row.corners)} is "
                              "searched")
        estimated.append(row)
        left.remove((row, reason))

    variables = _variables(data.get("variable"), base, where)
    guards = _guards(data.get("guard"), searched + estimated, corners, where)

    # Objective
    objective = data.get("objective")
    if not isinstance(objective, dict) or not isinstance(objective.get("row"), str):
        raise SizingError(f"{where}: objective names no row")
    matches = [row for row in searched if row.name == objective["row"]]
    if not matches or matches[0].most is None or len(matches[0].conditions()) != 1:
        raise SizingError(f"{where}: objective row {objective['row']} is not a searched row with a maximum "
                          "at one set of conditions")

    # Twin
    twin = None
    if "twin" in data:
        entry = data["twin"]
        here = f"{where}: twin"
        if not isinstance(entry, dict):
            raise SizingError(f"{here} is not a table")
        variable = [known for known in variables if known.name == entry.get("variable")]
        if not variable:
            raise SizingError(f"{here}: variable {entry.get('variable')!r} is not a design variable")
        factor = _number(entry, "factor", here)
        names = entry.get("rows")
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise SizingError(f"{here}: rows must be a list of row names")
        rows_named = []
        for name in names:
            found = [row for row in searched + estimated if row.name == name]
            if not found:
                raise SizingError(f"{here}: row {name!r} is not a searched row")
            rows_named.append(found[0])
        twin_corners = entry.get("corners")
        if not isinstance(twin_corners, list) or not twin_corners or any(name not in corners for name in twin_corners):
            raise SizingError(f"{here}: corners must be a list of search corners")
        least, _ = _bounds(variable[0].name, "pixel" if variable[0].name in sizes.PIXEL_KEYS else "column")
        for value in (variable[0].least, variable[0].step):
            scaled = value * factor
            if abs(scaled / sizes.GRID_UM - round(scaled / sizes.GRID_UM)) > 1e-6:
                raise SizingError(f"{here}: {value:g} times {factor:g} is off the {sizes.GRID_UM} um layout grid")
        if variable[0].least * factor < least - 1e-9:
            raise SizingError(f"{here}: the least {variable[0].name} times {factor:g} is below the sizes "
                              f"reader's {least:g}, so the twin could not be built")
        twin = Twin(variable[0].name, float(factor), tuple(rows_named), tuple(twin_corners))

    # Study defaults
    entry = data.get("study")
    if not isinstance(entry, dict):
        raise SizingError(f"{where} has no [study] table")
    here = f"{where}: study"
    if not isinstance(entry.get("name"), str) or not entry["name"]:
        raise SizingError(f"{here} has no name")
    if entry.get("sampler") not in SAMPLERS:
        raise SizingError(f"{here}: sampler must be one of {', '.join(SAMPLERS)}")
    study = Study(entry["name"], entry["sampler"], _number(entry, "seed", here, True),
                  _number(entry, "trials", here, True), _number(entry, "batch", here, True))
    if study.trials < 1 or study.batch < 1:
        raise SizingError(f"{here}: trials and batch must be at least 1")
    search = _search(data.get("search"), variables, where)
    return Sizing(path, limits, sizes_path, base, variables, guards, matches[0], corners, tuple(benches),
                  twin, study, tuple(left), search)


def _search(entry, variables, where):
    """The [search] table: the coordinate search's budget, its bias variable and first step."""
    here = f"{where}: search"
    if entry is None:
        raise SizingError(f"{where} has no [search] table")
    if not isinstance(entry, dict):
        raise SizingError(f"{here} is not a table")
    unknown = sorted(set(entry) - {"points", "bias", "start", "sets", "depth"})
    if unknown:
        raise SizingError(f"{here}: unknown key {unknown[0]}")
    points = _number(entry, "points", here, True)
    start = _number(entry, "start", here, True)
    depth = _number(entry, "depth", here, True)
    if points < 0 or start < 1 or depth < 1:
        raise SizingError(f"{here}: points must be 0 or more, and start and depth at least 1")
    bias = entry.get("bias")
    if bias is not None and not any(variable.name == bias for variable in variables):
        raise SizingError(f"{here}: bias {bias!r} is not a design variable")
    sets = entry.get("sets", True)
    if not isinstance(sets, bool):
        raise SizingError(f"{here}: sets is not true or false")
    return Search(points, bias, start, sets, depth)


@dataclasses.dataclass
class Score:
    """A candidate's guarded margins and objective, or the reason it has none."""
    objective: float | None = None
    margins: dict = dataclasses.field(default_factory=dict)
    worst: dict = dataclasses.field(default_factory=dict)
    reason: str | None = None
    extra: dict = dataclasses.field(default_factory=dict)

    @property
    def ok(self):
        return self.reason is None

    @property
    def feasible(self):
        return self.ok and all(margin >= 0 for margin in self.margins.values())


def score(sizing, outcomes, index, estimated=None, plan=None):
    """A candidate's score from the runner's outcomes {job: [Outcome, ...]} and, for the rows with
    samples, its estimates {row name: {point label: figure}} from sweep_sizer.estimate.run, each guard
    taken at its corners in plan ({guard label: corner names}, every search corner when None)."""
    plan = plan or sizing.all_corners()
    guard_jobs, objective_jobs, _ = sizing.jobs(plan)
    result = Score()
    estimated = estimated or {}
    if any(guard.estimated for guard in sizing.guards) and "reason" in estimated:
        return Score(reason=estimated["reason"])

    def figure_of(row, entry):
        outcome = outcomes[entry][index]
        label = evaluate.point_label(entry)
        value = evaluate.row_figure(row, outcome)
        if value is None:
            raise SizingError(f"{row.name} at {label}: "
                              f"{outcome.reason or f'the {row.bench} bench gave no figure {row.figure}'}")
        return label, value

    def estimates_of(guard):
        given = estimated.get(guard.row.name, {})
        figures = {}
        for entry in estimate.second_jobs(guard.row, sizing.corners, plan[guard.label]):
            if guard.covers(dict(entry.conditions)):
                label = evaluate.point_label(entry)
                if label not in given:
                    raise SizingError(f"{guard.row.name} at {label}: no estimate")
                figures[label] = given[label]
        return figures

    try:
        for guard in sizing.guards:
            figures = (estimates_of(guard) if guard.estimated
                       else dict(figure_of(guard.row, entry) for entry in guard_jobs[guard]))
            label, margin = measures.worst_of({label: guard.margin(value) for label, value in figures.items()}, "min")
            result.margins[guard.label] = margin
            result.worst[guard.label] = (label, figures[label])
        figures = dict(figure_of(sizing.objective, entry) for entry in objective_jobs)
        result.objective = spec.worst(sizing.objective, figures)[1]
    except (SizingError, spec.SpecError, measures.MeasureError) as error:
        return Score(reason=str(error))
    return result
