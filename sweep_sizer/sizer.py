"""Size command"""

import math
import resource
import shutil
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import decks, drivers, estimate, evaluate, render, runner, search, sizes, spec
from .sizing import Score, SizingError, score

GENERATOR = "sweep_sizer size (sweep_sizer/sizer.py)"


class BenchEvaluator:
    """Scores a batch of candidates with the benches at each guard's search corners, runs at every
    search corner each candidate that would become the best point, and adds each feasible candidate's
    twin at the twin's corners."""

    def __init__(self, sizing, work, workers=None, progress=None, keep=False, study=None):
        self.sizing = sizing
        self.work = Path(work)
        self.workers = workers
        self.progress = progress
        self.keep = keep
        self.study = study

    def run(self, tables, jobs, folder, workers=None, subsets=None):
        def report(done, total, job, found):
            if self.progress and workers is None:
                self.progress.step(done, total)
        outcomes = runner.run_batch(tables, jobs, folder, workers=workers or self.workers, progress=report,
                                    keep_files=self.keep, subsets=subsets)
        if not self.keep:
            shutil.rmtree(folder, ignore_errors=True)
        return outcomes

    def estimates(self, tables, rows, folder, names=None, wanted=None):
        """Each table's estimates of the rows with samples (sweep_sizer.estimate.run)."""
        if not rows:
            return [{} for _ in tables]
        return estimate.run(tables, rows, self.sizing.corners, folder, self.run, names, self.workers,
                            wanted=wanted)

    def plans(self, number, positions):
        """Each candidate's corners for the batch and the sets that they come from."""
        sets = (search.corner_sets(self.study, self.sizing, number) if self.study is not None
                else self.sizing.all_corners())
        if self.study is not None:
            self.study.set_user_attr(f"corner_sets_{number:03d}", {label: list(names) for label, names in sets.items()})
        if self.sizing.search is None:
            return [self.sizing.all_corners() for _ in positions]
        return [search.plan_of(sets, self.sizing, number, position) for position in positions]

    def measure(self, tables, plans, folder, outcomes=None, estimated=None):
        """Run each table's jobs under its plan that are not in outcomes yet, and its estimates that
        are not in estimated; returns both merged."""
        needed = [[entry for entry in self.sizing.jobs(plan)[2]
                   if outcomes is None or outcomes.get(entry, [None] * len(tables))[index] is None]
                  for index, plan in enumerate(plans)]
        jobs = list(dict.fromkeys(entry for entries in needed for entry in entries))
        subsets = {entry: {index for index, entries in enumerate(needed) if entry in entries} for entry in jobs}
        found = self.run(tables, jobs, folder, subsets=subsets) if jobs else {}
        merged = {entry: list(values) for entry, values in (outcomes or {}).items()}
        for entry, values in found.items():
            column = merged.setdefault(entry, [None] * len(tables))
            for index in subsets[entry]:
                column[index] = values[index]
        rows = self.sizing.estimated_rows()
        before = estimated or [{} for _ in tables]
        wanted = []
        for index, plan in enumerate(plans):
            have = before[index]
            wanted.append({entry for entry in self.sizing.estimate_runs(plan)
                           if "reason" in have or evaluate.point_label(entry) not in
                           {label for row in rows for label in have.get(row.name, {})}})
        fresh = self.estimates(tables, rows, Path(str(folder) + "_estimate"), wanted=wanted)
        joined = []
        for old, new in zip(before, fresh):
            if "reason" in old or "reason" in new:
                joined.append(old if "reason" in old else new)
                continue
            both = {name: dict(values) for name, values in old.items()}
            for name, values in new.items():
                both.setdefault(name, {}).update(values)
            joined.append(both)
        return merged, joined

    def __call__(self, points, number, positions=None):
        positions = list(range(len(points))) if positions is None else list(positions)
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        plans = self.plans(number, positions)
        tables, results, places = [], [], []
        for point in points:
            try:
                tables.append(self.sizing.table(point))
                places.append(len(results))
                results.append(None)
            except (SizingError, sizes.SizesError) as error:
                results.append(Score(reason=f"rejected: {error}"))
        chosen = [plans[place] for place in places]
        outcomes, estimated = (self.measure(tables, chosen, self.work / f"batch{number:03d}") if tables
                               else ({}, []))
        for index, place in enumerate(places):
            results[place] = score(self.sizing, outcomes, index, estimated[index], chosen[index])

        # Run at every search corner each candidate that would become the best point
        every = self.sizing.all_corners()
        best = drivers.best(self.study, before=number) if self.study is not None else None
        confirm = [index for index, place in enumerate(places)
                   if results[place].feasible and not search.complete(chosen[index], self.sizing)
                   and (best is None or results[place].objective < best.value)]
        if confirm:
            subset = [tables[index] for index in confirm]
            kept = {entry: [values[index] for index in confirm] for entry, values in outcomes.items()}
            again, estimates_again = self.measure(subset, [every] * len(confirm),
                                                  self.work / f"batch{number:03d}_confirm", kept,
                                                  [estimated[index] for index in confirm])
            for place_in_subset, index in enumerate(confirm):
                results[places[index]] = score(self.sizing, again, place_in_subset, estimates_again[place_in_subset],
                                               every)
                chosen[index] = every
        for index, place in enumerate(places):
            plan = chosen[index]
            results[place].extra["corners"] = {label: list(names) for label, names in plan.items()}
            results[place].extra["confirmed"] = search.complete(plan, self.sizing)
        if self.sizing.twin:
            self.twins(points, results, number)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (spent.ru_utime + spent.ru_stime - started.ru_utime - started.ru_stime) / max(1, len(points))
        for result in results:
            result.extra["cpu_s"] = round(cpu, 2)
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


def header_lines(sizing, settings, name, trial, sampled, searched=0):
    source = relative(sizing.path)
    how = "by the coordinate search" if trial.user_attrs.get("phase") == "search" else "by the sampler"
    return [
        "Pixel tile sizes",
        f"Generated by {GENERATOR} from {source}: study {name},",
        f"{settings['sampler']} sampler, seed {settings['seed']}, best feasible point at trial {trial.number} after "
        f"{sampled + searched} evaluations ({sampled} by the sampler, {searched} by the coordinate search; found "
        f"{how}; {sizing.objective.name} {trial.value:.4g} {sizing.objective.unit} at schematic level).",
        f"The sizes that are not design variables are as {relative(sizing.sizes_path)} held them when the study ran.",
        "Widths and lengths in um, currents in uA, the calibration step in mV.",
    ]


def sampler_batches(sampler, trials, batch):
    """The count of the sampler's batches; the search's batches follow them."""
    return trials // batch if sampler == "de" else math.ceil(trials / batch)


def run(sizing, sampler, seed, trials, batch, storage, name, work, output=None, workers=None, keep=False,
        stream=None, points=None, evaluator_type=None):
    """Run or resume a study and its coordinate search, print its best point, and write it to output;
    returns the exit code. points, when given, is the search's budget instead of the sizing file's;
    evaluator_type, when given, takes BenchEvaluator's place (the tests' stand-in benches)."""
    stream = stream or sys.stdout
    plan = sizing.search
    budget = plan.points if points is None else points
    settings = {"sampler": sampler, "seed": seed, "batch": batch,
                "space": [[v.name, v.least, v.most, v.step] for v in sizing.variables],
                "corners": list(sizing.corners), "search": plan.settings(sizing.guards)}
    study = drivers.open_study(storage, name, settings)
    first = sampler_batches(sampler, trials, batch)
    early = [trial.number for _, trial in drivers.history(study)
             if trial.user_attrs.get("phase") == "search" and trial.user_attrs["batch"] < first]
    if early:
        raise drivers.StudyError(f"study {name} in {storage} began its search before batch {first}, so it was run "
                                 f"with fewer than {trials} sampler trials (trial {early[0]}); give another study name")
    progress = Progress(trials + budget, stream)
    evaluator = (evaluator_type or BenchEvaluator)(sizing, work, workers, progress, keep, study)
    mode = ("each row at its own search corners" if plan.sets else "every row at every search corner")
    print(f"study {name} in {storage}: {sampler}, seed {seed}, {trials} trials in batches of {batch}, then a "
          f"coordinate search of at most {budget} points; {len(sizing.corners)} corners at schematic level, "
          f"{mode}; {workers or decks.workers()} ngspice processes at once", file=stream, flush=True)
    for row, reason in sizing.left:
        print(f"{row.name} not searched: {reason}", file=stream)

    def scored(points, number, positions):
        progress.begin(len(drivers.history(study)), len(points))
        return evaluator(points, number, positions)

    def after(study, number):
        done = drivers.history(study)
        taken = [trial for _, trial in done if drivers.taken(trial)]
        found = drivers.best(study)
        progress.text = (f", {len(taken)} feasible at every corner" +
                         (f", best {found.value:.4g} {sizing.objective.unit}" if found else ""))
        progress.draw(len(done))

    printed = [0]

    def on_round(lines, found):
        for line in lines[printed[0]:]:
            print(line, file=stream, flush=True)
        printed[0] = len(lines)
        if found is not None:
            print(f"search round {found.index}: {search.describe(found.kind, found.step, plan.depth)}, "
                  f"{len(found.points)} points: {', '.join(move for _, move in found.points)}", file=stream, flush=True)

    drivers.run(study, sampler, seed, sizing.variables, trials, batch, scored, after)
    ended, _ = search.run(study, sizing.variables, replace(plan, points=budget), first, scored, after, on_round)
    print(f"search ended: {ended}", file=stream, flush=True)
    return report(sizing, study, settings, name, trials, evaluator, output, stream)


def counts(study):
    """The evaluated trials split as the reports give them: (sampler, search, taken, search corners
    only, failed)."""
    done = [trial for _, trial in drivers.history(study)]
    sampled = [trial for trial in done if trial.user_attrs.get("phase", "sampler") == "sampler"]
    searched = [trial for trial in done if trial.user_attrs.get("phase") == "search"]
    taken = [trial for trial in done if drivers.taken(trial)]
    partial = [trial for trial in done if trial.user_attrs.get("feasible") and not drivers.confirmed(trial)]
    failed = [trial for trial in done if trial.user_attrs.get("reason")]
    return sampled, searched, taken, partial, failed


def report(sizing, study, settings, name, trials, evaluator, output, stream):
    sampled, searched, taken, partial, failed = counts(study)
    done = sampled + searched
    print(f"{len(done)} trials evaluated ({len(sampled)} by the sampler, {len(searched)} by the search), "
          f"{len(taken)} feasible at every search corner, {len(partial)} feasible at their search corners only, "
          f"{len(failed)} failed", file=stream)
    for trial in failed:
        print(f"trial {trial.number} failed: {trial.user_attrs['reason']}", file=stream)
    feasible = taken + partial
    if feasible:
        twin = ", halved twin's settling in ns" if sizing.twin else ""
        print(f"feasible candidates ({sizing.objective.name}{twin}; * run at its search corners only):", file=stream)
        for trial in sorted(feasible, key=lambda trial: trial.number):
            point = ", ".join(f"{key} {value:g}" for key, value in trial.params.items())
            twin = f", twin {twin_text(trial.user_attrs)}" if sizing.twin else ""
            mark = "" if drivers.confirmed(trial) else "*"
            print(f"  trial {trial.number}{mark}: {trial.value:.4g} {sizing.objective.unit}{twin} ({point})",
                  file=stream)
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
    spent = [trial.user_attrs["cpu_s"] for trial in sampled + searched if "cpu_s" in trial.user_attrs]
    if spent:
        print(f"ngspice CPU time: {sum(spent):.0f} s over {len(spent)} trials, {sum(spent) / len(spent):.1f} s a trial",
              file=stream)
    if output:
        header = header_lines(sizing, settings, name, found, len(sampled), len(searched))
        write_sizes(output, sizing.table(point), header)
        print(f"wrote {output}", file=stream)
    return 0
