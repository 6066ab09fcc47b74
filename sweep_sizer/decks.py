"""Bench decks run by ngspice outside sign-off"""

import concurrent.futures
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from . import measures, spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pixel_tile.limits.toml"
BENCHES = ROOT / "benches"
CELLS = ("pixel", "column", "pixel_tile")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
ERROR = re.compile(r"(?im)^.*(\berror\b|singular matrix|timestep too small|no such vector|unknown subckt|"
                   r"could not find|unable to open|aborted|no internal deck).*$")


class RunError(RuntimeError):
    """An ngspice run that failed."""


Corner = spec.Corner


def corners(limits=LIMITS):
    """The specification's corners by name."""
    return spec.corners(limits)


PASSIVE_FILES = {
    "res": {"typ": "nom", "low": "low", "high": "high"},
    "cap": {"typ": "nom", "low": "low", "high": "high"},
}


def library_path():
    """The kit's combined model library under PDK_ROOT."""
    return Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def model_lines(corner, mismatch=False):
    """The kit's models for a corner: the library's section for its process with the passives'
    parameters and discrete models of its own res and cap corners in place of the nominal ones.

    With mismatch, the process's section that draws each device's mismatch is taken."""
    library = library_path()
    if not os.environ.get("PDK_ROOT") or not library.is_file():
        raise RunError(f"no model library at {library}; set PDK_ROOT")
    section = f"{corner.process}{'_mm' if mismatch else ''}"
    match = re.search(rf"(?ms)^\.lib {re.escape(section)}\s*$(.*?)^\.endl {re.escape(section)}\s*$", library.read_text())
    if not match:
        raise RunError(f"{library} has no section {section}")
    levels = {}
    for part, table in PASSIVE_FILES.items():
        level = getattr(corner, part)
        if level not in table:
            raise RunError(f"corner {corner.name}: {part} corner {level!r} is not one of {', '.join(table)}")
        levels[part] = table[level]
    discrete = (f"rescap/res_{levels['res'].replace('nom', 'typical')}__cap_{levels['cap'].replace('nom', 'typical')}")
    lines = []
    for line in match.group(1).split("\n"):
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if not include:
            if line.strip() and not line.startswith("*"):
                lines.append(line)
            continue
        name = include.group(1)
        name = name.replace("parameters_res_nom", f"parameters_res_{levels['res']}")
        name = name.replace("parameters_cap_nom", f"parameters_cap_{levels['cap']}")
        name = name.replace("rescap/res_typical__cap_typical", discrete)
        target = library.parent / name
        if not target.is_file():
            raise RunError(f"corner {corner.name}: no model file {target}")
        lines.append(f".include {target}")
    return lines


def schematic_cells(build=ROOT / "build"):
    """The rendered cells of a build folder."""
    return [Path(build) / "cells" / f"{cell}.spice" for cell in CELLS]


def deck_body(path, build=ROOT / "build", inline=None):
    """A bench deck less its title and .end, with its own includes given whole paths.

    An include from the project's build folder is taken from build instead, and an include that
    inline names is replaced by the text given for it."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: bench deck not found")
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and inline and match.group(1) in inline:
            body += inline[match.group(1)].rstrip("\n").split("\n")
            continue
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


def run_timed(text, folder, name="deck", timeout=1800, spiceinit=SPICEINIT):
    """Run a deck with ngspice -b in its own folder, one thread; returns its output and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    out_path, err_path = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err, env=environment)

    # Reap the process with wait4, which gives its own CPU time
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            raise RunError(f"ngspice had not finished {path} after {timeout} s")
        time.sleep(0.02)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    output = out_path.read_text(errors="replace") + "\n" + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (folder / f"{name}.out").write_text(output)
    bad = ERROR.search(output)
    if process.returncode != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit {process.returncode}"
        raise RunError(f"ngspice failed in {path}: {where}")
    return output, seconds


def child_seconds():
    """CPU seconds of the processes that this process started and reaped, ngspice's among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, folder, name="deck", timeout=1800):
    """Run a deck with ngspice -b in its own folder, one thread; returns its output."""
    return run_timed(text, folder, name, timeout)[0]


def run_bench(bench, corner, folder, cells=None, conditions=None, build=ROOT / "build"):
    """Run one bench at one corner and return its figures and ngspice's output."""
    if bench not in measures.BENCHES:
        raise RunError(f"no measure for bench {bench!r}")
    text = deck_text(bench, corner, cells or schematic_cells(build), conditions, build)
    output = run(text, folder, bench)
    return measures.BENCHES[bench](folder), output


def workers():
    """ngspice processes to run at once: the cores that this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run_many(jobs, count=None):
    """Run (text, folder, name) decks, one ngspice process a core; their outputs in order.

    Every deck runs to its end before the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, text, folder, name) for text, folder, name in jobs]
        concurrent.futures.wait(futures)
        return [future.result() for future in futures]
