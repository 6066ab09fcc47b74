# Shared bench helpers for the pixel-tile studies
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from sweep_sizer.measures import MeasureError as StudyError
from sweep_sizer.measures import read_table, transfer_measure, widest_span  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes" / "pixel_tile.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
LIB = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
MAX_JOBS = 3
TRIM_BITS = 6

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.71, -20),
    "ss_hot": ("ss", 1.71, 85),
    "ff_cold": ("ff", 1.89, -20),
    "ff_hot": ("ff", 1.89, 85),
    "sf_cold": ("sf", 1.71, -20),
    "fs_hot": ("fs", 1.71, 85),
}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_study(main):
    """Run a study's main, turning a study error into a message and exit 1."""
    try:
        main()
    except StudyError as error:
        fail(str(error))


def workdir(name):
    """A fresh temporary folder for one study."""
    return Path(tempfile.mkdtemp(prefix=f"sweep_sizer_{name}_"))


def render(base, overrides, build):
    """Copy the sizes file, set the given keys and render it into build."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    text = SIZES.read_text()
    for key, value in overrides.items():
        pattern = re.compile(rf"^({re.escape(key)}\s*=\s*)(\S+)(.*)$", re.M)
        if not pattern.search(text):
            raise StudyError(f"key {key} not in {SIZES}")
        text = pattern.sub(lambda m: f"{m.group(1)}{value}{m.group(3)}", text, count=1)
    sizes = build / "sizes.toml"
    sizes.write_text(text)
    result = subprocess.run(
        [sys.executable, "-m", "sweep_sizer", "render", "--sizes", str(sizes),
         "--templates", str(ROOT / "cells"), "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"render failed: {result.stderr.strip()}")
    return build / "cells"


def sizes_value(key):
    match = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", SIZES.read_text(), re.M)
    if not match:
        raise StudyError(f"{key} not in {SIZES}")
    return float(match.group(1))


def patch_line(path, prefix, new_line):
    """Replace the one netlist line that starts with prefix."""
    path = Path(path)
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.startswith(prefix)]
    if len(hits) != 1:
        raise StudyError(f"{path}: {len(hits)} lines start with {prefix!r}")
    lines[hits[0]] = new_line
    path.write_text("\n".join(lines) + "\n")


def header(cells, corner, title, options=".option reltol=1e-5 vntol=1e-8 abstol=1e-14 gmin=1e-15"):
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


def trim_sources(codes, vdd, prefix="trim", tile=True):
    """Voltage sources for each column's trim bits; codes is a list per column."""
    lines = []
    for col, code in enumerate(codes):
        for bit in range(TRIM_BITS):
            node = f"{prefix}{col}_{bit}" if tile else f"{prefix}{bit}"
            level = vdd if (code >> bit) & 1 else 0
            lines.append(f"Vt{col}_{bit} {node} 0 {level}")
    return "\n".join(lines) + "\n"


def tile_instance(pd="pd", col="col"):
    pds = " ".join(f"{pd}{c}" if pd else "pdf" for c in range(4))
    cols = " ".join(f"{col}{c}" for c in range(4))
    trims = " ".join(f"trim{c}_{b}" for c in range(4) for b in range(TRIM_BITS))
    return f"X1 vdd vss ibias rst_n sel_n pre {pds} {cols}\n+ {trims} pixel_tile\n"


def run_deck(folder, deck, name="deck"):
    """Write deck into its own folder, run ngspice -b there, return stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, env=env, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + "\n" + result.stderr)
    bad = re.search(r"(?im)^.*(error|singular matrix|timestep too small|no such vector|"
                    r"unknown subckt|could not find|not found|aborted).*$", result.stdout + result.stderr)
    if result.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise StudyError(f"ngspice failed in {folder}/{name}.cir: {where}")
    return result.stdout


def run_many(jobs):
    """Run (folder, deck) pairs, MAX_JOBS at once; results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = [pool.submit(run_deck, folder, deck) for folder, deck in jobs]
        return [f.result() for f in futures]


def values(stdout, names):
    """Pull 'name = value' lines printed by the deck's control block."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", stdout, re.M | re.I)
        if not match:
            raise StudyError(f"measure {name} missing from ngspice output")
        # A value from an ac analysis prints as "real,imaginary"; only a real one is taken
        text = match.group(1)
        real, comma, imaginary = text.partition(",")
        try:
            found[name] = float(real)
            complex_part = float(imaginary) if comma else 0.0
        except ValueError:
            raise StudyError(f"measure {name} is not a number: {text!r}") from None
        if complex_part != 0:
            raise StudyError(f"measure {name} is complex: {text!r}")
        if not np.isfinite(found[name]):
            raise StudyError(f"measure {name} is not a finite number: {match.group(1)!r}")
    return found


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


def cleanup(folder):
    if os.environ.get("STUDY_KEEP"):
        print(f"(run folders kept in {folder})")
    else:
        shutil.rmtree(folder, ignore_errors=True)
