# Trim unit length against swing and mid-code current at ss_cold
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import first_point as fp  # noqa: E402

from sweep_sizer import decks, measures, study  # noqa: E402

LENGTHS = [1.68, 2.25, 2.52]
IBIAS = [0.45, 0.6]
CORNER = "ss_cold"


def main():
    work = study.workdir("unit_length")
    corner = study.CORNERS[CORNER]
    jobs, keys = [], []
    for length in LENGTHS:
        cells = study.render({"trim_unit_l": length}, work / f"l{length}" / "build")
        for ibias in IBIAS:
            deck = fp.transfer_deck(cells, corner, ibias, corner[1])
            deck = deck.replace("wrdata transfer.txt", "op\nlet itotal = -vdd#branch\nprint itotal\n"
                                f"alter Vpd dc = 0\ndc Vpd 0 {corner[1]} {fp.fw.STEP}\nwrdata transfer.txt")
            jobs.append((deck, work / f"l{length}_i{ibias}", "transfer"))
            keys.append((length, ibias))
    print(f"running {len(jobs)} transfers at {CORNER}, {decks.workers()} at once", flush=True)
    outs = decks.run_many(jobs)

    rows = []
    for (length, ibias), (_, folder, _), out in zip(keys, jobs, outs):
        result = fp.transfer_result(folder / "transfer.txt")
        column = measures.read_current(measures.printed_figures(out, ["itotal"])["itotal"], ibias * 1e-6)
        rows.append([f"{length}", f"{ibias}", f"{column * 1e6:.2f}", f"{result['swing']:.3f}", f"{result['gain_min']:.3f}"])
    print(study.table(["unit L um", "ibias uA", f"column current at code {study.mid_code()}, pd at vdd (uA)",
                       "swing to vdd V",
                       "least gain"], rows))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
