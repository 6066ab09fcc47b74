# Parts of the column current at the supply row's conditions, schematic level
# Usage: python3 studies/supply_parts.py [CORNER ...]   (default: ff_hot sf_cold)
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, geometry, measures, sizes, study  # noqa: E402

C_LOAD = 2e-12
TRIM = 1
NFET = "msky130_fd_pr__nfet_01v8"
SUPPLY_COLUMNS = ["time", "i(vdd)", "i(vbias)"] + measures.TRANSFER_COLUMNS + measures.CONTROLS


def op_names(bits):
    """Sink and trim switch currents of column 0 as the op deck prints them, by name."""
    fingers = geometry.folds(sizes.flatten(sizes.load(study.SIZES)))["bias"][0]
    names = {"sink": " + ".join(f"@m.xtile.xc0.xbias{f}.{NFET}[id]" for f in range(fingers))}
    names.update({f"switch{b}": f"@m.xtile.xc0.xsw{b}.{NFET}[id]" for b in range(bits)})
    return names


def op_deck(build, corner, levels, names):
    """The supply bench with every column held at its mean read level and an op in place of its run."""
    text = decks.deck_text("supply", corner, decks.schematic_cells(build), {"trim": TRIM}, build)
    held = "".join(f"Vhold{c} col{c} 0 {np.mean(levels[c]):.6f}\n" for c in range(4))
    control = ".control\nset numdgt=12\nop\n" + "".join(f"let {k} = {v}\n" for k, v in names.items())
    control += "print " + " ".join(names) + "\n.endc"
    text, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: held + control, text)
    if count != 1:
        raise study.StudyError("the supply bench has no single control block")
    return text


def main():
    names = sys.argv[1:] or ["ff_hot", "sf_cold"]
    corners = decks.corners()
    build = study.workdir("supply_parts")
    study.render({}, build)
    ibias = study.sizes_value("ibias") * 1e-6
    bits = int(study.sizes_value("trim_bits"))
    currents = op_names(bits)

    # Run the supply bench at every corner
    print(f"running the supply bench at {', '.join(names)}, trim {TRIM}", flush=True)
    cells = decks.schematic_cells(build)
    jobs = [(decks.deck_text("supply", corners[name], cells, {"trim": TRIM}, build), build / f"supply_{name}", "supply")
            for name in names]
    decks.run_many(jobs)
    figures, reads = {}, {}
    for name, (_, folder, _) in zip(names, jobs):
        figures[name] = measures.supply_bench(folder)
        reads[name] = measures.supply_reads(measures.read_table(folder / "supply.txt", SUPPLY_COLUMNS))

    # Run each corner's op at its read levels
    print(f"running the op at the read levels of {', '.join(names)}", flush=True)
    jobs = [(op_deck(build, corners[name], reads[name]["levels"], currents), build / f"op_{name}", "op")
            for name in names]
    outs = decks.run_many(jobs)

    # Split the column's mean current into its parts
    rows = []
    for name, out in zip(names, outs):
        op = measures.printed_figures(out, list(currents))
        parts = measures.current_parts(reads[name], op["sink"], [op[f"switch{b}"] for b in range(bits)], ibias, C_LOAD)
        rows.append([name, f"{figures[name]['column_current']:.3f}", f"{parts['sink'] * 1e6:.3f}",
                     f"{parts['dac'] * 1e6:.3f}", f"{parts['reference'] * 1e6:.3f}", f"{parts['recharge'] * 1e6:.3f}",
                     f"{(parts['sink'] + parts['dac'] + parts['reference']) * 1e6:.3f}",
                     f"{parts['total'] * 1e6:.3f}", f"{parts['mean_level']:.3f}", f"{parts['share']:.3f}"])
    print(study.table(["corner", "bench uA", "sink uA", "DAC uA", "reference uA", "recharge uA",
                       "sink + DAC + reference uA", "sum uA", "mean read level V", "selected share"], rows))
    study.cleanup(build)


if __name__ == "__main__":
    study.run_study(main)
