"""Short benches against their tight reference"""

import pytest

from sweep_sizer import decks, study, tolerance

CORNER = "ff_hot"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("short_benches")
    build = work / "build"
    print("rendering the committed sizes", flush=True)
    study.render({}, build)
    cells = decks.schematic_cells(build)

    # Run every bench and its reference at the design's worst corner, all at once
    print(f"running transfer, settle and supply and their references at {CORNER} (schematic)", flush=True)
    waits = {}
    with tolerance.pool() as pool:
        for bench, (path, settings) in tolerance.REFERENCE.items():
            points = [point for point in tolerance.bench_points(bench) if point[0].name == CORNER]
            bench_path = tolerance.BENCHES / f"{bench}.sp"
            texts = {"reference": tolerance.with_settings(path.read_text(), settings, path.parent),
                     "short": tolerance.with_settings(bench_path.read_text(), {}, bench_path.parent)}
            for name, text in texts.items():
                waits[bench, name] = tolerance.run_points(bench, text, points, cells, work / bench / name, pool,
                                                          build)
        return {key: wait() for key, wait in waits.items()}


@pytest.mark.parametrize("bench", list(tolerance.REFERENCE))
def test_short_bench_holds_its_reference(runs, bench):
    reference, short = runs[bench, "reference"], runs[bench, "short"]
    changes = tolerance.compare(bench, reference.figures, short.figures)
    for change in changes:
        print(f"{bench} {change.tolerance.figure} at {change.point}: reference {change.reference:.6g}, "
              f"short {change.value:.6g}, change {change.text()} (within {change.tolerance.text()})", flush=True)
    print(f"{bench}: {short.iterations} iterations and {short.seconds:.1f} CPU s against {reference.iterations} and "
          f"{reference.seconds:.1f} CPU s", flush=True)
    assert tolerance.held(changes)
    assert short.iterations < reference.iterations / 2
