"""Size command"""

import shutil
import sys
import time
from pathlib import Path

from . import decks, drivers, estimate, evaluate, render, runner, sizes, spec
from .sizing import Score, SizingError, score

GENERATOR = "sweep_sizer size (sweep_sizer/sizer.py)"


class BenchEvaluator:
    """Scores a batch of candidates with the benches at the search corners, and each feasible
    candidate's twin at the twin's corners."""

    def __init__(self, sizing, work, workers=None, progress=None, keep=False):
        self.sizing = sizing
        self.work = Path(work)
        self.workers = workers
        self.progress = progress
        self.keep = keep

    def run(self, tables, jobs, folder, workers=None):
        def report(done, total, job, found):
            if self.progress and workers is None:
                self.progress.step(done, total)
        outcomes = runner.run_batch(tables, jobs, folder, workers=workers or self.workers, progress=report,
                                    keep_files=self.keep)
        if not self.keep:
            shutil.rmtree(folder, ignore_errors=True)
        return outcomes

    def estimates(self, tables, rows, folder, names=None):
        """Each table's estimates of the rows with samples (sweep_sizer.estimate.run)."""
        if not rows:
            return [{} for _ in tables]
        return estimate.run(tables, rows, self.sizing.corners, folder, self.run, names, self.workers)

    def __call__(self, points, number):
        tables, results, places = [], [], []
        for point in points:
            try:
                tables.append(self.sizing.table(point))
                places.append(len(results))
                results.append(None)
            except (SizingError, sizes.SizesError) as error:
                results.append(Score(reason=f"rejected: {error}"))
        _, _, jobs = self.sizing.jobs()
        outcomes = self.run(tables, jobs, self.work / f"batch{number:03d}") if tables else {}
        estimated = self.estimates(tables, self.sizing.estimated_rows(),
                                   self.work / f"batch{number:03d}_estimate") if tables else []
        for index, place in enumerate(places):
            results[place] = score(self.sizing, outcomes, index, estimated[index])
        if self.sizing.twin:
            self.twins(points, results, number)
        return results

    def twins(self, points, results, number):
        """Add the twin's worst settling to each feasible candidate's score."""
        chosen = [k for k, result in enumerate(results) if result.feasible]
        if not chosen:
            return
        figures = self.twin_figures([points[k] for k in chosen], list(self.sizing.twin.corners),
                                    self.work / f"batch{number:03d}_twin")
        for k, found in zip(chosen, figures):
            results[k].extra.update(found)

    def twin_figures(self, points, corners, folder):
        """The twin's worst figure of each of its rows at the corners for each point, or the reason it
        has none: {"twin": {row: value}, "twin_at": {row: label}, "twin_margin": {row: margin}} or
        {"twin_reason": text}. A row with samples is taken through its estimate."""
        twin = self.sizing.twin
        jobs = self.sizing.twin_jobs(corners)
        tables = [self.sizing.twin_table(point) for point in points]
        outcomes = self.run(tables, jobs, folder)
        sampled = [row for row in twin.rows if row.samples is not None]
        estimated = self.estimates(tables, sampled, Path(str(folder) + "_estimate"), corners)
        found = []
        for index in range(len(points)):
            worst, reasons = {"twin": {}, "twin_at": {}, "twin_margin": {}}, []
            for row in twin.rows:
                figures = {}
                if row.samples is not None:
                    if "reason" in estimated[index]:
                        reasons.append(estimated[index]["reason"])
                        continue
                    figures = dict(estimated[index].get(row.name, {}))
                else:
                    for entry in jobs:
                        if entry.bench != row.bench:
                            continue
                        outcome = outcomes[entry][index]
                        value = evaluate.row_figure(row, outcome)
                        if value is None:
                            reasons.append(f"{row.name} at {evaluate.point_label(entry)}: "
                                           f"{outcome.reason or 'no figure ' + row.figure}")
                        else:
                            figures[evaluate.point_label(entry)] = value
                if not figures and not reasons:
                    reasons.append(f"{row.name}: no figure at {', '.join(corners)}")
                if figures and not reasons:
                    label, value, margin = spec.worst(row, figures)
                    worst["twin"][row.name], worst["twin_at"][row.name] = value, label
                    worst["twin_margin"][row.name] = margin
            found.append({"twin_reason": "; ".join(reasons)} if reasons else worst)
        return found


class Progress:
    """A bar of trials done, redrawn in place on a terminal and one line a batch otherwise."""

    def __init__(self, total, stream=None, width=30):
        self.total = total
        self.stream = stream or sys.stdout
        self.width = width
        self.done = 0
        self.size = 0
        self.text = ""
        self.start = time.monotonic()
        self.terminal = self.stream.isatty()

    def begin(self, done, size):
        self.done, self.size = done, size

    def step(self, finished, tasks):
        if self.terminal:
            self.draw(self.done + self.size * finished / max(tasks, 1), end="\r")

    def draw(self, count, end="\n"):
        filled = int(self.width * count / self.total)
        line = (f"[{'#' * filled}{'.' * (self.width - filled)}] {count:.0f}/{self.total} trials, "
                f"{time.monotonic() - self.start:.0f} s{self.text}")
        print(line, end=end, file=self.stream, flush=True)


def margin_lines(sizing, trial):
    """Each guard's worst figure, where it falls and its margin to the banded limit."""
    header = ["row", "worst", "unit", "at", "banded limit", "margin %"]
    body = []
    for guard in sizing.guards:
        label, value = trial.user_attrs["worst"][guard.label]
        least, most = guard.limits()
        limit = " and ".join(part for part in (f">= {least:.4g}" if least is not None else "",
                                               f"<= {most:.4g}" if most is not None else "") if part)
        body.append([guard.label, f"{value:.4g}", guard.row.unit, label, limit,
                     f"{100 * trial.user_attrs['margins'][guard.label]:+.1f}"])
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header] + body]


def twin_text(attributes):
    if "twin" in attributes:
        twin = attributes["twin"]
        if not isinstance(twin, dict):
            return f"{twin:.1f} at {attributes['twin_at']}"
        return "; ".join(f"{row} {value:.1f} at {attributes['twin_at'][row]}" for row, value in twin.items())
    if "twin_reason" in attributes:
        return f"not measured: {attributes['twin_reason']}"
    return "not run"


def sizes_text(table, header):
    """A sizes file: header comments, then every section in the reader's order."""
    lines = [f"# {line}" if line else "#" for line in header]
    for section, keys in sizes.SECTIONS.items():
        lines += ["", f"[{section}]"]
        for key in keys:
            value = table[section][key]
            lines.append(f"{key} = {value if isinstance(value, int) else repr(round(float(value), 6))}")
    lines += ["", "[calibration]"]
    for key in sizes.CALIBRATION_KEYS:
        if key in table["calibration"]:
            value = table["calibration"][key]
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
    return "\n".join(lines) + "\n"


def write_sizes(path, table, header):
    """Write a sizes file atomically after reading back what was written."""
    sizes.check(table, "best point")

    def reads_back(written):
        if sizes.load(written) != table:
            raise SizingError("the sizes file's text does not read back as the best point")

    render.write_atomic(path, sizes_text(table, header), reads_back)


def relative(path):
    """A path from the project's root, or its name when it lies outside."""
    try:
        return Path(path).resolve().relative_to(runner.ROOT)
    except ValueError:
        return Path(path).name


def header_lines(sizing, settings, name, trial, evaluations):
    source = relative(sizing.path)
    return [
        "Pixel tile sizes",
        f"Generated by {GENERATOR} from {source}: study {name},",
        f"{settings['sampler']} sampler, seed {settings['seed']}, best feasible point at trial {trial.number} after "
        f"{evaluations} evaluations ({sizing.objective.name} {trial.value:.4g} {sizing.objective.unit} at schematic "
        "level).",
        f"The sizes that are not design variables are as {relative(sizing.sizes_path)} held them when the study ran.",
        "Widths and lengths in um, currents in uA, the calibration step in mV.",
    ]


def run(sizing, sampler, seed, trials, batch, storage, name, work, output=None, workers=None, keep=False,
        stream=None):
    """Run or resume a study, print its best point, and write it to output; returns the exit code."""
    stream = stream or sys.stdout
    settings = {"sampler": sampler, "seed": seed, "batch": batch,
                "space": [[v.name, v.least, v.most, v.step] for v in sizing.variables]}
    study = drivers.open_study(storage, name, settings)
    progress = Progress(trials, stream)
    evaluator = BenchEvaluator(sizing, work, workers, progress, keep)
    print(f"study {name} in {storage}: {sampler}, seed {seed}, {trials} trials in batches of {batch}, "
          f"{len(sizing.corners)} corners at schematic level, {workers or decks.workers()} ngspice processes at once",
          file=stream, flush=True)
    for row, reason in sizing.left:
        print(f"{row.name} not searched: {reason}", file=stream)

    def scored(points, number):
        progress.begin(number * batch, len(points))
        return evaluator(points, number)

    def after(study, number):
        done = drivers.history(study)
        feasible = [trial for _, trial in done if trial.user_attrs.get("feasible")]
        found = drivers.best(study)
        progress.text = (f", {len(feasible)} feasible" +
                         (f", best {found.value:.4g} {sizing.objective.unit}" if found else ""))
        progress.draw(len(done))

    drivers.run(study, sampler, seed, sizing.variables, trials, batch, scored, after)
    return report(sizing, study, settings, name, trials, evaluator, output, stream)


def report(sizing, study, settings, name, trials, evaluator, output, stream):
    done = drivers.history(study)
    failed = [trial for _, trial in done if trial.user_attrs.get("reason")]
    feasible = [trial for _, trial in done if trial.user_attrs.get("feasible")]
    print(f"{len(done)} trials evaluated, {len(feasible)} feasible, {len(failed)} failed", file=stream)
    for trial in failed:
        print(f"trial {trial.number} failed: {trial.user_attrs['reason']}", file=stream)
    if feasible:
        twin = ", halved twin's settling in ns" if sizing.twin else ""
        print(f"feasible candidates ({sizing.objective.name}{twin}):", file=stream)
        for trial in sorted(feasible, key=lambda trial: trial.number):
            point = ", ".join(f"{key} {value:g}" for key, value in trial.params.items())
            twin = f", twin {twin_text(trial.user_attrs)}" if sizing.twin else ""
            print(f"  trial {trial.number}: {trial.value:.4g} {sizing.objective.unit}{twin} ({point})", file=stream)
    found = drivers.best(study)
    if found is None:
        print(f"no feasible candidate; {output or 'no sizes file'} is left unchanged", file=stream)
        return 1
    point = drivers.point_of(sizing.variables, found.params)
    print(f"best feasible point: trial {found.number}, {sizing.objective.name} {found.value:.4g} "
          f"{sizing.objective.unit}", file=stream)
    for key, value in point.items():
        print(f"  {key} = {value:g}", file=stream)
    print("\n".join(margin_lines(sizing, found)), file=stream)
    if sizing.twin:
        print(f"halved twin at {', '.join(sizing.twin.corners)}: {twin_text(found.user_attrs)}", file=stream)

        # Twin at every corner of its rows for the best point
        whole = evaluator.twin_figures([point], list(sizing.corners), evaluator.work / "best_twin")[0]
        print(f"halved twin at every search corner: {twin_text(whole)}", file=stream)
    if output:
        header = header_lines(sizing, settings, name, found, len(done))
        write_sizes(output, sizing.table(point), header)
        print(f"wrote {output}", file=stream)
    return 0
