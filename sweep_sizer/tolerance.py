"""Bench tolerances against a tight reference"""

import concurrent.futures
import dataclasses
import math
import re
from pathlib import Path

from . import decks, evaluate, measures, runner, spec

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OPTIONS = ("reltol", "abstol", "vntol")
STEPS = ("tstep", "tmax")


class ToleranceError(measures.MeasureError):
    """A setting, a figure or a comparison that can't be used."""


@dataclasses.dataclass(frozen=True)
class Tolerance:
    """How far a figure may move from its tight reference: relative (a fraction) or absolute (the figure's unit)."""
    figure: str
    amount: float
    relative: bool
    unit: str = ""

    def change(self, reference, value):
        """The figure's change from the reference, as a fraction of it or in its unit."""
        for what, number in (("reference", reference), ("value", value)):
            if not measures.finite_number(number):
                raise ToleranceError(f"{self.figure}: the {what} {number!r} is not a finite number")
        if self.relative:
            if reference == 0:
                raise ToleranceError(f"{self.figure}: a relative change from a reference of zero")
            return (value - reference) / abs(reference)
        return value - reference

    def text(self):
        return f"{self.amount:.2%}" if self.relative else f"{self.amount * 1e3:g} m{self.unit}"


TOLERANCES = {
    "transfer": [Tolerance("sf_gain", 0.005, True), Tolerance("swing", 2e-3, False, "V")]
    + [Tolerance(f"reset_level_col{c}", 1e-3, False, "V") for c in range(4)],
    "settle": [Tolerance("settle_time", 0.01, True)],
    "supply": [Tolerance("column_current", 0.005, True)],
}

# The tight absolute tolerances of every reference
TIGHT = {"abstol": "1e-14", "vntol": "1e-8"}

# Tight references: the earlier transfer bench's dc sweep with a second tile, and the settle and
# supply benches at their earlier options, 2 ns steps and 6 us reads
REFERENCE = {
    "transfer": (BENCHES / "reference" / "transfer.sp", {}),
    "settle": (BENCHES / "settle.sp", {"reltol": "1e-5", **TIGHT, "tstep": "0.5n", "tmax": "2n", "tread": "6u"}),
    "supply": (BENCHES / "supply.sp", {"reltol": "1e-5", **TIGHT, "tstep": "0.5n", "tmax": "2n"}),
}


# Settings

def with_settings(text, settings, base=BENCHES):
    """A bench deck with some of its options, its .tran steps and its .params set anew.

    reltol, abstol and vntol change the .option line, tstep and tmax the .tran line's first and last
    values, and any other name a .param. Each must be found exactly once. Includes are given whole
    paths from base, the folder of the deck, so that the copy can be run from anywhere."""
    for name, value in settings.items():
        if not re.fullmatch(r"[0-9.eE+-]+[a-zA-Z]*", str(value)):
            raise ToleranceError(f"setting {name} = {value!r} is not a number")
        if name in OPTIONS:
            pattern = rf"(?im)^(\.option\b.*?\b{name}\s*=\s*)(\S+)"
        elif name in STEPS:
            part = 2 if name == "tstep" else 4
            pattern = r"(?im)^(\.tran\s+)(\S+)([ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$"
            found = re.findall(pattern, text)
            if len(found) != 1:
                raise ToleranceError(f"setting {name}: {len(found)} .tran lines of four values")
            text = re.sub(pattern, lambda m: "".join(value if k == part else m.group(k) for k in range(1, 5)),
                          text)
            continue
        else:
            pattern = rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)"
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise ToleranceError(f"setting {name}: found {len(found)} times in the deck, not once")
        text = re.sub(pattern, lambda m: m.group(1) + str(value), text)
    base = Path(base)
    return re.sub(r"(?im)^(\.include\s+)(\S+)[ \t]*$", lambda m: m.group(1) + str((base / m.group(2)).resolve()), text)


def setting_text(settings):
    return " ".join(f"{name}={value}" for name, value in settings.items()) or "as written"


# Points

def bench_points(bench, limits=decks.LIMITS):
    """Each (corner, conditions) at which the specification's binding rows hold a bench, in order."""
    rows, _ = evaluate.binding_rows(spec.rows(limits))
    jobs = evaluate.row_jobs([row for row in rows if row.bench == bench], spec.corners(limits))
    found = list(dict.fromkeys((job.corner, job.conditions) for entries in jobs.values() for job in entries))
    if not found:
        raise ToleranceError(f"no binding row holds the {bench} bench")
    return found


def point_label(point):
    corner, conditions = point
    return " ".join([corner.name] + [f"{key}={value}" for key, value in conditions])


@dataclasses.dataclass
class Run:
    """One deck at its points: each point's figures, and ngspice's CPU seconds and Newton iterations in all."""
    figures: dict
    seconds: float
    iterations: int


def run_points(bench, text, points, cells, work, pool, build=ROOT / "build"):
    """Start a bench deck's text at every point; returns a function that waits and gives the Run.

    cells are the netlists that every run includes, the schematic's or the extracted tile."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{bench}.sp"
    deck.write_text(text)

    def one(point):
        corner, conditions = point
        folder = work / point_label(point).replace(" ", "_").replace("=", "_")
        point_text = with_rusage(decks.deck_text(deck, corner, cells, dict(conditions), build))
        output, seconds = decks.run_timed(point_text, folder, bench)
        figures = measures.BENCHES[bench](folder)
        return point_label(point), figures, seconds, solver_counts(output)["iterations"]

    futures = [pool.submit(one, point) for point in points]

    def result():
        found = [future.result() for future in futures]
        return Run({label: figures for label, figures, _, _ in found}, sum(item[2] for item in found),
                   int(sum(item[3] for item in found)))
    return result


# Comparison

@dataclasses.dataclass
class Change:
    """A figure's greatest change from its reference over the points, against its tolerance."""
    tolerance: Tolerance
    point: str
    reference: float
    value: float
    change: float

    @property
    def held(self):
        return abs(self.change) <= self.tolerance.amount

    def text(self):
        if self.tolerance.relative:
            return f"{self.change:+.3%}"
        return f"{self.change * 1e3:+.3f} m{self.tolerance.unit}"


def compare(bench, reference, candidate):
    """Each figure's greatest change over the points, from reference to candidate ({point: {figure: value}}).

    Both must hold the same points and every figure at each. The greatest is the largest change
    against the tolerance, the first point in the reference's order on a tie."""
    if bench not in TOLERANCES:
        raise ToleranceError(f"no tolerances for bench {bench!r}")
    if not reference:
        raise ToleranceError(f"the {bench} reference has no point")
    if set(reference) != set(candidate):
        missing = sorted(set(reference) ^ set(candidate))
        raise ToleranceError(f"the {bench} runs differ in their points: {', '.join(missing)}")
    found = []
    for tolerance in TOLERANCES[bench]:
        changes = {}
        for point in reference:
            values = []
            for what, figures in (("reference", reference[point]), ("candidate", candidate[point])):
                if tolerance.figure not in figures:
                    raise ToleranceError(f"the {bench} {what} gives no {tolerance.figure} at {point}")
                values.append(figures[tolerance.figure])
            changes[point] = (tolerance.change(*values), values)
        point, _ = measures.worst_of({key: abs(change) / tolerance.amount for key, (change, _) in changes.items()},
                                     "max")
        change, (before, after) = changes[point]
        found.append(Change(tolerance, point, before, after, change))
    return found


def held(changes):
    """True when every change is within its tolerance."""
    if not changes:
        raise ToleranceError("no change to judge")
    return all(change.held for change in changes)


def ranked(results):
    """The names of the settings whose figures all hold, from {name: (cost, changes)}, cheapest first.

    The cost is a positive count, such as ngspice's Newton iterations, which unlike CPU seconds is
    the same in every run. Settings of equal cost keep their order."""
    passing = {name: cost for name, (cost, changes) in results.items() if held(changes)}
    for name, cost in passing.items():
        if not (measures.finite_number(cost) and cost > 0):
            raise ToleranceError(f"setting {name}: a cost of {cost!r}")
    return sorted(passing, key=lambda name: passing[name])


def cheapest(results):
    """The name of the cheapest setting whose figures all hold, or None."""
    found = ranked(results)
    return found[0] if found else None


# Drawn candidates

def drawn_figures(bench, text, tables, points, work, workers=None):
    """A deck text run by the batch runner for several sizes tables at the points.

    Returns each point and candidate's figures and the reasons of those that failed, by label."""
    work = Path(work)
    deck = work / "deck" / f"{bench}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    jobs = {runner.job(str(deck), corner, dict(conditions)): (corner, conditions) for corner, conditions in points}
    outcomes = runner.run_batch(tables, list(jobs), work / "runs", workers=workers, keep_files=False)
    figures, failed = {}, {}
    for job, point in jobs.items():
        for index, outcome in enumerate(outcomes[job]):
            label = f"{point_label(point)} candidate {index}"
            if outcome.ok:
                figures[label] = outcome.figures
            else:
                failed[label] = outcome.reason
    return figures, failed


def judge_drawn(bench, reference, candidate):
    """Changes over the drawn candidates' points that both runs measured, and the points that only one
    of them could measure. Points that neither measured are left out."""
    (reference_figures, reference_failed), (figures, failed) = reference, candidate
    apart = sorted(set(reference_failed) ^ set(failed))
    both = [label for label in reference_figures if label in figures]
    if not both:
        raise ToleranceError(f"no drawn candidate of the {bench} bench was measured by both runs")
    changes = compare(bench, {label: reference_figures[label] for label in both},
                      {label: figures[label] for label in both})
    return changes, apart


# Solver counts

COUNTS = {"iterations": r"Total iterations\s*=\s*(\S+)", "reorder_seconds": r"Matrix reorder time\s*=\s*(\S+)",
          "analysis_seconds": r"Total analysis time \(seconds\)\s*=\s*(\S+)"}


def with_rusage(text):
    """A deck whose control block ends by printing ngspice's solver statistics."""
    replaced, count = re.subn(r"(?im)^\.endc\s*$", "rusage all\n.endc", text)
    if count != 1:
        raise ToleranceError(f"{count} control blocks in the deck, not one")
    return replaced


def solver_counts(output):
    """Iterations, reorder seconds and analysis seconds from the output of a deck run with_rusage."""
    found = {}
    for name, pattern in COUNTS.items():
        values = re.findall(pattern, output)
        if len(values) != 1:
            raise ToleranceError(f"ngspice printed {len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ToleranceError(f"{name} is not a number: {values[0]!r}") from None
        if not (math.isfinite(found[name]) and found[name] >= 0):
            raise ToleranceError(f"{name} is {found[name]!r}")
    return found


def pool(workers=None):
    return concurrent.futures.ThreadPoolExecutor(max_workers=workers or decks.workers())
