"""Batch runner benchmark"""

import argparse
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from sweep_sizer import candidates, decks, estimate, evaluate, runner, sizing, spec, tolerance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def bench_jobs(names, corners):
    """Each bench's jobs at every corner, under the conditions of the rows that use it."""
    rows, _ = evaluate.binding_rows(spec.rows())
    by_row = evaluate.row_jobs(rows, corners)
    jobs = []
    for name in names:
        found = [entry for row in rows if row.bench == name for entry in by_row[row.name]]
        jobs += list(dict.fromkeys(found)) or [runner.job(name, corner) for corner in corners.values()]
    return jobs


def timed(label, tables, jobs, work, per_process):
    """Run the candidates and return their outcomes, the wall and the ngspice CPU seconds."""
    print(f"{label}: {len(tables)} candidates, {len(jobs)} bench runs, {per_process} candidates a process",
          flush=True)
    start_wall, start_cpu = time.monotonic(), decks.child_seconds()

    def progress(done, total, job, found):
        if done % max(1, total // 20) == 0 or done == total:
            print(f"  [{done}/{total}] {job.label} ({time.monotonic() - start_wall:.0f} s)", flush=True)

    outcomes = runner.run_batch(tables, jobs, work, per_process=per_process, progress=progress, keep_files=False)
    return outcomes, time.monotonic() - start_wall, decks.child_seconds() - start_cpu


def compare(batched, single, digits):
    """Figures that differ at the printed digits, and candidates that failed in either run."""
    differ, failed = [], []
    for job, outcomes in batched.items():
        for index, (first, second) in enumerate(zip(outcomes, single[job])):
            if not (first.ok and second.ok):
                failed.append((job.label, index, first.reason or second.reason))
                continue
            for name in sorted(set(first.figures) & set(second.figures)):
                one, other = f"{first.figures[name]:.{digits}g}", f"{second.figures[name]:.{digits}g}"
                if one != other:
                    differ.append((job.label, index, name, one, other))
    return differ, failed


def reference_jobs(jobs, work):
    """Each job with its bench's tight reference deck in place of the bench."""
    work.mkdir(parents=True, exist_ok=True)
    decks_written = {}
    for entry in jobs:
        if entry.name not in decks_written:
            path, settings = tolerance.REFERENCE[entry.name]
            target = work / entry.name / f"{entry.name}.sp"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(tolerance.with_settings(path.read_text(), settings, path.parent))
            decks_written[entry.name] = target
    return {entry: runner.Job(str(decks_written[entry.name]), entry.corner, entry.conditions) for entry in jobs}


def compare_benches(reference, short, references):
    """Each bench figure's greatest change from the reference over every candidate and point, and the
    candidates that failed in either run."""
    greatest, failed = {}, []
    for entry, outcomes in short.items():
        for index, (after, before) in enumerate(zip(outcomes, reference[references[entry]])):
            if not (before.ok and after.ok):
                failed.append((entry.label, index, f"reference: {before.reason}" if not before.ok
                               else f"short: {after.reason}"))
                continue
            label = f"{entry.label} candidate {index}"
            for change in tolerance.compare(entry.name, {label: before.figures}, {label: after.figures}):
                key = (entry.name, change.tolerance.figure)
                if key not in greatest or abs(change.change) > abs(greatest[key].change):
                    greatest[key] = change
    return greatest, failed


def short_benches(arguments, tables, jobs, work):
    """CPU seconds a candidate of the tight reference decks and of the short benches, in one run."""
    references = reference_jobs(jobs, work / "reference_decks")
    count = len(tables)
    before, before_wall, before_cpu = timed("reference decks", tables, list(references.values()), work / "reference",
                                            count)
    after, after_wall, after_cpu = timed("short benches", tables, jobs, work / "short", count)
    greatest, failed = compare_benches(before, after, references)

    print()
    print(f"{'run':<18} {'wall s':>8} {'CPU s':>9} {'CPU s a candidate':>18}")
    print(f"{'reference decks':<18} {before_wall:>8.0f} {before_cpu:>9.0f} {before_cpu / count:>18.1f}")
    print(f"{'short benches':<18} {after_wall:>8.0f} {after_cpu:>9.0f} {after_cpu / count:>18.1f}")
    print(f"ratio {after_cpu / before_cpu:.3f} (goal 0.25 or less)")
    print("greatest change of each figure from its reference over every candidate and point:")
    for (bench, figure), change in greatest.items():
        state = "within" if change.held else "outside"
        print(f"  {bench}.{figure}: {change.text()} at {change.point}, {state} {change.tolerance.text()}")
    print(f"failed candidate runs: {len(failed)}")
    for line in failed[:20]:
        print("  failed:", *line)
    outside = [change for change in greatest.values() if not change.held]
    return 1 if outside or failed or after_cpu > 0.25 * before_cpu else 0


def sizing_points(plan, count, seed):
    """Points spread over the sizing file's variables on their grids from a fixed seed."""
    generator = np.random.default_rng(seed)
    return [{variable.name: variable.value(int(generator.integers(0, variable.count))) for variable in plan.variables}
            for _ in range(count)]


def with_estimate(arguments, work):
    """CPU seconds a candidate of the sizer's bench runs at its seven corners, and of the estimate of
    the rows with samples, measured side by side in one run on the same candidates."""
    plan = sizing.load()
    tables = [plan.table(point) for point in sizing_points(plan, arguments.candidates, arguments.seed)]
    _, _, jobs = plan.jobs()
    plain = list(jobs)
    count = len(tables)
    print(f"{count} candidates from seed {arguments.seed} over {len(plan.variables)} variables; {len(plain)} bench runs "
          f"a candidate, and the estimate of {', '.join(row.name for row in plan.estimated_rows())}", flush=True)
    outcomes, plain_wall, plain_cpu = timed("bench runs", tables, plain, work / "plain", count)
    start_wall, start_cpu = time.monotonic(), decks.child_seconds()
    found = estimate.run(tables, plan.estimated_rows(), plan.corners, work / "estimate",
                         lambda tables, jobs, folder, workers: runner.run_batch(tables, jobs, folder, workers=workers,
                                                                                keep_files=False))
    extra_wall, extra_cpu = time.monotonic() - start_wall, decks.child_seconds() - start_cpu
    failed = [(index, entry.label, outcome.reason) for entry, found_outcomes in outcomes.items()
              for index, outcome in enumerate(found_outcomes) if not outcome.ok]
    failed += [(index, "estimate", entry["reason"]) for index, entry in enumerate(found) if "reason" in entry]

    print()
    print(f"{'run':<30} {'wall s':>8} {'CPU s':>9} {'CPU s a candidate':>18}")
    print(f"{'without the estimate':<30} {plain_wall:>8.0f} {plain_cpu:>9.0f} {plain_cpu / count:>18.1f}")
    print(f"{'the estimate alone':<30} {extra_wall:>8.0f} {extra_cpu:>9.0f} {extra_cpu / count:>18.1f}")
    print(f"{'with the estimate':<30} {plain_wall + extra_wall:>8.0f} {plain_cpu + extra_cpu:>9.0f} "
          f"{(plain_cpu + extra_cpu) / count:>18.1f}")
    print(f"the estimate adds {100 * extra_cpu / plain_cpu:.1f}% (goal 25% or less)")
    print(f"failed candidate runs: {len(failed)}")
    for line in failed[:20]:
        print("  failed:", *line)
    return 1 if failed or extra_cpu > 0.25 * plain_cpu else 0


def main():
    parser = argparse.ArgumentParser(description="candidates per CPU-second, batched and one ngspice process each")
    parser.add_argument("--candidates", type=int, default=64)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--benches", nargs="+", help="bench names in benches/ (default: the binding rows' benches)")
    parser.add_argument("--digits", type=int, default=6, help="significant digits that the figures must share")
    parser.add_argument("--work", help="folder for the run folders (default: a new temporary folder)")
    parser.add_argument("--short-benches", action="store_true", help="the binding bench runs against their tight "
                        "reference decks, in place of batched against one process each")
    parser.add_argument("--estimate", action="store_true", help="the sizer's bench runs at its corners with the "
                        "estimate of the rows with samples against without it, on candidates of the sizing file")
    arguments = parser.parse_args()
    if arguments.estimate:
        work = Path(arguments.work or tempfile.mkdtemp(prefix="sweep_sizer_benchmark_"))
        print(f"{decks.workers()} processes at once, in {work}", flush=True)
        return with_estimate(arguments, work)

    corners = spec.corners()
    rows, _ = evaluate.binding_rows(spec.rows())
    names = arguments.benches or list(dict.fromkeys(row.bench for row in rows))
    jobs = bench_jobs(names, corners)
    tables = candidates.draw(arguments.candidates, arguments.seed)
    work = Path(arguments.work or tempfile.mkdtemp(prefix="sweep_sizer_benchmark_"))
    print(f"benches {', '.join(names)} at {len(corners)} corners, {decks.workers()} processes at once, in {work}",
          flush=True)

    if arguments.short_benches:
        return short_benches(arguments, tables, jobs, work)

    batched, batched_wall, batched_cpu = timed("batched", tables, jobs, work / "batched", len(tables))
    single, single_wall, single_cpu = timed("one process each", tables, jobs, work / "single", 1)
    differ, failed = compare(batched, single, arguments.digits)

    count = len(tables)
    print()
    print(f"{'run':<18} {'wall s':>8} {'CPU s':>9} {'candidates per CPU-second':>26}")
    print(f"{'batched':<18} {batched_wall:>8.0f} {batched_cpu:>9.0f} {count / batched_cpu:>26.4f}")
    print(f"{'one process each':<18} {single_wall:>8.0f} {single_cpu:>9.0f} {count / single_cpu:>26.4f}")
    print(f"ratio {single_cpu / batched_cpu:.2f} (goal 50)")
    print(f"figures that differ at {arguments.digits} digits: {len(differ)}; failed candidate runs: {len(failed)}")
    for line in differ[:10]:
        print("  differ:", *line)
    for line in failed[:10]:
        print("  failed:", *line)
    return 1 if differ or failed else 0


if __name__ == "__main__":
    sys.exit(main())
