"""End points of three seeds with the coordinate search"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import optuna  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sweep_sizer import drivers, search, sizer, sizing  # noqa: E402

LABELS = {"tpe": "TPE", "random": "random search"}


def load(folder, name):
    path = Path(folder) / f"{name}.db"
    if not path.is_file():
        raise SystemExit(f"error: no stored study {path}; run python -m sweep_sizer size with its sampler and seed "
                         "first")
    return optuna.load_study(study_name=name, storage=drivers.storage_url(str(path)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(ROOT / "sizing" / "pixel_tile.toml"))
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--samplers", nargs="+", default=["tpe", "random"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"), help="folder of the SQLite studies")
    parser.add_argument("--out", default=str(ROOT / "doc" / "search_seeds.png"))
    arguments = parser.parse_args()
    plan = sizing.load(arguments.sizing)
    names = [variable.name for variable in plan.variables]
    print("sampler  seed  evaluations  sampler's best  after the search  trial  " + "  ".join(names))
    figure, axes = plt.subplots(figsize=(7, 4))
    ends = {}
    for sampler in arguments.samplers:
        ends[sampler] = []
        for seed in arguments.seeds:
            name = f"{plan.study.name}-{sampler}-seed{seed}"
            study = load(arguments.folder, name)
            sampled, searched, _, _, _ = sizer.counts(study)
            start, found = search.sampler_best(study), drivers.best(study)
            ends[sampler].append(found.value if found else None)
            values = "  ".join(f"{found.params[key]:g}" for key in names) if found else ""
            print(f"{sampler:<7}  {seed:>4}  {len(sampled):>4} + {len(searched):<4}  "
                  f"{f'{start.value:.4f}' if start else 'none':>14}  {f'{found.value:.4f}' if found else 'none':>16}  "
                  f"{found.number if found else '':>5}  {values}")
            curve = drivers.convergence(study)
            points = [(count, value) for count, value in enumerate(curve, 1) if value is not None]
            if points:
                axes.step(*zip(*points), where="post", label=f"{LABELS.get(sampler, sampler)}, seed {seed}",
                          linestyle="-" if sampler == "tpe" else "--")
    axes.axvline(plan.study.trials + 0.5, color="grey", linewidth=0.8)
    axes.text(plan.study.trials + 1, axes.get_ylim()[1], " coordinate search", va="top", fontsize=8, color="grey")
    for sampler, values in ends.items():
        if None in values:
            print(f"{sampler}: a seed ended with no feasible point, so the spread is not given")
            continue
        print(f"{sampler}: least current {min(values):.4f} uA, spread of the seeds' end points "
              f"{100 * search.spread(values):.2f}% of the least")
    axes.set_xlabel("evaluations (sampler, then coordinate search)")
    axes.set_ylabel("least column current run at every corner (uA)")
    axes.set_title(f"{plan.study.name}, schematic level")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
