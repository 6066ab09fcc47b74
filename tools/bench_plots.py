"""Bench plots for the datasheet"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sweep_sizer import measures  # noqa: E402


def transfer_plot(folder, png, title):
    folder = Path(folder)
    sweep, curves, levels = measures.transfer_curves(folder)
    figures = measures.transfer_bench(folder)
    column = int(figures["swing_worst_col"])
    keep = sweep <= levels[column] + 1e-3
    vpd = sweep[keep]
    vcol = curves[column][keep]
    gain = np.gradient(vcol, vpd)

    # Draw the curve, its gain and the span
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(vpd, vcol, color="tab:blue")
    upper.axhspan(figures["swing_col_lo"], figures["swing_col_hi"], color="tab:green", alpha=0.15,
                  label=f"swing {figures['swing']:.3f} V")
    upper.set_ylabel(f"col{column} (V)")
    upper.legend(loc="upper left")
    upper.set_title(title)
    lower.plot(vpd, gain, color="tab:red")
    lower.axhline(measures.GAIN_FRACTION * np.max(gain), color="gray", linestyle="--", label="95% of peak")
    lower.axvline(levels[column], color="gray", linestyle=":", label=f"reset level {levels[column]:.3f} V")
    lower.set_ylim(max(0.0, np.max(gain) - 0.3), np.max(gain) + 0.05)
    lower.set_xlabel("pd (V)")
    lower.set_ylabel("dVcol/dVpd")
    lower.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


def settle_plot(folder, png, title):
    folder = Path(folder)
    names = ["time"] + measures.TRANSFER_COLUMNS + [f"v(pd{c})" for c in range(4)] + measures.CONTROLS
    table = measures.read_table(folder / "settle.txt", names)
    figures = measures.settle_bench(folder)
    column = int(figures["settle_worst_col"])
    time = table["time"]
    col, pd = table[f"v(col{column})"], table[f"v(pd{column})"]

    # Draw the sequence
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5))
    upper.plot(time * 1e6, col, label=f"col{column}")
    upper.plot(time * 1e6, pd, label=f"pd{column}")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.set_title(title)

    # Draw the worst read's distance from its droop line
    start = figures["settle_worst_start_us"] * 1e-6
    kind, _, end = next(item for item in measures.transitions(time, table) if abs(item[1] - start) < 1e-9)
    slope, offset, fit_start = measures.final_line(time, col, start, end)
    inside = (time >= start) & (time <= end)
    error = np.abs(col - (slope * time + offset))[inside]
    lower.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-6) * 1e3)
    lower.axhline(measures.BAND * 1e3, color="gray", linestyle="--", label="1 mV band")
    lower.axvline(figures["settle_time"], color="tab:red", linestyle=":",
                  label=f"{kind.replace('_', ' ')} {figures['settle_time']:.0f} ns")
    lower.set_xlim(0, min((end - start) * 1e9, 3 * figures["settle_time"]))
    lower.set_ylim(1e-3, 2e3)
    lower.set_xlabel("time from the transition (ns)")
    lower.set_ylabel("|col - droop line| (mV)")
    lower.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transfer", required=True, help="run folder of the transfer bench")
    parser.add_argument("--settle", required=True, help="run folder of the settle bench")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", default="", help="netlist of the runs, for the titles")
    arguments = parser.parse_args()
    transfer = Path(arguments.transfer)
    settle = Path(arguments.settle)
    label = f"{arguments.label} " if arguments.label else ""
    transfer_plot(transfer, Path(arguments.out) / "transfer.png", f"transfer, {label}{transfer.name}")
    settle_plot(settle, Path(arguments.out) / "settle.png", f"settling, {label}{settle.name}")


if __name__ == "__main__":
    main()
