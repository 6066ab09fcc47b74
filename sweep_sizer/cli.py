"""sweep-sizer command"""

import argparse
import dataclasses
import shutil
import sys
import tempfile
import time
from pathlib import Path

from . import datasheet, decks, evaluate, measures, render, runner, sizes, spec
from .sizes import SizesError


def size_command(arguments):
    """Run or resume a sizing study and write its best feasible point to the sizes file."""
    from . import drivers, sizer, sizing

    try:
        plan = sizing.load(arguments.sizing)
        study = plan.study
        sampler = arguments.sampler or study.sampler
        seed = study.seed if arguments.seed is None else arguments.seed
        trials = arguments.trials or study.trials
        batch = arguments.batch or study.batch
        if trials < 1 or batch < 1:
            raise sizing.SizingError("trials and batch must be at least 1")
        if arguments.points is not None and arguments.points < 0:
            raise sizing.SizingError("points must be 0 or more")
        if arguments.all_corners:
            plan.search = dataclasses.replace(plan.search, sets=False)
        name = arguments.study or f"{study.name}-{sampler}-seed{seed}" + ("-all" if arguments.all_corners else "")
        storage = arguments.storage or str(render.ROOT / "build" / "sizing" / f"{name}.db")
        output = None if arguments.no_write else Path(arguments.output or plan.sizes_path)
    except sizing.SizingError as error:
        print(f"sweep-sizer: error: {error}", file=sys.stderr)
        return 1
    work = Path(arguments.work) if arguments.work else Path(tempfile.mkdtemp(prefix="sweep_sizer_size_"))
    try:
        code = sizer.run(plan, sampler, seed, trials, batch, storage, name, work, output,
                         keep=arguments.work is not None, points=arguments.points)
    except (sizing.SizingError, drivers.StudyError, runner.RunnerError, decks.RunError, SizesError,
            spec.SpecError) as error:
        print(f"sweep-sizer: error: {error}", file=sys.stderr)
        return 1
    if arguments.work is None:
        shutil.rmtree(work, ignore_errors=True)
    return code


def evaluate_command(arguments):
    """Run the binding rows' benches at schematic level and print each row's worst figure."""
    try:
        table = sizes.load(arguments.sizes)
        corners = spec.corners(arguments.limits)
        rows, left = evaluate.binding_rows(spec.rows(arguments.limits))
        if arguments.corners:
            unknown = [name for name in arguments.corners if name not in corners]
            if unknown:
                raise spec.SpecError(f"unknown corner {unknown[0]} (have {', '.join(corners)})")
            corners = {name: corners[name] for name in arguments.corners}
            rows = [row for row in rows if not row.corners or set(row.corners) <= set(corners)]
        if not rows:
            raise spec.SpecError(f"{arguments.limits} holds no binding row with a bench")
    except (SizesError, spec.SpecError) as error:
        print(f"sweep-sizer: error: {error}", file=sys.stderr)
        return 1
    work = Path(arguments.work) if arguments.work else Path(tempfile.mkdtemp(prefix="sweep_sizer_evaluate_"))
    start = time.monotonic()
    print(f"evaluating {arguments.sizes} at schematic level at {len(corners)} corners, {decks.workers()} ngspice processes at once, "
          f"in {work}", flush=True)

    def progress(done, total, job, found):
        failed = sum(1 for outcome in found.values() if not outcome.ok)
        state = "failed" if failed else "done"
        print(f"[{done}/{total}] {job.name} at {evaluate.point_label(job)}: {state} "
              f"({time.monotonic() - start:.0f} s)", flush=True)

    try:
        results = evaluate.evaluate(table, rows, corners, work, progress=progress)
    except (runner.RunnerError, decks.RunError, SizesError, spec.SpecError) as error:
        print(f"sweep-sizer: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(evaluate.table_lines(results, left)))
    if arguments.work is None and all(result.worst is not None for result in results):
        shutil.rmtree(work, ignore_errors=True)
    else:
        print(f"run folders kept in {work}")
    return 0 if all(result.worst is not None for result in results) else 1


def offset_command(arguments):
    """Calibrate one mismatch sample on reset reads under sign-off's command bench and print the
    four columns' offsets."""
    import os

    from . import calibrate, offset

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"sweep-sizer: error: {missing[0]} is not set; the offset bench runs under signoff's command bench",
              file=sys.stderr)
        return 1
    try:
        table = sizes.load(arguments.sizes)
        target, half = sizes.calibration(table, arguments.sizes)
        vdd = float(os.environ["SIGNOFF_VDD"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        draws = offset.Draws(int(os.environ["SIGNOFF_SEED"]), os.environ["SIGNOFF_CORNER"],
                             sizes.reads_per_code(table))
        sample = offset.run_sample([f".include {os.environ['SIGNOFF_HEADER']}"], [os.environ["SIGNOFF_NETLIST"]],
                                   vdd, target, half, os.environ["SIGNOFF_DIR"], draws=draws, kelvin=kelvin)
    except (SizesError, ValueError, calibrate.CalibrationError, offset.OffsetError, decks.RunError) as error:
        print(f"sweep-sizer: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(sample.lines()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    render_parser = commands.add_parser("render", help="render netlists and layout sizes from a sizes file")
    render_parser.add_argument("--sizes", default="sizes/pixel_tile.toml")
    render_parser.add_argument("--templates", default="cells")
    render_parser.add_argument("--build", default="build")
    measure_parser = commands.add_parser("measure", help="print the figures of one bench run from the files it wrote")
    measure_parser.add_argument("bench", choices=sorted(measures.BENCHES))
    measure_parser.add_argument("folder")
    table_parser = commands.add_parser("datasheet", help="print corner tables of rows from sign-off values files")
    table_parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of the schematic runs")
    table_parser.add_argument("--extracted", required=True, help="values.csv of the extracted run")
    table_parser.add_argument("rows", nargs="+")
    evaluate_parser = commands.add_parser("evaluate", help="print each binding row's worst figure, corner and "
                                          "margin at schematic level")
    evaluate_parser.add_argument("--sizes", default=str(render.ROOT / "sizes" / "pixel_tile.toml"))
    evaluate_parser.add_argument("--limits", default=str(spec.LIMITS))
    evaluate_parser.add_argument("--corners", nargs="+", help="a subset of the specification's corners")
    evaluate_parser.add_argument("--work", help="folder for the run folders, kept after the run")
    offset_parser = commands.add_parser("offset", help="calibrate one mismatch sample on reset reads under "
                                        "signoff's command bench and print each column's offset")
    offset_parser.add_argument("--sizes", default="sizes/pixel_tile.toml")
    size_parser = commands.add_parser("size", help="run or resume a sizing study and write its best feasible "
                                      "point to the sizes file")
    size_parser.add_argument("--sizing", default=str(render.ROOT / "sizing" / "pixel_tile.toml"))
    size_parser.add_argument("--sampler", choices=["tpe", "random", "de"], help="the sizing file's unless given")
    size_parser.add_argument("--seed", type=int)
    size_parser.add_argument("--trials", type=int, help="the study's count of trials")
    size_parser.add_argument("--batch", type=int, help="candidates a batch (for de, a generation)")
    size_parser.add_argument("--points", type=int, help="the coordinate search's budget of points (the sizing "
                             "file's unless given; 0 for no search)")
    size_parser.add_argument("--all-corners", action="store_true", help="run every candidate at every search "
                             "corner instead of each row at its own corners")
    size_parser.add_argument("--study", help="study name (NAME-SAMPLER-seedSEED of the sizing file by default)")
    size_parser.add_argument("--storage", help="an SQLite file or any storage URL that Optuna takes "
                             "(build/sizing/STUDY.db by default)")
    size_parser.add_argument("--output", help="sizes file to write (the one that the sizing file names by default)")
    size_parser.add_argument("--no-write", action="store_true", help="write no sizes file")
    size_parser.add_argument("--work", help="folder for the run folders, kept after the run")
    arguments = parser.parse_args(argv)

    if arguments.command == "size":
        return size_command(arguments)

    if arguments.command == "evaluate":
        return evaluate_command(arguments)

    if arguments.command == "offset":
        return offset_command(arguments)

    if arguments.command == "datasheet":
        try:
            lines = datasheet.tables(arguments.rows, arguments.schematic, arguments.extracted)
        except (datasheet.DatasheetError, OSError) as error:
            print(f"sweep-sizer: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    if arguments.command == "measure":
        try:
            lines = measures.bench_lines(arguments.bench, arguments.folder)
        except measures.MeasureError as error:
            print(f"sweep-sizer: error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    if arguments.command == "render":
        try:
            written = render.render_all(arguments.sizes, arguments.templates, arguments.build)
        except SizesError as error:
            print(f"sweep-sizer: error: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
