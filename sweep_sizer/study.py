"""Study decks and helpers"""

import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from . import decks
from . import render as render_module
from . import sizes as sizes_module
from .measures import MeasureError as StudyError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "pixel_tile.toml"
TEMPLATES = ROOT / "cells"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LIB = decks.library_path()
OPTIONS = ".option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15"

# Process, vdd and temperature of the specification's corners; the study decks keep typical passives
CORNERS = {name: (corner.process, corner.vdd, corner.temp) for name, corner in decks.corners().items()}


def fail(message):
    """Print an error and exit 1."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_study(main):
    """Run a study's main, turning a measure or ngspice failure into a message and exit 1."""
    try:
        main()
    except (StudyError, decks.RunError) as error:
        fail(str(error))


def workdir(name):
    """A fresh temporary folder for one study."""
    return Path(tempfile.mkdtemp(prefix=f"sweep_sizer_{name}_"))


def cleanup(folder):
    """Remove a study's folder unless STUDY_KEEP is set."""
    if os.environ.get("STUDY_KEEP"):
        print(f"(run folders kept in {folder})")
    else:
        shutil.rmtree(folder, ignore_errors=True)


def render(overrides, build):
    """Render a copy of the sizes file with the given keys changed into build; returns its cells folder."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    text = SIZES.read_text()

    # Change each key on its own line so the copy keeps the file's comments and order
    for key, value in overrides.items():
        pattern = re.compile(rf"^({re.escape(key)}\s*=\s*)(\S+)(.*)$", re.M)
        if not pattern.search(text):
            raise StudyError(f"key {key} not in {SIZES}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(3)}", text, count=1)
    sizes = build / "sizes.toml"
    sizes.write_text(text)

    try:
        render_module.render_all(sizes, TEMPLATES, build)
    except sizes_module.SizesError as error:
        raise StudyError(f"render failed: {error}") from None
    return build / "cells"


def sizes_value(key):
    """One value of the committed sizes file."""
    try:
        values = sizes_module.flatten(sizes_module.load(SIZES))
    except sizes_module.SizesError as error:
        raise StudyError(str(error)) from None
    if key not in values:
        raise StudyError(f"{key} not in {SIZES}")
    return float(values[key])


def patch_line(path, prefix, new_line):
    """Replace the one netlist line that starts with prefix."""
    path = Path(path)
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.startswith(prefix)]
    if len(hits) != 1:
        raise StudyError(f"{path}: {len(hits)} lines start with {prefix!r}")
    lines[hits[0]] = new_line
    path.write_text("\n".join(lines) + "\n")


def header(cells, corner, title, options=OPTIONS):
    """Title, models, cells, temperature and supplies of a study deck at a (process, vdd, temp) corner."""
    process, vdd, temp = corner
    if not PDK_ROOT or not LIB.is_file():
        raise StudyError(f"no model library at {LIB}; set PDK_ROOT")
    return "\n".join([
        f"* {title}",
        f".lib {LIB} {process}",
        f".include {cells}/pixel.spice",
        f".include {cells}/column.spice",
        f".include {cells}/pixel_tile.spice",
        f".temp {temp}",
        options,
        f".param vdd={vdd}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]) + "\n"


def trim_bits():
    """The trim bits of the committed sizes file."""
    return int(sizes_value("trim_bits"))


def mid_code():
    """The code that switches on the top bit alone, half of the DAC's span."""
    return 2 ** (trim_bits() - 1)


def top_code():
    """The code that switches on every bit."""
    return 2 ** trim_bits() - 1


def trim_sources(codes, vdd, prefix="trim", tile=True, bits=None):
    """Voltage sources for each column's trim bits; codes holds one code a column."""
    bits = trim_bits() if bits is None else bits
    lines = []
    for col, code in enumerate(codes):
        for bit in range(bits):
            node = f"{prefix}{col}_{bit}" if tile else f"{prefix}{bit}"
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"Vt{col}_{bit} {node} 0 {level}")
    return "\n".join(lines) + "\n"


def tile_instance(pd="pd", col="col", bits=None):
    """The tile with its own pd node a pixel, or every pd on pdf when pd is None."""
    bits = trim_bits() if bits is None else bits
    pds = " ".join(f"{pd}{c}" if pd else "pdf" for c in range(4))
    cols = " ".join(f"{col}{c}" for c in range(4))
    trims = " ".join(f"trim{c}_{b}" for c in range(4) for b in range(bits))
    return f"X1 vdd vss ibias rst_n sel_n pre {pds} {cols}\n+ {trims} pixel_tile\n"


def table(headers, rows):
    """A plain text table."""
    cells = [[str(h) for h in headers]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(r[k]) for r in cells) for k in range(len(headers))]
    out = []
    for n, row in enumerate(cells):
        out.append("  ".join(c.rjust(w) for c, w in zip(row, widths)))
        if n == 0:
            out.append("  ".join("-" * w for w in widths))
    return "\n".join(out)


def show_progress(done, total, entry, found):
    """A line for each deck that the batch runner finishes, with its failed candidates."""
    failed = sum(1 for outcome in found.values() if not outcome.ok)
    note = f", {failed} failed" if failed else ""
    print(f"  {done}/{total} decks: {entry.label}{note}", flush=True)


def figures_of(outcomes, entry):
    """Every candidate's figures of one job; fails on any failed candidate."""
    failed = [f"{entry.label} candidate {n}: {outcome.reason}" for n, outcome in enumerate(outcomes[entry])
              if not outcome.ok]
    if failed:
        raise StudyError("; ".join(failed))
    return [outcome.figures for outcome in outcomes[entry]]
