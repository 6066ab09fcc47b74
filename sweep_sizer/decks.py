"""Bench decks run by ngspice outside sign-off"""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

from . import measures

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pixel_tile.limits.toml"
BENCHES = ROOT / "benches"
CELLS = ("pixel", "column", "pixel_tile")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
ERROR = re.compile(r"(?im)^.*(\berror\b|singular matrix|timestep too small|no such vector|unknown subckt|"
                   r"could not find|unable to open|aborted|no internal deck).*$")


class RunError(RuntimeError):
    """An ngspice run that failed."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits=LIMITS):
    """The specification's corners by name."""
    table = tomllib.loads(Path(limits).read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"))
    if not found:
        raise RunError(f"{limits} names no corner")
    return found


def model_lines(corner):
    """The kit's models for a corner, with the passives' corner where it is not typical."""
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not pdk or not library.is_file():
        raise RunError(f"no model library at {library}; set PDK_ROOT")
    lines = [f".lib {library} {corner.process}"]
    for part, level in (("res", corner.res), ("cap", corner.cap)):
        if level != "typ":
            lines.append(f".include {library.parent}/continuous/parameters_{part}_{level}.spice")
    return lines


def schematic_cells(build=ROOT / "build"):
    """The rendered cells of a build folder."""
    return [Path(build) / "cells" / f"{cell}.spice" for cell in CELLS]


def deck_body(path, build=ROOT / "build"):
    """A bench deck less its title and .end, with its own includes given whole paths.

    An include from the project's build folder is taken from build instead."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: bench deck not found")
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if target.is_relative_to(ROOT / "build"):
                target = Path(build).resolve() / target.relative_to(ROOT / "build")
            if not target.is_file():
                raise RunError(f"{path}: included file {target} not found")
            line = f".include {target}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return body


def deck_text(bench, corner, cells, conditions=None, build=ROOT / "build"):
    """One runnable deck: models, temperature, cells, the bench, and the conditions last."""
    path = BENCHES / f"{bench}.sp" if not str(bench).endswith(".sp") else Path(bench)
    lines = [f"* {Path(path).stem} at {corner.name}"]
    lines += model_lines(corner)
    lines.append(f".temp {corner.temp}")
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += deck_body(path, build)
    lines.append(f".param vdd={corner.vdd}")
    lines += [f".param {name}={value}" for name, value in (conditions or {}).items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name="deck", timeout=1800):
    """Run a deck with ngspice -b in its own folder, one thread; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice had not finished {path} after {timeout} s") from None
    output = result.stdout + "\n" + result.stderr
    (folder / f"{name}.out").write_text(output)
    bad = ERROR.search(output)
    if result.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise RunError(f"ngspice failed in {path}: {where}")
    return output


def run_bench(bench, corner, folder, cells=None, conditions=None, build=ROOT / "build"):
    """Run one bench at one corner and return its figures and ngspice's output."""
    if bench not in measures.BENCHES:
        raise RunError(f"no measure for bench {bench!r}")
    text = deck_text(bench, corner, cells or schematic_cells(build), conditions, build)
    output = run(text, folder, bench)
    return measures.BENCHES[bench](folder), output
