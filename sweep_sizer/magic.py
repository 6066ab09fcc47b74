"""Magic runs of the layout generators and extraction"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "layout" / "run_magic.sh"
BUILD = ROOT / "layout" / "build.tcl"

EXTRACT = """
gds read {gds}
load {cell}
select top cell
extract all
"""
NETLIST = """
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh {threshold}
ext2spice -o {netlist}
"""


class MagicError(RuntimeError):
    """A Magic run that failed or left no output."""


def draw(sizes_tcl, cell, folder, timeout=300):
    """Run the generator of one cell in batch Magic; returns the finished process and the GDS path."""
    folder = Path(folder)
    gds = folder / f"{cell}.gds"
    environment = dict(os.environ, SIZES_TCL=str(sizes_tcl), CELL=cell, GDS_OUT=str(gds))
    result = subprocess.run([str(RUN), str(BUILD)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=timeout)
    return result, gds


def extract(gds, cell, folder, netlist=None, capacitance=False, timeout=300):
    """Extract a cell of a GDS in folder; returns the .ext path, and writes a netlist when one is named.

    The netlist holds every wiring capacitor when capacitance is set and none otherwise."""
    folder = Path(folder)
    if not Path(gds).is_file():
        raise MagicError(f"no GDS at {gds}")
    script = EXTRACT.format(gds=gds, cell=cell)
    if netlist:
        script += NETLIST.format(threshold="0" if capacitance else "infinite", netlist=netlist)
    (folder / "extract.tcl").write_text(script + "quit -noprompt\n")
    result = subprocess.run([str(RUN), "extract.tcl"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=timeout)
    ext = folder / f"{cell}.ext"
    if result.returncode != 0 or not ext.is_file() or (netlist and not Path(netlist).is_file()):
        raise MagicError(f"Magic did not extract {cell} from {gds}: {result.stdout[-500:]}")
    return ext
