"""Batch runner benchmark"""

import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, evaluate, runner, sizes, spec  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Design variables of the sizer's first study, with their ranges and grid
VARIABLES = {
    "follower_w": (0.42, 0.96, 0.005),
    "follower_l": (0.4, 1.0, 0.005),
    "photodiode_width": (3.0, 4.82, 0.005),
    "photodiode_height": (4.0, 8.9, 0.005),
    "ibias": (0.5, 1.2, 0.01),
}


def draw(count, seed):
    """Candidates spread over the variables on their grids, from a fixed seed."""
    generator = np.random.default_rng(seed)
    base = sizes.load(ROOT / "sizes" / "pixel_tile.toml")
    tables = []
    for _ in range(count):
        overrides = {}
        for name, (least, most, step) in VARIABLES.items():
            steps = int(round((most - least) / step))
            overrides[name] = round(least + step * int(generator.integers(0, steps + 1)), 6)
        tables.append(runner.candidate(base, overrides))
    return tables


def bench_jobs(names, corners):
    """Each bench's jobs at every corner, under the conditions of the rows that use it."""
    rows, _ = evaluate.binding_rows(spec.rows())
    by_row = evaluate.row_jobs(rows, corners)
    jobs = []
    for name in names:
        found = [entry for row in rows if row.bench == name for entry in by_row[row.name]]
        jobs += list(dict.fromkeys(found)) or [runner.job(name, corner) for corner in corners.values()]
    return jobs


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(label, tables, jobs, work, per_process):
    """Run the candidates and return their outcomes, the wall and the ngspice CPU seconds."""
    print(f"{label}: {len(tables)} candidates, {len(jobs)} bench runs, {per_process} candidates a process",
          flush=True)
    start_wall, start_cpu = time.monotonic(), child_seconds()

    def progress(done, total, job, found):
        if done % max(1, total // 20) == 0 or done == total:
            print(f"  [{done}/{total}] {job.label} ({time.monotonic() - start_wall:.0f} s)", flush=True)

    outcomes = runner.run_batch(tables, jobs, work, per_process=per_process, progress=progress, keep_files=False)
    return outcomes, time.monotonic() - start_wall, child_seconds() - start_cpu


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


def main():
    parser = argparse.ArgumentParser(description="candidates per CPU-second, batched and one ngspice process each")
    parser.add_argument("--candidates", type=int, default=64)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--benches", nargs="+", help="bench names in benches/ (default: the binding rows' benches)")
    parser.add_argument("--digits", type=int, default=6, help="significant digits that the figures must share")
    parser.add_argument("--work", help="folder for the run folders (default: a new temporary folder)")
    arguments = parser.parse_args()

    corners = spec.corners()
    rows, _ = evaluate.binding_rows(spec.rows())
    names = arguments.benches or list(dict.fromkeys(row.bench for row in rows))
    jobs = bench_jobs(names, corners)
    tables = draw(arguments.candidates, arguments.seed)
    work = Path(arguments.work or tempfile.mkdtemp(prefix="sweep_sizer_benchmark_"))
    print(f"benches {', '.join(names)} at {len(corners)} corners, {decks.workers()} processes at once, in {work}",
          flush=True)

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
