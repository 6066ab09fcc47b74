"""Worst figures of the binding rows"""

import dataclasses

from . import decks, runner, spec


@dataclasses.dataclass
class RowResult:
    row: spec.Row
    worst: tuple | None = None
    failures: list = dataclasses.field(default_factory=list)
    points: dict = dataclasses.field(default_factory=dict)


def binding_rows(rows):
    """The rows that a schematic evaluation runs, and those it leaves out with the reason."""
    runnable, left = [], []
    for row in rows:
        if row.stretch:
            continue
        if row.samples is not None:
            left.append((row, f"a statistic over {row.samples} mismatch samples, which the schematic benches do not run"))
        elif not (decks.BENCHES / f"{row.bench}.sp").is_file():
            left.append((row, f"no bench deck benches/{row.bench}.sp"))
        else:
            runnable.append(row)
    return runnable, left


def row_jobs(rows, corners):
    """Each row's jobs (bench, corner, conditions), with every job made once."""
    found = {}
    for row in rows:
        names = row.corners or tuple(corners)
        found[row.name] = [runner.job(row.bench, corners[name], conditions)
                           for name in names for conditions in row.conditions()]
    return found


def row_figure(row, outcome):
    """A row's figure from a run's outcome, or None when the run failed or printed no such figure."""
    if not outcome.ok:
        return None
    return outcome.figures.get(row.figure, outcome.figures.get(row.figure.lower()))


def point_label(job):
    return " ".join([job.corner.name] + [f"{key}={value}" for key, value in job.conditions])


def evaluate(table, rows, corners, work, progress=None, **options):
    """Each row's worst figure over its corners and conditions for one sizes table."""
    jobs = row_jobs(rows, corners)
    unique = list(dict.fromkeys(entry for entries in jobs.values() for entry in entries))
    outcomes = runner.run_batch([table], unique, work, progress=progress, **options)
    results = []
    for row in rows:
        result = RowResult(row)
        for entry in jobs[row.name]:
            outcome = outcomes[entry][0]
            label = point_label(entry)
            value = row_figure(row, outcome)
            if value is None:
                result.failures.append((label, outcome.reason or f"the {row.bench} bench gave no figure {row.figure}"))
            else:
                result.points[label] = value
        if not result.failures:
            result.worst = spec.worst(row, result.points)
        results.append(result)
    return results


def table_lines(results, left=()):
    """A text table of each row's worst figure, where it falls and its margin to the limit."""
    header = ["row", "worst", "unit", "at", "limit", "margin", "margin %"]
    body = []
    for result in results:
        row = result.row
        if result.worst is None:
            body.append([row.name, "not measured", row.unit, f"{len(result.failures)} failed", row.limit_text(),
                         "", ""])
            continue
        label, value, margin = result.worst
        relative = row.relative_margin(value)
        percent = f"{100 * relative:+.1f}" if relative is not None else ""
        body.append([row.name, f"{value:.4g}", row.unit, label, row.limit_text(), f"{margin:+.4g}", percent])
    widths = [max(len(str(line[k])) for line in [header] + body) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    for result in results:
        for label, reason in result.failures:
            lines.append(f"{result.row.name} at {label} not measured: {reason}")
    for row, reason in left:
        lines.append(f"{row.name} not run: {reason}")
    return lines
