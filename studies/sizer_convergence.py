"""Convergence of TPE, differential evolution and random search"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import optuna  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sweep_sizer import drivers  # noqa: E402

LABELS = {"tpe": "TPE", "de": "differential evolution", "random": "random search"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", default="pixel_tile", help="the sizing file's study name")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"), help="folder of the SQLite studies")
    parser.add_argument("--out", default=str(ROOT / "doc" / "sizing_convergence.png"))
    arguments = parser.parse_args()

    # Read each sampler's stored study
    curves = {}
    for sampler in LABELS:
        name = f"{arguments.study}-{sampler}-seed{arguments.seed}"
        path = Path(arguments.folder) / f"{name}.db"
        if not path.is_file():
            print(f"error: no stored study {path}; run python -m sweep_sizer size --sampler {sampler} "
                  f"--seed {arguments.seed} --no-write first", file=sys.stderr)
            return 1
        study = optuna.load_study(study_name=name, storage=drivers.storage_url(str(path)))
        curves[sampler] = drivers.convergence(study)
        found = drivers.best(study)
        first = drivers.first_feasible(study)
        print(f"{LABELS[sampler]}: {len(curves[sampler])} evaluations, first feasible at evaluation "
              f"{first if first else 'none'}, best "
              f"{f'{found.value:.4f} uA at trial {found.number}' if found else 'none'}")

    # Draw best feasible objective against evaluations
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for sampler, curve in curves.items():
        points = [(count, value) for count, value in enumerate(curve, 1) if value is not None]
        if points:
            axes.step(*zip(*points), where="post", label=LABELS[sampler])
    axes.set_xlabel("evaluations")
    axes.set_ylabel("least feasible column current (uA)")
    axes.set_title(f"{arguments.study}, seed {arguments.seed}, schematic level, seven corners")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
