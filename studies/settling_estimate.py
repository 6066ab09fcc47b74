# The search's estimate of settling over mismatch against the 40-sample settle bench
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, estimate, evaluate, runner, sizes, spec, study  # noqa: E402

ROW = "settling_mismatch"


def slowest_statistic(values, samples):
    """Mean plus three sigma (ddof 1) of the settle bench's figure over its samples; every sample
    must have its figure."""
    if len(values) != samples or not all(isinstance(value, float) and np.isfinite(value) for value in values):
        raise study.StudyError(f"{len(values)} finite figures of {samples} samples")
    array = np.array(values)
    return float(array.mean() + 3 * array.std(ddof=1)), float(array.mean()), float(array.std(ddof=1))


def main():
    parser = argparse.ArgumentParser(description="the settling estimate against the 40-sample bench")
    parser.add_argument("--sizes", default=str(study.SIZES))
    parser.add_argument("--set", action="append", default=[], help="a size changed from the file, key=value")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args()

    table = sizes.load(args.sizes)
    overrides = {}
    for text in args.set:
        key, _, value = text.partition("=")
        overrides[key] = float(value)
    table = runner.candidate(table, overrides)
    rows = {row.name: row for row in spec.rows(decks.LIMITS)}
    row = rows[ROW]
    corners = decks.corners()
    work = Path(tempfile.mkdtemp(prefix="sweep_sizer_settling_estimate_"))

    def batch(tables, jobs, folder, workers):
        return runner.run_batch(tables, jobs, folder, workers=workers)

    # Estimate, as the sizer takes it
    start = decks.child_seconds()
    first = estimate.currents([table], [row], corners, work / "current", batch, workers=args.workers)
    ratios = {entry.corner.name: estimate.ratio_of(outcomes[0], entry.corner.name) for entry, outcomes in first.items()}
    currents = {entry.corner.name: outcomes[0].figures for entry, outcomes in first.items()}
    found = estimate.run([table], [row], corners, work / "estimate", batch, workers=args.workers, first=first)[0]
    if "reason" in found:
        raise study.StudyError(found["reason"])
    estimate_cpu = decks.child_seconds() - start

    # Nominal settling and the 40-sample bench
    plain = estimate.second_jobs(row, corners)
    sampled = [runner.job(entry.bench, entry.corner, dict(entry.conditions), mismatch_seed=seed)
               for entry in plain for seed in range(1, row.samples + 1)]
    start = decks.child_seconds()
    outcomes = runner.run_batch([table], plain + sampled, work / "bench", workers=args.workers)
    bench_cpu = decks.child_seconds() - start

    lines = []
    for entry in plain:
        label = evaluate.point_label(entry)
        nominal = evaluate.row_figure(row, outcomes[entry][0])
        values = [evaluate.row_figure(row, outcomes[job][0]) for job in sampled
                  if (job.corner, job.conditions) == (entry.corner, entry.conditions)]
        failed = [outcomes[job][0].reason for job in sampled
                  if (job.corner, job.conditions) == (entry.corner, entry.conditions) and not outcomes[job][0].ok]
        if nominal is None or failed:
            raise study.StudyError(f"{label}: {outcomes[entry][0].reason or (failed[0] if failed else 'no figure')}")
        statistic, mean, sigma = slowest_statistic(values, row.samples)
        guess = found[ROW][label]
        figures = currents[entry.corner.name]
        lines.append([label, f"{nominal:.1f}", f"{figures['column_sigma']:.2f}", f"{ratios[entry.corner.name]:.4f}",
                      f"{guess:.1f}", f"{mean:.1f}", f"{sigma:.1f}", f"{statistic:.1f}", f"{statistic / guess:.4f}"])
    print(f"sizes {args.sizes}{' with ' + ', '.join(args.set) if args.set else ''}, schematic level")
    print(study.table(["point", "nominal ns", "column sigma %", "least left", "estimate ns", "bench mean ns",
                       "bench sigma ns", "bench mean+3sigma ns", "bench/estimate"], lines))
    print(f"ngspice CPU seconds: estimate {estimate_cpu:.1f} (column current and {len(plain)} settle runs), "
          f"nominal and 40-sample bench {bench_cpu:.1f} ({len(plain) + len(sampled)} runs)")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
