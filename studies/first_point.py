# First point: the committed sizes at every corner
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import follower_window as fw  # noqa: E402

from sweep_sizer import decks, measures, study  # noqa: E402

T_RESET = 0.5e-6
T_HOLD = 0.2e-6
CLOAD = 2e-12
ROW_TIME = 2.7e-6
READ_TIME = 2.0e-6


def reset_deck(cells, corner, ibias):
    vdd = corner[1]
    deck = study.header(cells, corner, "reset level")
    deck += f"Ib vdd ibias {ibias}u\nVsel sel_n 0 0\nVpre pre 0 0\n"
    deck += f"Vrst rst_n 0 PWL(0 0 {T_RESET} 0 {T_RESET + 1e-9} {vdd})\n"
    deck += study.trim_sources([study.mid_code()] * 4, vdd)
    deck += "".join(f"Cl{c} col{c} 0 2p\n" for c in range(4))
    deck += study.tile_instance()
    deck += ".control\n"
    deck += f"tran 1n {T_RESET + T_HOLD}\n"
    deck += f"meas tran reset_level find v(pd0) at={T_RESET + T_HOLD}\n"
    deck += ".endc\n.end\n"
    return deck


def transfer_deck(cells, corner, ibias, top):
    vdd = corner[1]
    deck = fw.common(cells, corner, ibias, "transfer", [study.mid_code()] * 4)
    deck += f"Vsel sel_n 0 0\nVpre pre 0 0\nVpd pdf 0 {vdd}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"dc Vpd 0 {top:.4f} {fw.STEP}\n"
    deck += "wrdata transfer.txt v(col0) v(col1) v(col2) v(col3)\n"
    deck += ".endc\n.end\n"
    return deck


def transfer_result(path):
    """Least swing and least gain over the four columns."""
    data = measures.read_table(path, ["v-sweep"] + measures.TRANSFER_COLUMNS)
    transfer = measures.column_transfer(data["v-sweep"], [data[name] for name in measures.TRANSFER_COLUMNS])
    return {"swing": transfer["swing"], "gain_min": transfer["gain_min"]}


def supply_deck(cells, corner, ibias):
    vdd = corner[1]
    deck = fw.common(cells, corner, ibias, "read current", [study.top_code()] * 4)
    deck += f"Vsel sel_n 0 0\nVpre pre 0 0\nVpd pdf 0 {vdd}\n"
    deck += ".control\nop\nlet itotal = -vdd#branch\nlet vread = v(col0)\nprint itotal vread\n.endc\n.end\n"
    return deck


def main():
    work = study.workdir("first_point")
    cells = study.render({}, work / "build")
    ibias = study.sizes_value("ibias")
    corners = list(study.CORNERS)

    # Run the reset level first, since each corner's second transfer stops at it
    print(f"running the reset level at {len(corners)} corners", flush=True)
    outs = decks.run_many([(reset_deck(cells, study.CORNERS[n], ibias), work / f"reset_{n}", "reset")
                           for n in corners])
    reset = {n: measures.printed_figures(out, ["reset_level"])["reset_level"] for n, out in zip(corners, outs)}

    # Run the transfers, the settling and the read current
    top = study.top_code()
    print(f"running transfers, settling at codes 0 and {top}, and the read current", flush=True)
    jobs, keys = [], []
    for n in corners:
        corner = study.CORNERS[n]
        jobs.append((transfer_deck(cells, corner, ibias, corner[1]), work / f"dc_vdd_{n}", "transfer"))
        keys.append(("vdd", n))
        jobs.append((transfer_deck(cells, corner, ibias, reset[n]), work / f"dc_reset_{n}", "transfer"))
        keys.append(("reset", n))
        for code in (0, top):
            jobs.append((fw.settle_deck(cells, corner, ibias, code), work / f"settle_{code}_{n}", "settle"))
            keys.append((f"settle{code}", n))
        jobs.append((supply_deck(cells, corner, ibias), work / f"supply_{n}", "supply"))
        keys.append(("supply", n))
    outs = decks.run_many(jobs)

    # Measure each run
    results = {}
    for (kind, n), (_, folder, _), out in zip(keys, jobs, outs):
        if kind in ("vdd", "reset"):
            results[kind, n] = transfer_result(folder / "transfer.txt")
        elif kind.startswith("settle"):
            results[kind, n] = fw.settle_time(folder / "settle.txt")
        else:
            results[kind, n] = measures.printed_figures(out, ["itotal", "vread"])

    rows = []
    for n in corners:
        read = results["supply", n]
        column = measures.read_current(read["itotal"], ibias * 1e-6)
        estimate = measures.supply_estimate(column, read["vread"], ibias * 1e-6, READ_TIME, ROW_TIME, CLOAD)
        rows.append([
            n, f"{reset[n]:.3f}",
            f"{results['vdd', n]['swing']:.3f}", f"{results['reset', n]['swing']:.3f}",
            f"{results['reset', n]['gain_min']:.3f}",
            f"{results['settle0', n]:.0f}", f"{results[f'settle{top}', n]:.0f}",
            f"{column * 1e6:.2f}", f"{estimate * 1e6:.2f}",
        ])
    print(study.table(["corner", "reset level V", "swing to vdd V", "swing to reset V", "least gain",
                       "settle code 0 ns", f"settle code {top} ns", "read current uA", "supply estimate uA"], rows))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
