# Offset over redraws of the read noise: each corner's worst column over many draws of sign-off's offset runs
import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, offset, study  # noqa: E402


def corner_samples(folder):
    """Each corner's sample records and the figures that the bench printed, None for a failed sample."""
    found = {}
    records = sorted(Path(folder).glob("*_sample_*/sample.json"))
    if not records:
        raise study.StudyError(f"no sample records under {folder}")
    for path in records:
        corner, number = path.parent.name.rsplit("_sample_", 1)
        log = (path.parent / "command.log").read_text() if (path.parent / "command.log").is_file() else ""
        try:
            figures = offset.measures.printed_figures(log, [f"offset_col{c}" for c in range(calibrate.COLUMNS)])
            printed = [figures[f"offset_col{c}"] for c in range(calibrate.COLUMNS)]
        except offset.measures.MeasureError:
            printed = None
        found.setdefault(corner, []).append((int(number), offset.load_record(path), printed))
    return {corner: sorted(samples, key=lambda item: item[0]) for corner, samples in found.items()}


def worst(offsets):
    return max(calibrate.three_sigma([values[column] for values in offsets])[2] for column in range(calibrate.COLUMNS))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="spec/offset folder of a sign-off run or of signoff sim")
    parser.add_argument("--draws", type=int, default=300)
    parser.add_argument("--reads", type=int, default=1, help="reads a code to average in the redraws")
    arguments = parser.parse_args()
    rows = []
    for corner, samples in corner_samples(arguments.folder).items():
        print(f"{corner}: {len(samples)} samples, {arguments.draws} draws of {arguments.reads} read(s) a code",
              flush=True)
        printed = [values for _, _, values in samples if values is not None]
        bench = f"{worst(printed):.3f}" if len(printed) > 1 else "none"
        figures, failed = [], 0
        for draw in range(arguments.draws):
            offsets = []
            for number, record, _ in samples:
                found = offset.redraw(record, offset.Draws(f"redraw{draw}:{number}", corner, arguments.reads))
                if found is None:
                    failed += 1
                else:
                    offsets.append(found)
            figures.append(worst(offsets))
        deciles = statistics.quantiles(figures, n=10)
        rows.append([corner, len(samples), len(samples) - len(printed), bench, f"{statistics.median(figures):.3f}",
                     f"{deciles[0]:.3f} to {deciles[-1]:.3f}",
                     f"{100 * failed / (arguments.draws * len(samples)):.1f}%"])
    print(study.table(["corner", "samples", "failed in the bench", "bench's draw, worst column (mV)",
                       "median of the draws (mV)", "10% to 90% (mV)", "samples failed in the draws"], rows))


if __name__ == "__main__":
    study.run_study(main)
