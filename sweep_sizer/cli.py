"""sweep-sizer command"""

import argparse
import sys

from . import datasheet, measures, render
from .sizes import SizesError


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
    arguments = parser.parse_args(argv)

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
