# Bench tolerances against the tight reference at every corner
# Usage: python3 studies/bench_tolerances.py [--benches NAME...] [--levels schematic extracted] [--drawn 8]
#        [--seed 7] [--workers N]
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import candidates, decks, measures, study, tolerance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "pixel_tile.spice"

# Candidate settings of each bench, with the tight abstol and vntol unless named
CANDIDATES = {
    "transfer": {
        "ramp 4 ms, 4 us steps": {"reltol": "1e-5", "tstep": "1n", "tmax": "4u", "tramp": "4m"},
        "ramp 4 ms, 2 us steps": {"reltol": "1e-5", "tstep": "1n", "tmax": "2u", "tramp": "4m"},
        "ramp 4 ms, 8 us steps": {"reltol": "1e-5", "tstep": "1n", "tmax": "8u", "tramp": "4m"},
        "ramp 1 ms, 1 us steps": {"reltol": "1e-5", "tstep": "1n", "tmax": "1u", "tramp": "1m"},
        "ramp 0.25 ms, 0.25 us steps": {"reltol": "1e-5", "tstep": "1n", "tmax": "0.25u", "tramp": "0.25m"},
        "ramp 4 ms, 4 us steps, reltol 1e-4": {"reltol": "1e-4", "tstep": "1n", "tmax": "4u", "tramp": "4m"},
        "ramp 4 ms, 4 us steps, reltol 1e-3": {"reltol": "1e-3", "tstep": "1n", "tmax": "4u", "tramp": "4m"},
        "ramp 4 ms, 8 us steps, reltol 1e-4": {"reltol": "1e-4", "tstep": "1n", "tmax": "8u", "tramp": "4m"},
    },
    "settle": {
        "reltol 1e-5, 10 ns, 6 us reads": {"reltol": "1e-5", "tstep": "0.5n", "tmax": "10n", "tread": "6u"},
        "reltol 1e-3, 2 ns, 6 us reads": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "2n", "tread": "6u"},
        "reltol 1e-5, 2 ns, 3 us reads": {"reltol": "1e-5", "tstep": "0.5n", "tmax": "2n", "tread": "3u"},
        "reltol 1e-3, 10 ns, 6 us reads": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "10n", "tread": "6u"},
        "reltol 1e-3, 10 ns, 3 us reads": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "10n", "tread": "3u"},
        "reltol 1e-4, 10 ns, 3 us reads": {"reltol": "1e-4", "tstep": "0.5n", "tmax": "10n", "tread": "3u"},
        "reltol 1e-3, 5 ns, 3 us reads": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "5n", "tread": "3u"},
        "reltol 1e-3, 10 ns, 2 us reads": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "10n", "tread": "2u"},
        "reltol 1e-3, 10 ns, 3 us reads, 2 ns print": {"reltol": "1e-3", "tstep": "2n", "tmax": "10n", "tread": "3u"},
        "reltol 1e-3, 10 ns, 3 us reads, loose abstol and vntol": {"reltol": "1e-3", "abstol": "1e-12",
                                                                  "vntol": "1e-6", "tstep": "0.5n", "tmax": "10n",
                                                                  "tread": "3u"},
    },
    "supply": {
        "reltol 1e-5, 10 ns": {"reltol": "1e-5", "tstep": "0.5n", "tmax": "10n"},
        "reltol 1e-3, 2 ns": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "2n"},
        "reltol 1e-3, 10 ns": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "10n"},
        "reltol 1e-3, 20 ns": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "20n"},
        "reltol 1e-3, 50 ns": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "50n"},
        "reltol 1e-3, 100 ns": {"reltol": "1e-3", "tstep": "0.5n", "tmax": "100n"},
        "reltol 1e-4, 50 ns": {"reltol": "1e-4", "tstep": "0.5n", "tmax": "50n"},
        "reltol 1e-3, 50 ns, 5 ns print": {"reltol": "1e-3", "tstep": "5n", "tmax": "50n"},
        "reltol 1e-3, 50 ns, loose abstol and vntol": {"reltol": "1e-3", "abstol": "1e-12", "vntol": "1e-6",
                                                       "tstep": "0.5n", "tmax": "50n"},
    },
}

# A lone follower swept in the compatibility mode that sign-off uses and in ngspice's own
LONE = """* lone follower sweep
{models}
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15
Vdd vdd 0 1.8
Vg g 0 0
X1 vdd g s 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
I1 s 0 1u
.control
dc Vg 0 1.8 0.002
rusage all
.endc
.end
"""
MODES = {"hsa": decks.SPICEINIT, "spice3": decks.SPICEINIT.replace("set ngbehavior=hsa\n", "")}


def in_full(settings):
    """A candidate's settings with the tight abstol and vntol where it names none."""
    return {**tolerance.TIGHT, **settings}


def texts(bench):
    """The reference deck and each candidate, as texts with whole include paths."""
    path, settings = tolerance.REFERENCE[bench]
    found = {"reference": (tolerance.with_settings(path.read_text(), settings, path.parent), settings)}
    bench_path = tolerance.BENCHES / f"{bench}.sp"
    base = bench_path.read_text()
    found["as written"] = (tolerance.with_settings(base, {}, bench_path.parent), {})
    for name, settings in CANDIDATES[bench].items():
        found[name] = (tolerance.with_settings(base, in_full(settings), bench_path.parent), in_full(settings))
    return found


def diagnose(cells, build, work):
    """Solver counts of the transfer decks at tt, and of a lone follower in both modes."""
    corner = decks.corners()["tt"]
    print("\nTransfer sweep at tt: ngspice's solver counts", flush=True)
    rows = []
    for name in ("reference", "as written"):
        text = texts("transfer")[name][0]
        deck = work / "diagnose" / name.replace(" ", "_") / "transfer.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        folder = deck.parent / "run"
        output, seconds = decks.run_timed(tolerance.with_rusage(decks.deck_text(deck, corner, cells, {"trim": 0.5},
                                                                                   build)), folder, "transfer")
        counts = tolerance.solver_counts(output)
        points = len(measures.read_table(folder / "transfer.txt", ["v(col0)"])["v(col0)"])
        rows.append([name, f"{seconds:.1f}", points, int(counts["iterations"]),
                     f"{counts['iterations'] / points:.1f}", f"{counts['reorder_seconds']:.2f}"])
    print(study.table(["deck", "CPU s", "points written", "iterations", "a point", "reorder s"], rows))

    # Compare the ramp's curves with the dc sweep's over the span
    sweep, curves, levels = measures.transfer_curves(work / "diagnose" / "reference" / "run")
    grid, ramped, _ = measures.transfer_curves(work / "diagnose" / "as_written" / "run")
    offsets = [measures.curve_offset(sweep, curves[c], grid, ramped[c], 0.8, levels[c] - 0.01) for c in range(4)]
    print(f"ramp's column less the dc sweep's at tt, pd from 0.8 V to 10 mV under the reset level: "
          f"{min(o[0] for o in offsets) * 1e6:.1f} to {max(o[1] for o in offsets) * 1e6:.1f} uV")

    models = "\n".join(line for line in decks.model_lines(corner))
    rows = []
    for mode, init in MODES.items():
        output, seconds = decks.run_timed(LONE.format(models=models), work / "diagnose" / f"lone_{mode}", "lone",
                                          spiceinit=init)
        counts = tolerance.solver_counts(output)
        rows.append([mode, int(counts["iterations"]), f"{counts['iterations'] / 901:.1f}",
                     f"{counts['reorder_seconds'] * 1e3:.1f}"])
    print("\nA lone 0.84/0.5 follower swept over 901 points of a dc sweep")
    print(study.table(["mode", "iterations", "a point", "reorder ms"], rows))


def extract():
    """The extracted tile's netlist, from signoff's extraction of the built layout."""
    print("extracting pixel_tile with signoff", flush=True)
    result = subprocess.run(["signoff", "extract", "signoff/pixel_tile.toml", "pixel_tile"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not EXTRACTED.is_file():
        study.fail(f"signoff extract failed (run make tile first):\n{result.stdout}{result.stderr}")
    return [EXTRACTED]


def main():
    parser = argparse.ArgumentParser(description="each bench's figures and CPU seconds against its tight reference")
    parser.add_argument("--benches", nargs="+", default=list(CANDIDATES), choices=list(CANDIDATES))
    parser.add_argument("--levels", nargs="+", default=["schematic", "extracted"], choices=["schematic", "extracted"],
                        help="the schematic, and the extracted tile of the built layout (make tile)")
    parser.add_argument("--drawn", type=int, default=8, help="sizes drawn for the second stage (0: none)")
    parser.add_argument("--seed", type=int, default=7, help="seed of the drawn sizes")
    parser.add_argument("--workers", type=int, default=decks.workers())
    arguments = parser.parse_args()

    work = study.workdir("bench_tolerances")
    build = work / "build"
    study.render({}, build)
    cells = {"schematic": decks.schematic_cells(build)}
    if "extracted" in arguments.levels:
        cells["extracted"] = extract()

    # Start every run at once, so that the reference and the candidates share one load
    print(f"{', '.join(arguments.levels)}, {arguments.workers} ngspice processes at once, in {work}", flush=True)
    waits = {}
    with tolerance.pool(arguments.workers) as pool:
        for level in arguments.levels:
            for bench in arguments.benches:
                points = tolerance.bench_points(bench)
                for name, (text, _) in texts(bench).items():
                    folder = work / level / bench / name.replace(" ", "_").replace(",", "")
                    waits[level, bench, name] = tolerance.run_points(bench, text, points, cells[level], folder, pool,
                                                                     build)
        runs = {}
        for key, wait in waits.items():
            runs[key] = wait()
            print(f"  {', '.join(key)}: {runs[key].seconds:.0f} CPU s", flush=True)

    # Compare each setting with its reference at each level
    held = True
    order = {}
    for bench in arguments.benches:
        names = [name for level, b, name in runs if b == bench and level == arguments.levels[0] and name != "reference"]
        results = {name: [0, []] for name in names}
        for level in arguments.levels:
            reference = runs[level, bench, "reference"]
            rows = []
            for name in names:
                run = runs[level, bench, name]
                changes = tolerance.compare(bench, reference.figures, run.figures)
                results[name][0] += run.iterations
                results[name][1] += changes
                rows.append([name, run.iterations, f"{run.seconds:.0f}", f"{run.seconds / reference.seconds:.3f}"]
                            + [f"{change.text()} ({change.point})" for change in changes]
                            + ["yes" if tolerance.held(changes) else "no"])
            figures = [f"{t.figure} (within {t.text()})" for t in tolerance.TOLERANCES[bench]]
            print(f"\n{bench}, {level}: reference {reference.iterations} iterations, {reference.seconds:.0f} CPU s, "
                  f"greatest change over {len(reference.figures)} points")
            print(study.table(["setting", "iterations", "CPU s", "of reference"] + figures + ["holds"], rows))
        settings = {name: tuple(result) for name, result in results.items() if name != "as written"}
        order[bench] = tolerance.ranked(settings)
        print(f"holding at {' and '.join(arguments.levels)}, fewest iterations first: "
              f"{'; '.join(order[bench]) or 'none'}")
        if not tolerance.held(results["as written"][1]):
            print(f"the {bench} bench as written does not hold its tolerances")
            held = False

    # Try the holding settings on drawn sizes, fewest iterations first, until one holds there too
    if arguments.drawn:
        tables = candidates.draw(arguments.drawn, arguments.seed)
        print(f"\n{arguments.drawn} sets of sizes drawn from seed {arguments.seed}, schematic level", flush=True)
        for bench in arguments.benches:
            found = texts(bench)
            points = tolerance.bench_points(bench)
            folder = work / "drawn" / bench
            reference = tolerance.drawn_figures(bench, found["reference"][0], tables, points, folder / "reference",
                                                arguments.workers)
            rows, chosen = [], None

            def attempt(name):
                start = decks.child_seconds()
                run = tolerance.drawn_figures(bench, found[name][0], tables, points,
                                              folder / name.replace(" ", "_").replace(",", ""), arguments.workers)
                seconds = decks.child_seconds() - start
                changes, apart = tolerance.judge_drawn(bench, reference, run)
                holds = tolerance.held(changes) and not apart
                rows.append([name, f"{seconds:.0f}"] + [f"{change.text()} ({change.point})" for change in changes]
                            + [len(apart), "yes" if holds else "no"])
                print(f"  {bench}, {name}: {'holds' if holds else 'does not hold'}", flush=True)
                return holds

            for name in order[bench]:
                if attempt(name):
                    chosen = name
                    break
            if chosen is None or found[chosen][0] != found["as written"][0]:
                held = attempt("as written") and held
            figures = [f"{t.figure} (within {t.text()})" for t in tolerance.TOLERANCES[bench]]
            print(f"\n{bench}, drawn sizes: reference failed at {len(reference[1])} of "
                  f"{len(reference[0]) + len(reference[1])} points, greatest change where both measured")
            print(study.table(["setting", "CPU s"] + figures + ["measured by one", "holds"], rows))
            if chosen:
                print(f"chosen: {chosen} ({tolerance.setting_text(in_full(CANDIDATES[bench][chosen]))})")
                if found[chosen][0] != found["as written"][0]:
                    print(f"the {bench} bench as written is not the chosen setting")
                    held = False
            else:
                print("no setting holds on the drawn sizes")
                held = False

    # Sum the binding bench runs, a candidate at every point
    for level in arguments.levels:
        spent = {name: sum(runs[level, bench, name].seconds for bench in arguments.benches)
                 for name in ("reference", "as written")}
        print(f"\nall benches at every point, {level}: reference {spent['reference']:.0f} CPU s, as written "
              f"{spent['as written']:.0f} CPU s, ratio {spent['as written'] / spent['reference']:.3f}")

    if "transfer" in arguments.benches:
        diagnose(cells["schematic"], build, work)
    study.cleanup(work)
    return 0 if held else 1


if __name__ == "__main__":
    study.run_study(lambda: sys.exit(main()))
