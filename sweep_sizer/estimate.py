"""The search's estimate of the rows with samples"""

import concurrent.futures
import copy

from . import decks, evaluate, runner

CURRENT_BENCH = "column_current"
RATIO = "column_left_ratio"

# Estimated rows: the slowest column's settling over samples comes from the column current, so
# the settle run at the current that three sigma leaves to the least column stands in for it
ESTIMATED = {("settle", "3sigma")}


class EstimateError(ValueError):
    """A candidate whose estimate can't be computed."""


def estimable(row):
    """Whether the search can estimate a row with samples, and why not when it can't."""
    if row.samples is None:
        return False, "it takes no mismatch samples"
    if (row.bench, row.statistic) not in ESTIMATED:
        return False, (f"no estimate of the {row.bench} bench's {row.statistic} over samples is built into the "
                       "search")
    if row.most is None:
        return False, "its estimate bounds a slowest figure, and the row has no maximum"
    return True, None


def row_corners(row, corners, names=None):
    """The row's corners that the search runs, and of those only the names given, when given."""
    return [name for name in row.corners or tuple(corners) if name in corners and (names is None or name in names)]


def current_job(corner):
    return runner.job(CURRENT_BENCH, corner, draws=True)


def first_jobs(rows, corners, names=None):
    """The column-current runs that the rows' estimates need, one a corner."""
    found = [current_job(corners[name]) for row in rows for name in row_corners(row, corners, names)]
    return list(dict.fromkeys(found))


def scaled(table, ratio):
    """A sizes table with its bias scaled by a fraction."""
    if not (isinstance(ratio, float) and 0 < ratio <= 1):
        raise EstimateError(f"the least column keeps {ratio!r} of the mean current, not a fraction above 0")
    found = copy.deepcopy(table)
    found["operating"]["ibias"] = round(found["operating"]["ibias"] * ratio, 6)
    return found


def ratio_of(outcome, corner):
    """The fraction of the mean column current that the column-current bench leaves at a corner."""
    if outcome is None or not outcome.ok:
        raise EstimateError(f"column current at {corner}: {outcome.reason if outcome else 'not run'}")
    value = outcome.figures.get(RATIO)
    if value is None:
        raise EstimateError(f"column current at {corner}: the bench gave no {RATIO}")
    return value


def second_jobs(row, corners, names=None):
    """The row's bench runs of the estimate: one at each of its corners and conditions."""
    return [runner.job(row.bench, corners[name], conditions)
            for name in row_corners(row, corners, names) for conditions in row.conditions()]


def currents(tables, rows, corners, work, batch, names=None, workers=None, wanted=None):
    """The column-current runs of the tables: {job: [Outcome, ...]}.

    Each table runs in a process of its own, so that its cells hold numbers. With the design variables
    as expressions, each of the bench's 40 resets evaluates them all again, which cost about three times
    the CPU time of a whole run in numbers. With wanted (one set of the row's bench runs a table) a
    table runs the column current only at the corners of its own runs."""
    jobs = first_jobs(rows, corners, names)
    found = {entry: [None] * len(tables) for entry in jobs}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or decks.workers()) as pool:
        futures = {(entry, index): pool.submit(batch, [table], [entry],
                                               work / f"current_{entry.corner.name}_{index:03d}", 1)
                   for entry in jobs for index, table in enumerate(tables)
                   if wanted is None or any(run.corner == entry.corner for run in wanted[index])}
        for (entry, index), future in futures.items():
            found[entry][index] = future.result()[entry][0]
    return found


def run(tables, rows, corners, work, batch, names=None, workers=None, first=None, wanted=None):
    """Each table's estimate of each row: {row name: {point label: figure}} or {"reason": text}.

    wanted, when given, holds one set of the rows' bench runs (second_jobs) a table: a table is
    estimated at those runs only, and the column current only at their corners.

    batch(tables, jobs, folder, workers) runs a bench as the runner does. The column-current runs come
    first, unless first holds their outcomes {job: [Outcome, ...]} already; the runs of the row's bench
    at each corner and condition then go at once, sharing the workers. A table whose column current or
    scaled run failed gets the reason instead of its figures."""
    if first is None:
        first = currents(tables, rows, corners, work, batch, names, workers, wanted)
    found = [dict() for _ in tables]
    reasons = [None] * len(tables)
    runs = {}
    for row in rows:
        for entry in second_jobs(row, corners, names):
            for index, table in enumerate(tables):
                if reasons[index] or (wanted is not None and entry not in wanted[index]):
                    continue
                try:
                    ratio = ratio_of(first.get(current_job(entry.corner), [None] * len(tables))[index],
                                     entry.corner.name)
                    runs.setdefault(entry, []).append((index, scaled(table, ratio)))
                except EstimateError as error:
                    reasons[index] = f"{row.name} estimate: {error}"
    runs = {entry: [(index, table) for index, table in members if not reasons[index]]
            for entry, members in runs.items()}
    runs = {entry: members for entry, members in runs.items() if members}
    share = max(1, (workers or decks.workers()) // max(1, len(runs)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(runs))) as pool:
        futures = {entry: pool.submit(batch, [table for _, table in members], [entry],
                                      work / f"estimate{number:02d}_{entry.label}", share)
                   for number, (entry, members) in enumerate(runs.items())}
        done = {entry: future.result() for entry, future in futures.items()}
    for entry, members in runs.items():
        outcomes = done[entry]
        for place, (index, _) in enumerate(members):
            outcome = outcomes[entry][place]
            for row in rows:
                if entry not in second_jobs(row, corners, names):
                    continue
                value = evaluate.row_figure(row, outcome)
                label = evaluate.point_label(entry)
                if value is None:
                    reasons[index] = reasons[index] or (f"{row.name} estimate at {label}: "
                                                        f"{outcome.reason or 'no figure ' + row.figure}")
                else:
                    found[index].setdefault(row.name, {})[label] = value
    return [{"reason": reason} if reason else figures for figures, reason in zip(found, reasons)]
