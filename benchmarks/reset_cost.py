"""Cost of a model load against a reset"""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, runner, sizes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="ngspice CPU seconds of one candidate alone and of a batch")
    parser.add_argument("--bench", default="pd_node")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--candidates", type=int, default=21)
    arguments = parser.parse_args()

    base = sizes.load(ROOT / "sizes" / "pixel_tile.toml")
    tables = [runner.candidate(base, {"photodiode_width": round(3.0 + 0.05 * k, 3),
                                      "follower_w": round(0.6 + 0.01 * k, 3),
                                      "follower_l": round(0.55 + 0.01 * k, 3),
                                      "ibias": round(0.7 + 0.01 * k, 3)}) for k in range(arguments.candidates)]
    job = runner.job(arguments.bench, decks.corners()[arguments.corner])
    work = Path(tempfile.mkdtemp(prefix="sweep_sizer_reset_cost_"))
    found = {}
    for count in (1, arguments.candidates):
        print(f"{arguments.bench} at {arguments.corner}, {count} candidates in one process", flush=True)
        start = decks.child_seconds()
        outcomes = runner.run_batch(tables[:count], [job], work / f"batch{count}", per_process=count,
                                    keep_files=False)[job]
        found[count] = decks.child_seconds() - start
        failed = [outcome.reason for outcome in outcomes if not outcome.ok]
        if failed:
            print(f"error: {len(failed)} candidates failed, the first: {failed[0]}", file=sys.stderr)
            return 1
    extra = (found[arguments.candidates] - found[1]) / (arguments.candidates - 1)
    print(f"one candidate alone: {found[1]:.2f} CPU s")
    print(f"{arguments.candidates} candidates: {found[arguments.candidates]:.2f} CPU s, "
          f"{extra:.3f} CPU s for each candidate after the first")
    print(f"bound on the ratio for this bench: {found[1] / extra:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
