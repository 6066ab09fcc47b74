# Parts of the column current at the supply row's conditions, schematic level
# Usage: python3 studies/supply_parts.py [CORNER ...]   (default: ff_hot sf_cold)
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicebench as sb  # noqa: E402

from sweep_sizer import decks, geometry, measures, sizes  # noqa: E402

C_LOAD = 2e-12
TRIM = 1
NFET = "msky130_fd_pr__nfet_01v8"
SUPPLY_COLUMNS = ["time", "i(vdd)", "i(vbias)"] + measures.TRANSFER_COLUMNS + measures.CONTROLS


def column_op(build, corner, levels, bits):
    """Sink and trim switch currents of column 0 with every column held at its mean read level."""
    text = decks.deck_text("supply", corner, decks.schematic_cells(build), {"trim": TRIM}, build)
    held = "".join(f"Vhold{c} col{c} 0 {np.mean(levels[c]):.6f}\n" for c in range(4))
    fingers = geometry.folds(sizes.flatten(sizes.load(sb.SIZES)))["bias"][0]
    names = {"sink": " + ".join(f"@m.xtile.xc0.xbias{f}.{NFET}[id]" for f in range(fingers))}
    names.update({f"switch{b}": f"@m.xtile.xc0.xsw{b}.{NFET}[id]" for b in range(bits)})
    control = ".control\nset numdgt=12\nop\n" + "".join(f"let {k} = {v}\n" for k, v in names.items())
    control += "print " + " ".join(names) + "\n.endc"
    text, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: held + control, text)
    if count != 1:
        raise sb.StudyError("the supply bench has no single control block")
    return sb.values(decks.run(text, build / f"op_{corner.name}", "op"), list(names))


def main():
    names = sys.argv[1:] or ["ff_hot", "sf_cold"]
    corners = decks.corners()
    build = sb.workdir("supply_parts")
    sb.render(None, {}, build)
    ibias = sb.sizes_value("ibias") * 1e-6
    bits = int(sb.sizes_value("trim_bits"))
    rows = []
    for name in names:
        corner = corners[name]
        print(f"running the supply bench and its op at {name}, trim {TRIM}", flush=True)
        folder = build / f"supply_{name}"
        figures, _ = decks.run_bench("supply", corner, folder, decks.schematic_cells(build), {"trim": TRIM}, build)
        reads = measures.supply_reads(measures.read_table(folder / "supply.txt", SUPPLY_COLUMNS))
        op = column_op(build, corner, reads["levels"], bits)

        # Split the column's mean current into its parts
        share = reads["selected"] / reads["span"]
        recharge = C_LOAD * sum(reads["levels"][0]) / reads["span"]
        sink = op["sink"] * share
        dac = sum(op[f"switch{b}"] for b in range(bits)) * share
        reference = ibias / 4
        total = recharge + sink + dac + reference
        rows.append([name, f"{figures['column_current']:.3f}", f"{sink * 1e6:.3f}", f"{dac * 1e6:.3f}",
                     f"{reference * 1e6:.3f}", f"{recharge * 1e6:.3f}", f"{(sink + dac + reference) * 1e6:.3f}",
                     f"{total * 1e6:.3f}", f"{np.mean(reads['levels'][0]):.3f}", f"{share:.3f}"])
    print(sb.table(["corner", "bench uA", "sink uA", "DAC uA", "reference uA", "recharge uA",
                    "sink + DAC + reference uA", "sum uA", "mean read level V", "selected share"], rows))
    sb.cleanup(build)


if __name__ == "__main__":
    sb.run_study(main)
