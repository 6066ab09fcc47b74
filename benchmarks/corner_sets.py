"""Search corner benchmark"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import optuna  # noqa: E402

from sweep_sizer import drivers, sizer, sizing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def launch(arguments, cores, log):
    """Start one size command on its own cores; returns the process."""
    command = [sys.executable, "-m", "sweep_sizer", "size", "--sizing", str(arguments.sizing), "--seed",
               str(arguments.seed), "--sampler", arguments.sampler, "--no-write"]
    if arguments.storage_dir:
        command += ["--storage", str(Path(arguments.storage_dir) / f"{log.stem}.db")]
    if log.stem.endswith("-all"):
        command.append("--all-corners")
    return subprocess.Popen(command, cwd=ROOT, stdout=log.open("w"), stderr=subprocess.STDOUT,
                            preexec_fn=lambda: os.sched_setaffinity(0, cores))


def figures(storage, name):
    """The stored study's counts, ngspice CPU seconds and best point."""
    study = optuna.load_study(study_name=name, storage=drivers.storage_url(str(storage)))
    sampled, searched, taken, partial, failed = sizer.counts(study)
    spent = [trial.user_attrs.get("cpu_s") for trial in sampled + searched]
    if any(value is None for value in spent):
        raise SystemExit(f"{name}: a trial records no CPU seconds")
    return {"sampled": len(sampled), "searched": len(searched), "cpu": sum(spent), "best": drivers.best(study)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(ROOT / "sizing" / "pixel_tile.toml"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sampler", default="tpe")
    parser.add_argument("--storage-dir", default=str(ROOT / "build" / "sizing"),
                        help="where the two studies are stored (a finished study is only read again)")
    parser.add_argument("--logs", default=str(ROOT / "build" / "benchmarks"))
    arguments = parser.parse_args()
    plan = sizing.load(arguments.sizing)
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < 2:
        raise SystemExit("the benchmark runs two studies side by side and needs two cores")
    halves = [set(cores[:len(cores) // 2]), set(cores[len(cores) // 2:])]
    logs = Path(arguments.logs)
    logs.mkdir(parents=True, exist_ok=True)
    base = f"{plan.study.name}-{arguments.sampler}-seed{arguments.seed}"
    names = [base, f"{base}-all"]
    print(f"two {arguments.sampler} studies of seed {arguments.seed} side by side, {plan.study.trials} sampler "
          f"trials and at most {plan.search.points} search points each, on {len(halves[0])} and {len(halves[1])} "
          f"cores: {names[0]} (each row at its own search corners) and {names[1]} (every corner)", flush=True)
    started = time.monotonic()
    processes = {name: launch(arguments, half, logs / f"{name}.txt") for name, half in zip(names, halves)}
    found = {}
    for name, process in processes.items():
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        if code != 0:
            raise SystemExit(f"{name} ended with {code}; see {logs / (name + '.txt')}")
        found[name] = dict(figures(Path(arguments.storage_dir) / f"{name}.db", name),
                           process=usage.ru_utime + usage.ru_stime, wall=time.monotonic() - started)
    print(f"{'study':<34} {'trials':>6} {'search':>6} {'ngspice CPU s':>13} {'a trial':>8} {'process CPU s':>13} "
          f"{'best':>8}  best point")
    for name in names:
        entry = found[name]
        count = entry["sampled"] + entry["searched"]
        best = entry["best"]
        point = ", ".join(f"{key} {value:g}" for key, value in sorted(best.params.items())) if best else "none"
        value = f"{best.value:.4g}" if best else "none"
        print(f"{name:<34} {entry['sampled']:>6} {entry['searched']:>6} {entry['cpu']:>13.0f} "
              f"{entry['cpu'] / count:>8.1f} {entry['process']:>13.0f} {value:>8}  {point}")
    one, every = (found[name] for name in names)
    print(f"ngspice CPU a trial: {one['cpu'] / (one['sampled'] + one['searched']):.1f} s against "
          f"{every['cpu'] / (every['sampled'] + every['searched']):.1f} s at every corner, "
          f"{(every['cpu'] / (every['sampled'] + every['searched'])) / (one['cpu'] / (one['sampled'] + one['searched'])):.2f} "
          f"times less; whole study {one['process']:.0f} against {every['process']:.0f} process CPU s, "
          f"{every['process'] / one['process']:.2f} times less")
    same = one["best"] is not None and every["best"] is not None and one["best"].params == every["best"].params
    print("the two studies end at the same point" if same else "the two studies end at different points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
