# Offset run summary: each column's three sigma at each corner of sign-off's offset runs
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import calibrate, offset, study  # noqa: E402

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="spec/offset folders of sign-off runs, the design's first")
    arguments = parser.parse_args()
    summaries = []
    for folder in arguments.folders:
        try:
            found = offset.read_runs(folder)
        except offset.OffsetError as error:
            raise study.StudyError(str(error)) from None
        rows, worst = [], {}
        for corner, samples in found.items():
            figures = [calibrate.three_sigma([values[column] for values, _ in samples])[2]
                       for column in range(calibrate.COLUMNS)]
            worst[corner] = max(figures)
            seconds = [used for _, used in samples if used is not None]
            rows.append([corner, len(samples), " ".join(f"{value:.3f}" for value in figures), f"{max(figures):.3f}",
                         f"{sum(seconds) / len(seconds):.1f}" if seconds else "not printed"])
        print(f"\n{folder}: each column's |mean| + 3 sigma (mV)")
        print(study.table(["corner", "samples", "columns 0 to 3", "worst", "CPU s a sample"], rows))
        summaries.append(worst)
    for folder, worst in zip(arguments.folders[1:], summaries[1:]):
        print(f"\n{folder} against {arguments.folders[0]}: worst column's ratio")
        print(study.table(["corner", "ratio"], [[corner, f"{worst[corner] / summaries[0][corner]:.3f}"]
                                               for corner in worst if corner in summaries[0]]))


if __name__ == "__main__":
    study.run_study(main)
