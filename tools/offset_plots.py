"""Offset plots for the datasheet"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sweep_sizer import calibrate, offset  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def sample_offsets(folder, corner):
    """Each sample's four offsets at one corner of an offset run folder."""
    found = offset.read_runs(folder)
    if corner not in found:
        raise SystemExit(f"no offset runs at {corner} under {folder}")
    return [values for values, _ in found[corner]]


def histogram(folder, png, label):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    for corner, ax in zip(CORNERS, axes):
        samples = sample_offsets(folder, corner)
        values = [value for sample in samples for value in sample]
        worst = max(calibrate.three_sigma([sample[column] for sample in samples])[2] for column in range(4))
        ax.hist(values, bins=24, range=(-1.5, 1.5), color="tab:blue")
        ax.axvline(-1.0, color="tab:red", linestyle="--")
        ax.axvline(1.0, color="tab:red", linestyle="--")
        ax.set_title(f"{corner}: worst 3 sigma {worst:.3f} mV", fontsize=9)
        ax.set_xlabel("offset after trim (mV)")
    axes[0].set_ylabel(f"columns ({label})")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def transfer(folder, png, label, bits=6):
    figure, ax = plt.subplots(figsize=(6, 3.5))
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for corner in CORNERS:
        levels = offset.parse_operating(folder / f"{corner}_sample_1" / "offset_op.txt", bits)
        for column in range(4):
            ax.plot(range(2 ** bits), [(row[column] - levels[0][column]) * 1e3 for row in levels],
                    color=colours[corner], linewidth=0.8,
                    label=corner if column == 0 else None)
    ax.set_xlabel("trim code")
    ax.set_ylabel("col less its code-0 level (mV)")
    ax.set_title(f"DAC transfer at the operating point, sample 1, four columns ({label})", fontsize=9)
    ax.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset", required=True, help="a sign-off run's spec/offset folder")
    parser.add_argument("--label", default="extracted")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    folder = Path(arguments.offset)
    histogram(folder, Path(arguments.out) / "offset_histogram.png", arguments.label)
    print(f"wrote {Path(arguments.out) / 'offset_histogram.png'}")
    transfer(folder, Path(arguments.out) / "dac_transfer.png", arguments.label)
    print(f"wrote {Path(arguments.out) / 'dac_transfer.png'}")


if __name__ == "__main__":
    main()
