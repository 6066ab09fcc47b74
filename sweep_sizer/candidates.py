"""Candidate sizes drawn for benchmarks and studies"""

import numpy as np

from . import runner, sizes

# Design variables of the sizer's first study, each with its least and greatest value and its grid
VARIABLES = {
    "follower_w": (0.42, 0.96, 0.005),
    "follower_l": (0.4, 1.0, 0.005),
    "photodiode_width": (3.0, 4.82, 0.005),
    "photodiode_height": (4.0, 8.9, 0.005),
    "ibias": (0.5, 1.2, 0.01),
}


def draw(count, seed, base=None, variables=VARIABLES):
    """Sizes tables spread over the variables on their grids from a fixed seed, the rest as in base."""
    generator = np.random.default_rng(seed)
    base = base if base is not None else sizes.load(runner.ROOT / "sizes" / "pixel_tile.toml")
    tables = []
    for _ in range(count):
        overrides = {}
        for name, (least, most, step) in variables.items():
            steps = int(round((most - least) / step))
            overrides[name] = round(least + step * int(generator.integers(0, steps + 1)), 6)
        tables.append(runner.candidate(base, overrides))
    return tables
