# Review case 2: order of reset release against deselect and precharge, one pixel and its column
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, measures, study  # noqa: E402

IBIAS = 0.7          # per column; one column's reference quarter gets ibias/4
EDGE = 1e-9          # rise and fall time of every control edge
T_RST = 0.5e-6       # end of the reset phase (reset runs from t = 0)
T_PRE = 0.1e-6       # precharge
T_READ = 1e-6        # reset read
CASES = [("A: rst_n first, 10 ns", "rst", 10e-9),
         ("B: sel_n/pre first, 10 ns", "sel", 10e-9),
         ("rst_n first, 0 ns", "rst", 0.0),
         ("rst_n first, 2 ns", "rst", 2e-9),
         ("rst_n first, 5 ns", "rst", 5e-9)]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")"


def deck(cells, corner, first, gap):
    vdd = corner[1]
    t_rst = T_RST if first == "rst" else T_RST + gap      # rst_n rises
    t_sel = T_RST + gap if first == "rst" else T_RST      # sel_n and pre rise
    t_read = t_sel + T_PRE                                 # sel_n and pre fall
    t_end = t_read + T_READ
    rst = pwl([(0, 0), (t_rst, 0), (t_rst + EDGE, vdd)])
    sel = pwl([(0, 0), (t_sel, 0), (t_sel + EDGE, vdd), (t_read, vdd), (t_read + EDGE, 0)])
    text = study.header(cells, corner, "reset order")
    text += f"Ib vdd ibias {IBIAS / 4:g}u\n"
    text += f"Vrst rst_n 0 {rst}\nVsel sel_n 0 {sel}\nVpre pre 0 {sel}\n"
    text += study.trim_sources([study.mid_code()], vdd, prefix="trim", tile=False)
    text += "Cl col 0 2p\n"
    text += "XP vdd vss rst_n sel_n pd col pixel\n"
    text += "XC vss ibias col pre " + " ".join(f"trim{b}" for b in range(study.trim_bits())) + " column\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    text += f"tran 0.05n {t_end:.4e} 0 0.5n\n"
    text += "wrdata wave.txt v(pd) v(col)\n.endc\n.end\n"
    return text, t_end


def main():
    work = study.workdir("reset_order")
    cells = study.render({}, work / "build")
    jobs, meta = [], []
    for corner in ("tt", "ss_cold"):
        for n, (name, first, gap) in enumerate(CASES):
            text, t_end = deck(cells, study.CORNERS[corner], first, gap)
            jobs.append((text, work / f"{corner}_{n}", "reset_order"))
            meta.append((corner, name, t_end))
    print(f"running {len(jobs)} reset sequences, {decks.workers()} at once", flush=True)
    decks.run_many(jobs)

    rows = []
    results = {}
    for (corner, name, t_end), (_, folder, _) in zip(meta, jobs):
        data = measures.read_table(folder / "wave.txt", ["time", "v(pd)", "v(col)"])
        if abs(data["time"][-1] - t_end) > 1e-12:
            raise study.StudyError(f"{folder}: run stopped at {data['time'][-1]}")
        pd = float(data["v(pd)"][-1])
        col = float(data["v(col)"][-1])
        results[(corner, name)] = (pd, col)

    summary = []
    for corner in ("tt", "ss_cold"):
        vdd = study.CORNERS[corner][1]
        pd_a, col_a = results[(corner, CASES[0][0])]
        for name, first, gap in CASES:
            pd, col = results[(corner, name)]
            rows.append([corner, name, f"{pd:.5f}", f"{(vdd - pd) * 1e3:.2f}", f"{(pd - pd_a) * 1e3:+.2f}",
                         f"{col:.5f}", f"{(col - col_a) * 1e3:+.2f}"])
        ok = {name: gap for name, first, gap in CASES if first == "rst"
              and abs(results[(corner, name)][0] - pd_a) < 1e-3}
        _, least = measures.worst_of(ok, "min")
        summary.append(f"{corner}: least gap (rst_n first) keeping pd within 1 mV of order A: "
                       f"{least * 1e9:g} ns (of 0, 2, 5, 10 ns)")
    print(f"Reset order: one pixel + its column, 2 pF, ibias {IBIAS} uA per column, trim {study.mid_code()}, "
          f"edges {EDGE * 1e9:g} ns; values at the end of the 1 us reset read")
    print(study.table(["corner", "order", "pd V", "vdd-pd mV", "pd - A mV", "col V", "col - A mV"], rows))
    for line in summary:
        print(line)
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
