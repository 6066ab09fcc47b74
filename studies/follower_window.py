# Follower window: swing, gain, settling, gm/Id and conversion gain over follower W and ibias
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, measures, study  # noqa: E402

WIDTHS = [0.84, 1.0, 2.0, 4.0, 8.0]
LENGTH = 0.5
IBIAS = [0.5, 0.7, 1.0]
STEP = 0.002            # dc step on pd, V
T_PRE = 10e-9           # precharge starts
T_EDGE = T_PRE + 100e-9  # read starts: the rising edge of the column
T_READ = 10e-6          # long read; final value taken at its end
AVT = 4.5               # mV*um
FOLLOWER = "m.x1.xp0.xsf.msky130_fd_pr__nfet_01v8"
COLUMNS = measures.TRANSFER_COLUMNS


def common(cells, corner, ibias, title, codes):
    vdd = corner[1]
    deck = study.header(cells, corner, title)
    deck += f"Ib vdd ibias {ibias}u\nVrst rst_n 0 {vdd}\n"
    deck += study.trim_sources(codes, vdd)
    deck += "".join(f"Cl{c} col{c} 0 2p\n" for c in range(4))
    deck += study.tile_instance(pd=None)
    return deck


def transfer_deck(cells, corner, ibias, with_ac):
    vdd = corner[1]
    deck = common(cells, corner, ibias, "transfer", [study.mid_code()] * 4)
    deck += "Vsel sel_n 0 0\nVpre pre 0 0\n"
    deck += f"Vpd pdf 0 {vdd} ac 1\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"save v(col0) v(col1) v(col2) v(col3) i(vpd) @{FOLLOWER}[gm] @{FOLLOWER}[id]\n"
    deck += f"dc Vpd 0 {vdd} {STEP}\n"
    deck += f"let gmf = @{FOLLOWER}[gm]\nlet idf = @{FOLLOWER}[id]\n"
    deck += "wrdata transfer.txt v(col0) v(col1) v(col2) v(col3) gmf idf\n"
    if with_ac:
        deck += f"alter Vpd dc = {vdd - 0.3:.4f}\nac lin 1 1k 1k\n"
        deck += "let cpd = -imag(i(vpd))/(2*pi*frequency)/4\nprint cpd\n"
    deck += ".endc\n.end\n"
    return deck


def settle_deck(cells, corner, ibias, code=0):
    vdd = corner[1]
    deck = common(cells, corner, ibias, "settling", [code] * 4)
    pre = f"PWL(0 0 {T_PRE} 0 {T_PRE + 1e-9} {vdd} {T_EDGE} {vdd} {T_EDGE + 1e-9} 0)"
    deck += f"Vsel sel_n 0 {pre}\nVpre pre 0 {pre}\nVpd pdf 0 {vdd}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"tran 0.5n {T_EDGE + T_READ} 0 2n\n"
    deck += "wrdata settle.txt v(col0) v(col1) v(col2) v(col3)\n.endc\n.end\n"
    return deck


def settle_time(path):
    """Settling of the rising read edge at the slowest column, in ns."""
    data = measures.read_table(path, ["time"] + COLUMNS)
    waves = {name: data[name] for name in COLUMNS}
    try:
        _, settle = measures.edge_settle_time(data["time"], waves, T_EDGE, T_EDGE + 0.8 * T_READ)
    except study.StudyError as error:
        raise study.StudyError(f"{path}: {error}") from None
    return settle


def transfer_result(path, vdd):
    """Worst column's swing and gain, and pixel 0's follower at mid swing and at the conversion gain level."""
    data = measures.read_table(path, ["v-sweep"] + COLUMNS + ["gmf", "idf"])
    vpd = data["v-sweep"]
    transfer = measures.column_transfer(vpd, [data[name] for name in COLUMNS])
    result = {key: transfer[key] for key in ("swing", "col_lo", "col_hi", "gain_min", "peak")}
    first = transfer["columns"][0]
    result.update(measures.mid_swing_figures(vpd, data["v(col0)"], data["gmf"], data["idf"], first))
    result["gain_at_cg"] = measures.gain_at(vpd, first["gain"], vdd - 0.3)
    return result


def main():
    work = study.workdir("follower_window")
    points = [(w, ib) for w in WIDTHS for ib in IBIAS]
    jobs, keys = [], []
    for w in WIDTHS:
        cells = study.render({"follower_w": w, "follower_l": LENGTH}, work / f"w{w}" / "build")
        twin = study.render({"follower_w": w, "follower_l": LENGTH}, work / f"w{w}" / "twin")
        study.patch_line(twin / "pixel.spice", "XSF ",
                         f"XSF dr pd col vss sky130_fd_pr__nfet_01v8 w={w / 2:g} l={LENGTH:g}")
        for ib in IBIAS:
            base = work / f"w{w}_i{ib}"
            jobs.append((transfer_deck(cells, study.CORNERS["tt"], ib, True), base / "tt", "transfer"))
            keys.append((w, ib, "tt"))
            jobs.append((transfer_deck(cells, study.CORNERS["ss_cold"], ib, False), base / "ss_cold", "transfer"))
            keys.append((w, ib, "ss_cold"))
            jobs.append((settle_deck(cells, study.CORNERS["ss_hot"], ib), base / "ss_hot", "settle"))
            keys.append((w, ib, "ss_hot"))
            jobs.append((settle_deck(twin, study.CORNERS["ss_hot"], ib), base / "ss_hot_twin", "settle"))
            keys.append((w, ib, "twin"))
    print(f"running {len(jobs)} decks, {decks.workers()} at once", flush=True)
    outs = dict(zip(keys, decks.run_many(jobs)))
    folders = dict(zip(keys, [folder for _, folder, _ in jobs]))

    rows = []
    for w, ib in points:
        tt = transfer_result(folders[(w, ib, "tt")] / "transfer.txt", 1.8)
        cold = transfer_result(folders[(w, ib, "ss_cold")] / "transfer.txt", 1.71)
        cpd = measures.printed_figures(outs[(w, ib, "tt")], ["cpd"])["cpd"]
        if not cpd > 0:
            raise study.StudyError(f"pd capacitance {cpd} at W={w} ibias={ib} is not positive")
        settle = settle_time(folders[(w, ib, "ss_hot")] / "settle.txt")
        settle_twin = settle_time(folders[(w, ib, "twin")] / "settle.txt")
        cg = measures.conversion_gain(tt["gain_at_cg"], cpd)
        sigma = measures.offset_sigma(AVT, w, LENGTH)
        rows.append([
            f"{w:g}", f"{ib:g}",
            f"{cold['swing']:.3f}", f"{cold['col_lo']:.2f}-{cold['col_hi']:.2f}", f"{cold['gain_min']:.3f}",
            f"{tt['swing']:.3f}", f"{tt['gain_min']:.3f}",
            f"{settle:.0f}", f"{settle_twin:.0f}",
            f"{tt['gm_id']:.1f}", f"{tt['id_mid'] * 1e6:.2f}", f"{tt['pd_mid']:.3f}",
            f"{cpd * 1e15:.2f}", f"{cg:.2f}", f"{sigma:.1f}", f"{w * LENGTH:.2f}",
        ])
    print(f"Follower window: pixel_tile, L = 0.5 um, PMOS select, trim {study.mid_code()} (transfer) / 0 (settling)")
    print(study.table(
        ["W um", "ibias uA", "swing ss_cold V", "col span ss_cold V", "gain ss_cold", "swing tt V", "gain tt",
         "settle ss_hot ns", "settle W/2 ns", "gm/Id tt 1/V", "Id tt uA", "pd mid tt V", "Cpd fF",
         "CG uV/e", "sigma mV", "W*L um2"], rows))
    print("swing and gain by the spec's measure, worst of four columns; settling: rising read edge, "
          "pd forced to vdd, worst column, 1 mV of the value at the end of a 10 us read; "
          f"gm/Id and Id of pixel 0's follower at the dc step nearest mid swing (tt, trim {study.mid_code()}); "
          "Cpd from a 1 kHz .ac "
          f"on the pd forcing source at vdd-0.3 V, sel_n=0, /4; CG = q*gain(vdd-0.3)/Cpd; sigma = {AVT} mV*um/sqrt(WL)")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
