"""Batch runner"""

import concurrent.futures
import copy
import dataclasses
import hashlib
import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import bins, decks, measures, render, sizes

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "cells"
MARKER = re.compile(r"^sweep-sizer candidate (\d+) (begins|ends) (\w+)\s*$")

# Control commands that would end the process or change a candidate's parameters behind the runner
FORBIDDEN = re.compile(r"(?i)^\s*(quit|exit|alterparam|source)\b")


class RunnerError(RuntimeError):
    """A batch that can't be set up."""


@dataclasses.dataclass(frozen=True)
class Job:
    """One bench at one corner and one set of conditions; bench is a name in benches/ or a deck's path.

    With a mismatch seed the deck runs one mismatch sample under the kit's mismatch sections and
    .option seed. With draws the deck takes the mismatch sections with no seed and draws its own
    samples by setseed, as the column-current bench does."""
    bench: str
    corner: decks.Corner
    conditions: tuple = ()
    mismatch_seed: int | None = None
    draws: bool = False

    @property
    def name(self):
        return Path(self.bench).stem

    @property
    def label(self):
        parts = [self.name, self.corner.name] + [f"{key}_{value}" for key, value in self.conditions]
        if self.mismatch_seed is not None:
            parts.append(f"seed_{self.mismatch_seed}")
        if self.draws:
            parts.append("draws")
        return "_".join(str(part) for part in parts)

    def deck_path(self):
        path = Path(self.bench) if str(self.bench).endswith(".sp") else decks.BENCHES / f"{self.bench}.sp"
        if not path.is_file():
            raise RunnerError(f"{path}: bench deck not found")
        return path


@dataclasses.dataclass
class Outcome:
    """A candidate's figures, or the reason it has none."""
    figures: dict | None = None
    reason: str | None = None

    @property
    def ok(self):
        return self.figures is not None


def job(bench, corner, conditions=None, mismatch_seed=None, draws=False):
    if draws and mismatch_seed is not None:
        raise RunnerError(f"{bench}: a deck that draws its own samples takes no mismatch seed")
    return Job(bench, corner, tuple(sorted((conditions or {}).items())), mismatch_seed, draws)


# Candidates

def candidate(base, overrides=None):
    """A sizes table with some of its flat keys set to new values."""
    table = copy.deepcopy(base)
    for key, value in (overrides or {}).items():
        sections = [name for name, keys in sizes.SECTIONS.items() if key in keys]
        if not sections:
            raise sizes.SizesError(f"unknown size {key}")
        table.setdefault(sections[0], {})[key] = value
    return table


@dataclasses.dataclass
class Prepared:
    values: dict
    parameters: dict
    cells: tuple


def prepare(table, templates=TEMPLATES, check_bins=True, variables=None):
    """Check a candidate against the sizes reader and the kit's model bins, and render its cells with
    the variables as parameters."""
    sizes.check(table, "candidate")
    values = sizes.flatten(table)
    if check_bins:
        for cell, text in render.netlist_texts(values, templates).items():
            bins.check_netlist(text, f"candidate's {cell}")
    cells = render.parameterised_texts(values, templates, variables)
    return Prepared(values, render.parameters(values), tuple(cells.items()))


def variables_of(tables):
    """The sizes whose values differ between the candidates that the sizes reader passes."""
    found = []
    for table in tables:
        try:
            found.append(sizes.flatten(sizes.check(copy.deepcopy(table), "candidate")))
        except sizes.SizesError:
            continue
    return {key for key in (found[0] if found else {}) if len({values[key] for values in found}) > 1}


# Decks

def control_block(body, source):
    """The bench's lines without its control block, and the control block's inner lines."""
    starts = [n for n, line in enumerate(body) if line.strip().lower() == ".control"]
    ends = [n for n, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RunnerError(f"{source}: a bench needs exactly one .control block")
    inner = body[starts[0] + 1:ends[0]]
    for line in inner:
        if FORBIDDEN.match(line):
            raise RunnerError(f"{source}: the control block may not hold {line.split()[0]!r}, which the runner "
                              "repeats for every candidate")
    return body[:starts[0]] + body[ends[0] + 1:], inner


def marker_token(inner):
    """A word that the bench's own lines do not hold, so that a bench cannot print a marker."""
    text = "\n".join(inner)
    token = hashlib.sha256(text.encode()).hexdigest()[:12]
    while token in text:
        token = hashlib.sha256(token.encode()).hexdigest()[:12]
    return token


def batch_control(inner, entries, base):
    """The bench's control block once a candidate, each between marker lines in its own folder.

    A candidate's parameters are set by alterparam where they differ from the last one set, and
    reset then parses the circuit again, which draws the mismatch of a fixed seed afresh. The first
    candidate runs on the circuit as loaded when it is the one that the deck's parameters give."""
    lines = [".control"]
    token = marker_token(inner)
    state = dict(base)
    for position, (index, parameters) in enumerate(entries):
        lines.append(f"echo sweep-sizer candidate {index} begins {token}")
        changes = [f"alterparam {name} = {value}" for name, value in parameters.items() if state.get(name) != value]
        lines += changes
        state.update(parameters)
        if position or changes:
            lines.append("reset")
        lines.append(f"cd c{index:03d}")
        lines += inner
        lines.append("cd ..")
        lines.append("destroy all")
        lines.append(f"echo sweep-sizer candidate {index} ends {token}")
    lines.append(".endc")
    return lines


def group_files(prepared, folder):
    """Write a group's parameterised cells, parameters and operating point into folder."""
    folder = Path(folder)
    operating = set(render.operating_parameters(prepared.values))
    lines = ["* Parameters of the group's first candidate, generated by sweep_sizer.runner"]
    lines += [f".param {name}={value}" for name, value in prepared.parameters.items() if name not in operating]
    render.write_atomic(folder / "parameters.spice", "\n".join(lines) + "\n")
    render.write_atomic(folder / "benches" / "operating.spice",
                        render.operating_text(prepared.values, "a batch candidate"))
    for cell, text in prepared.cells:
        render.write_atomic(folder / "cells" / f"{cell}.spice", text)
    return folder


def batch_deck(job, build, entries, base):
    """One deck that runs the job's bench once for each (index, parameters) entry."""
    path = job.deck_path()
    body, inner = control_block(decks.deck_body(path, build), path)
    lines = [f"* {job.name} at {job.corner.name}, {len(entries)} candidates"]
    lines += decks.model_lines(job.corner, mismatch=job.mismatch_seed is not None or job.draws)
    if job.mismatch_seed is not None:
        lines.append(f".option seed={int(job.mismatch_seed)}")
    lines.append(f".temp {job.corner.temp}")
    lines.append(f".include {Path(build).resolve() / 'parameters.spice'}")
    lines += [f".include {(Path(build) / 'cells' / f'{cell}.spice').resolve()}" for cell in render.CELLS]
    lines += body
    lines.append(f".param vdd={job.corner.vdd}")
    lines += [f".param {name}={value}" for name, value in job.conditions]
    lines += batch_control(inner, entries, base)
    lines.append(".end")
    return "\n".join(lines) + "\n", marker_token(inner)


# Logs

def read_log(text, token):
    """Split an ngspice log into the lines before the first candidate, each candidate's lines by
    index with whether its end marker was reached, and the lines after the last marker."""
    before, after, blocks = [], [], {}
    current = None
    for line in text.split("\n"):
        match = MARKER.match(line.strip())
        if match and match.group(3) == token:
            index, edge = int(match.group(1)), match.group(2)
            if edge == "begins":
                current = index
                blocks[index] = ([], False)
            elif current == index:
                blocks[index] = (blocks[index][0], True)
                current = None
            continue
        if current is not None:
            blocks[current][0].append(line)
        elif blocks:
            after.append(line)
        else:
            before.append(line)
    return before, blocks, after


def error_line(lines, most=3):
    """ngspice's first error lines joined into one, or None."""
    found = [line.strip() for line in lines if decks.ERROR.search(line)]
    return " / ".join(found[:most]) if found else None


def exit_text(code):
    if code is None:
        return "ngspice did not finish"
    if code < 0:
        return f"ngspice was killed by signal {-code}"
    return f"ngspice exited with code {code}"


def measure(job, lines, folder):
    """A candidate's printed figures and those that the bench's Python measure takes from its files."""
    figures = measures.printed_figures(lines)
    if job.name in measures.BENCHES:
        for name, value in measures.BENCHES[job.name](folder).items():
            key = name.lower()
            if not math.isfinite(value):
                raise measures.MeasureError(f"figure {name} is not a finite number: {value!r}")
            if key in figures and not math.isclose(figures[key], value, rel_tol=1e-8, abs_tol=1e-30):
                raise measures.MeasureError(f"figure {name} is printed as {figures[key]!r} "
                                            f"and measured as {value!r}")
            figures[key] = value
    if not figures:
        raise measures.MeasureError("no figure was printed or measured")
    return figures


# Processes

def run_process(text, folder, timeout=None):
    """Run one deck with ngspice -b, its log in run.log; returns the log and the exit code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
    log = folder / "run.log"
    return (log.read_text(errors="replace") if log.is_file() else ""), code


def run_chunk(job, build, entries, base, folder, timeout=None, keep_files=True):
    """Run entries of (index, parameters) in as few processes as their failures allow.

    A candidate after which ngspice stopped or printed an error is failed, and the candidates
    after it run again in a fresh process, because a dropped circuit leaves the process printing
    stale figures. A process lost to a signal or the time limit before its first candidate runs
    once more. The time limit, when given, is in seconds a candidate."""
    outcomes = {}
    remaining = list(entries)
    process = 0
    retried = False
    while remaining:
        where = Path(folder) / f"process{process}"
        shutil.rmtree(where, ignore_errors=True)
        for index, _ in remaining:
            (where / f"c{index:03d}").mkdir(parents=True)
        text, token = batch_deck(job, build, remaining, base)
        limit = timeout * len(remaining) if timeout else None
        log, code = run_process(text, where, limit)
        stopped = exit_text(code) if code is not None else f"ngspice did not finish within {timeout} s a candidate"
        before, blocks, after = read_log(log, token)
        problem = error_line(before)
        if not problem and not blocks and (code is None or code < 0) and not retried:
            retried = True
            process += 1
            continue
        if problem or not blocks:
            reason = f"the deck failed before its first candidate: {problem or stopped}"
            outcomes.update({index: Outcome(reason=reason) for index, _ in remaining})
            break
        crashed = None
        for position, (index, _) in enumerate(remaining):
            lines, ended = blocks.get(index, ([], False))
            problem = error_line(lines)
            if problem or not ended:
                reason = problem if problem else f"{stopped} during this candidate"
                outcomes[index] = Outcome(reason=f"ngspice: {reason}")
                crashed = position
                break
            try:
                outcomes[index] = Outcome(figures=measure(job, lines, where / f"c{index:03d}"))
            except measures.MeasureError as error:
                outcomes[index] = Outcome(reason=f"measure: {error}")
            if not keep_files:
                shutil.rmtree(where / f"c{index:03d}", ignore_errors=True)
        if crashed is None:
            break
        remaining = remaining[crashed + 1:]
        process += 1
    return outcomes


def run_batch(candidates, jobs, work, templates=TEMPLATES, workers=None, per_process=None, check_bins=True,
              progress=None, timeout=None, keep_files=True, subsets=None):
    """Figures of every candidate (a sizes table) for every job: {job: [Outcome, ...]} in candidate order.

    Candidates whose parameterised cells differ in structure run in separate decks. Each deck runs
    in a run folder of its own, as many at once as workers (the cores this process may use). With
    subsets ({job: candidate indices}) a job runs only for the candidates that it names, and the
    others get an outcome whose reason says that they were not asked."""
    work = Path(work)
    jobs = list(dict.fromkeys(jobs))
    for entry in jobs:
        entry.deck_path()
    count = len(candidates)
    outcomes = {entry: [None] * count for entry in jobs}
    groups = {}
    variables = variables_of(candidates)
    for index, table in enumerate(candidates):
        try:
            prepared = prepare(table, templates, check_bins, variables)
        except (sizes.SizesError, bins.BinError) as error:
            for entry in jobs:
                outcomes[entry][index] = Outcome(reason=f"rejected before rendering: {error}")
            continue
        groups.setdefault(prepared.cells, []).append((index, prepared))

    # Refuse conditions that a candidate's alterparam would overwrite
    for members in groups.values():
        shared = {name.lower() for name in members[0][1].parameters}
        for entry in jobs:
            clash = [name for name, _ in entry.conditions if name.lower() in shared]
            if clash:
                raise RunnerError(f"{entry.label}: condition {clash[0]} is a size that each candidate sets")

    # Write each structure's cells once
    builds = []
    for number, members in enumerate(groups.values()):
        builds.append((group_files(members[0][1], work / f"group{number}"), members))

    # Split each group's candidates so that every core has a deck
    tasks = []
    parts = max(1, math.ceil((workers or decks.workers()) / max(1, len(jobs))))
    for order, entry in enumerate(jobs):
        for number, (build, everyone) in enumerate(builds):
            base = everyone[0][1].parameters
            members = everyone if subsets is None else [member for member in everyone
                                                        if member[0] in subsets.get(entry, ())]
            chunks = per_process or max(1, math.ceil(len(members) / parts))
            for start in range(0, len(members), chunks):
                part = [(index, prepared.parameters) for index, prepared in members[start:start + chunks]]
                folder = work / f"{order:02d}_{entry.label}" / f"group{number}_from{part[0][0]:03d}"
                tasks.append((entry, build, part, base, folder))
    lock = threading.Lock()
    finished = [0]

    def task(entry, build, part, base, folder):
        found = run_chunk(entry, build, part, base, folder, timeout, keep_files)
        with lock:
            for index, outcome in found.items():
                outcomes[entry][index] = outcome
            finished[0] += 1
            if progress:
                progress(finished[0], len(tasks), entry, found)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or decks.workers()) as pool:
        futures = [pool.submit(task, *arguments) for arguments in tasks]
        for future in futures:
            future.result()
    for entry in jobs:
        for index, outcome in enumerate(outcomes[entry]):
            if outcome is None:
                asked = subsets is None or index in subsets.get(entry, ())
                outcomes[entry][index] = Outcome(reason="the runner lost this candidate" if asked
                                                 else f"not asked to run {entry.label}")
    return outcomes
