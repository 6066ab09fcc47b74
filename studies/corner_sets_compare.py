"""A study with search corners against the same study at every corner"""

import argparse
import sys
from pathlib import Path

import optuna

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sweep_sizer import drivers, search, sizer, sizing  # noqa: E402


def load(folder, name):
    path = Path(folder) / f"{name}.db"
    if not path.is_file():
        raise SystemExit(f"error: no stored study {path}")
    return optuna.load_study(study_name=name, storage=drivers.storage_url(str(path)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(ROOT / "sizing" / "pixel_tile.toml"))
    parser.add_argument("--sampler", default="tpe")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"))
    arguments = parser.parse_args()
    plan = sizing.load(arguments.sizing)
    name = f"{plan.study.name}-{arguments.sampler}-seed{arguments.seed}"
    studies = {"search corners": load(arguments.folder, name), "every corner": load(arguments.folder, f"{name}-all")}
    trials = {label: drivers.history(study) for label, study in studies.items()}

    # Where the two studies first ask different points
    first = search.first_difference(*trials.values())
    length = min(len(found) for found in trials.values())
    print(f"{length} places in both; " + (f"the first that differs is batch {first[0]} position {first[1]}" if first
                                          else "every one asks the same point"))
    for label, study in studies.items():
        sampled, searched, taken, partial, failed = sizer.counts(study)
        print(f"{label}: {len(sampled)} sampler trials, {len(searched)} search points, {len(taken)} feasible at every "
              f"corner, {len(partial)} feasible at their search corners only, {len(failed)} failed")
    best = {label: drivers.best(study) for label, study in studies.items()}
    for label, trial in best.items():
        if trial is None:
            print(f"{label}: no best point")
            continue
        point = ", ".join(f"{key} {value:g}" for key, value in sorted(trial.params.items()))
        print(f"{label}: best trial {trial.number} ({trial.user_attrs.get('phase')}), {trial.value:.4f} uA: {point}")
    if all(best.values()):
        print(f"{'guard':<26} " + "  ".join(f"{label:>26}" for label in best))
        for guard in plan.guards:
            cells = []
            for trial in best.values():
                at, value = trial.user_attrs["worst"][guard.label]
                cells.append(f"{value:.4g} at {at}")
            print(f"{guard.label:<26} " + "  ".join(f"{cell:>26}" for cell in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
