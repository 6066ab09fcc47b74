# Review case 1: PMOS drain-side select against NMOS drain-side selects, follower transfer
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, measures, study  # noqa: E402

FOLLOWER_W, FOLLOWER_L = 1.0, 0.5
IBIAS = 0.7
STEP = 0.002
RATIO = 19 * FOLLOWER_W / FOLLOWER_L          # 19x the follower's W/L
VARIANTS = [
    ("PMOS select as drawn", None),
    ("NMOS select 2/0.15", (2.0, 0.15)),
    (f"NMOS select {RATIO * 0.15:g}/0.15 (19x W/L)", (round(RATIO * 0.15, 3), 0.15)),
]


def deck(cells, corner, nmos):
    vdd = corner[1]
    text = study.header(cells, corner, "select compare")
    text += f"Ib vdd ibias {IBIAS}u\nVrst rst_n 0 {vdd}\nVpre pre 0 0\n"
    # PMOS select: sel_n = 0 selects; NMOS select: its gate (the sel_n pin) at vdd selects
    text += f"Vsel sel_n 0 {vdd if nmos else 0}\n"
    text += f"Vpd pdf 0 {vdd}\n"
    text += study.trim_sources([study.mid_code()] * 4, vdd)
    text += study.tile_instance(pd=None)
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    text += f"dc Vpd 0 {vdd} {STEP}\nwrdata transfer.txt v(col0) v(col1) v(col2) v(col3)\n.endc\n.end\n"
    return text


def main():
    work = study.workdir("select_compare")
    jobs, keys = [], []
    for n, (name, nmos) in enumerate(VARIANTS):
        cells = study.render({"follower_w": FOLLOWER_W, "follower_l": FOLLOWER_L}, work / f"v{n}")
        if nmos:
            w, l = nmos
            study.patch_line(cells / "pixel.spice", "XSEL ",
                             f"XSEL vdd sel_n dr vss sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}")
        for corner in ("tt", "ss_cold"):
            jobs.append((deck(cells, study.CORNERS[corner], nmos), work / f"v{n}_{corner}", "transfer"))
            keys.append((n, corner))
    print(f"running {len(jobs)} transfers, {decks.workers()} at once", flush=True)
    decks.run_many(jobs)

    rows = []
    pmos_peak = {}
    for (n, corner), (_, folder, _) in zip(keys, jobs):
        vdd = study.CORNERS[corner][1]
        data = measures.read_table(folder / "transfer.txt", ["v-sweep"] + measures.TRANSFER_COLUMNS)
        vpd = data["v-sweep"]

        # Take the column of least swing
        found = {c: measures.transfer_measure(vpd, data[name]) for c, name in enumerate(measures.TRANSFER_COLUMNS)}
        worst, _ = measures.worst_of({c: m["swing"] for c, m in found.items()}, "min")
        m = found[worst]
        swing = m["swing"]
        top = measures.transfer_top(vpd, m)
        if n == 0:
            pmos_peak[corner] = m["peak"]

        # Span where the gain reaches 95% of the PMOS select's peak, least over the columns
        same = {c: measures.transfer_measure(vpd, data[name], threshold=0.95 * pmos_peak[corner])["swing"]
                for c, name in enumerate(measures.TRANSFER_COLUMNS)}
        _, same = measures.worst_of(same, "min")
        rows.append([VARIANTS[n][0], corner, f"{vdd:.2f}", f"{m['peak']:.3f}", f"{top['top_gain']:.3f}",
                     f"{top['pd_top']:.3f}", f"{vdd - top['pd_top']:.3f}", f"{swing:.3f}", f"{m['gain_min']:.3f}",
                     f"{m['pd_lo']:.3f}-{m['pd_hi']:.3f}", f"{same:.3f}"])
    print(f"Select compare: pixel_tile, follower {FOLLOWER_W:g}/{FOLLOWER_L:g}, ibias {IBIAS} uA, "
          f"trim {study.mid_code()}")
    print(study.table(["select", "corner", "vdd V", "peak gain", "gain(pd=vdd)/peak",
                       "pd at 95% from top V", "vdd - that V", "swing V", "least gain", "swing pd span V",
                       "span gain>=0.95*PMOS peak V"], rows))
    print(f"dc step {STEP * 1000:g} mV on all four pd; worst column; swing by the spec's measure; "
          "last column: widest output span where gain >= 95% of the PMOS select's peak at that corner")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
