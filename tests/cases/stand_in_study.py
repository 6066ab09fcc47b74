"""Stand-in study for the drivers' resume tests"""

import argparse
import sys
import time
from pathlib import Path

from sweep_sizer import drivers
from sweep_sizer.sizing import Score, Variable

VARIABLES = (
    Variable("follower_w", 0.84, 0.96, 0.01),
    Variable("follower_l", 0.4, 1.0, 0.01),
    Variable("ibias", 0.5, 1.2, 0.01),
)


def stand_in(point):
    """A smooth current to minimise, with a settling-like and a gain-like margin."""
    current = 3.4 + point["ibias"] + 0.5 * (point["follower_w"] - 0.84)
    margins = {
        "settling": point["ibias"] * point["follower_w"] / point["follower_l"] ** 0.5 - 0.7,
        "sf_gain": point["follower_l"] - 0.45,
    }
    return Score(objective=current, margins=margins, worst={key: ["tt", value] for key, value in margins.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("storage")
    parser.add_argument("sampler")
    parser.add_argument("--trials", type=int, default=18)
    parser.add_argument("--batch", type=int, default=6)
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--hold-after", type=int, help="hold after this batch is told")
    parser.add_argument("--hold-in", type=int, help="hold while this batch is evaluated")
    parser.add_argument("--flag", help="file written when the study holds")
    arguments = parser.parse_args()

    def hold():
        Path(arguments.flag).write_text("holding\n")
        while True:
            time.sleep(1)

    def evaluate(points, number, positions=None):
        print(f"batch {number}: {len(points)} candidates", flush=True)
        if number == arguments.hold_in:
            hold()
        return [stand_in(point) for point in points]

    def after(study, number):
        if number == arguments.hold_after:
            hold()

    settings = {"sampler": arguments.sampler, "seed": arguments.seed, "batch": arguments.batch,
                "space": [[v.name, v.least, v.most, v.step] for v in VARIABLES]}
    study = drivers.open_study(arguments.storage, "stand_in", settings)
    drivers.run(study, arguments.sampler, arguments.seed, VARIABLES, arguments.trials, arguments.batch, evaluate,
                after)
    found = drivers.best(study)
    print(f"best {found.number} {found.value!r} {sorted(found.params.items())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
