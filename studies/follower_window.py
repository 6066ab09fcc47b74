# Follower window: swing, gain, settling, gm/Id and conversion gain over follower W and ibias
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import spicebench as sb  # noqa: E402

WIDTHS = [0.84, 1.0, 2.0, 4.0, 8.0]
LENGTH = 0.5
IBIAS = [0.5, 0.7, 1.0]
STEP = 0.002            # dc step on pd, V
T_PRE = 10e-9           # precharge starts
T_EDGE = T_PRE + 100e-9  # read starts: the rising edge of the column
T_READ = 10e-6          # long read; final value taken at its end
Q = 1.602176634e-19
AVT = 4.5               # mV*um
FOLLOWER = "m.x1.xp0.xsf.msky130_fd_pr__nfet_01v8"


def common(cells, corner, ibias, title, codes):
    vdd = corner[1]
    deck = sb.header(cells, corner, title)
    deck += f"Ib vdd ibias {ibias}u\nVrst rst_n 0 {vdd}\n"
    deck += sb.trim_sources(codes, vdd)
    deck += "".join(f"Cl{c} col{c} 0 2p\n" for c in range(4))
    deck += sb.tile_instance(pd=None)
    return deck


def transfer_deck(cells, corner, ibias, with_ac):
    vdd = corner[1]
    deck = common(cells, corner, ibias, "transfer", [32] * 4)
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
    data = sb.read_table(path, ["time"] + [f"v(col{c})" for c in range(4)])
    t = data["time"]
    worst = 0.0
    for c in range(4):
        v = data[f"v(col{c})"]
        final = v[-1]
        check = np.interp(T_EDGE + 0.8 * T_READ, t, v)
        if abs(check - final) > 0.2e-3:
            raise sb.StudyError(f"{path}: col{c} still moving at the end of the read")
        outside = np.nonzero((np.abs(v - final) >= 1e-3) & (t >= T_EDGE))[0]
        if len(outside) == 0:
            raise sb.StudyError(f"{path}: col{c} never leaves the 1 mV band")
        k = outside[-1]
        if k + 1 >= len(t):
            raise sb.StudyError(f"{path}: col{c} does not settle")
        # interpolate the crossing of the 1 mV band
        e0, e1 = abs(v[k] - final), abs(v[k + 1] - final)
        tk = t[k] + (t[k + 1] - t[k]) * (e0 - 1e-3) / max(e0 - e1, 1e-15)
        worst = max(worst, tk - T_EDGE)
    return worst * 1e9


def transfer_result(path, vdd):
    data = sb.read_table(path, ["v-sweep"] + [f"v(col{c})" for c in range(4)] + ["gmf", "idf"])
    vpd = data["v-sweep"]
    measures = [sb.transfer_measure(vpd, data[f"v(col{c})"]) for c in range(4)]
    worst = min(measures, key=lambda m: (m["swing"], m["gain_min"]))
    result = {"swing": worst["swing"], "col_lo": worst["col_lo"], "col_hi": worst["col_hi"],
              "gain_min": min(m["gain_min"] for m in measures),
              "peak": worst["peak"]}
    m0 = measures[0]
    vcol = data["v(col0)"]
    mid = 0.5 * (m0["col_lo"] + m0["col_hi"])
    k = int(np.argmin(np.abs(vcol - mid)))
    result["pd_mid"] = float(vpd[k])
    result["gm_id"] = float(data["gmf"][k] / data["idf"][k])
    result["id_mid"] = float(data["idf"][k])
    result["gain_at_cg"] = float(np.interp(vdd - 0.3, vpd, m0["gain"]))
    return result


def main():
    work = sb.workdir("follower_window")
    points = [(w, ib) for w in WIDTHS for ib in IBIAS]
    jobs, keys = [], []
    for w in WIDTHS:
        cells = sb.render(None, {"follower_w": w, "follower_l": LENGTH}, work / f"w{w}" / "build")
        twin = sb.render(None, {"follower_w": w, "follower_l": LENGTH}, work / f"w{w}" / "twin")
        sb.patch_line(twin / "pixel.spice", "XSF ",
                      f"XSF dr pd col vss sky130_fd_pr__nfet_01v8 w={w / 2:g} l={LENGTH:g}")
        for ib in IBIAS:
            base = work / f"w{w}_i{ib}"
            jobs.append((base / "tt", transfer_deck(cells, sb.CORNERS["tt"], ib, True)))
            keys.append((w, ib, "tt"))
            jobs.append((base / "ss_cold", transfer_deck(cells, sb.CORNERS["ss_cold"], ib, False)))
            keys.append((w, ib, "ss_cold"))
            jobs.append((base / "ss_hot", settle_deck(cells, sb.CORNERS["ss_hot"], ib)))
            keys.append((w, ib, "ss_hot"))
            jobs.append((base / "ss_hot_twin", settle_deck(twin, sb.CORNERS["ss_hot"], ib)))
            keys.append((w, ib, "twin"))
    outs = dict(zip(keys, sb.run_many(jobs)))
    folders = dict(zip(keys, [j[0] for j in jobs]))

    rows = []
    for w, ib in points:
        tt = transfer_result(folders[(w, ib, "tt")] / "transfer.txt", 1.8)
        cold = transfer_result(folders[(w, ib, "ss_cold")] / "transfer.txt", 1.71)
        cpd = sb.values(outs[(w, ib, "tt")], ["cpd"])["cpd"]
        if not cpd > 0:
            raise sb.StudyError(f"pd capacitance {cpd} at W={w} ibias={ib} is not positive")
        settle = settle_time(folders[(w, ib, "ss_hot")] / "settle.txt")
        settle_twin = settle_time(folders[(w, ib, "twin")] / "settle.txt")
        cg = Q * tt["gain_at_cg"] / cpd * 1e6
        sigma = AVT / math.sqrt(w * LENGTH)
        rows.append([
            f"{w:g}", f"{ib:g}",
            f"{cold['swing']:.3f}", f"{cold['col_lo']:.2f}-{cold['col_hi']:.2f}", f"{cold['gain_min']:.3f}",
            f"{tt['swing']:.3f}", f"{tt['gain_min']:.3f}",
            f"{settle:.0f}", f"{settle_twin:.0f}",
            f"{tt['gm_id']:.1f}", f"{tt['id_mid'] * 1e6:.2f}", f"{tt['pd_mid']:.3f}",
            f"{cpd * 1e15:.2f}", f"{cg:.2f}", f"{sigma:.1f}", f"{w * LENGTH:.2f}",
        ])
    print("Follower window: pixel_tile, L = 0.5 um, PMOS select, trim 32 (transfer) / 0 (settling)")
    print(sb.table(
        ["W um", "ibias uA", "swing ss_cold V", "col span ss_cold V", "gain ss_cold", "swing tt V", "gain tt",
         "settle ss_hot ns", "settle W/2 ns", "gm/Id tt 1/V", "Id tt uA", "pd mid tt V", "Cpd fF",
         "CG uV/e", "sigma mV", "W*L um2"], rows))
    print("swing and gain by the spec's measure, worst of four columns; settling: rising read edge, "
          "pd forced to vdd, worst column, 1 mV of the value at the end of a 10 us read; "
          "gm/Id and Id of pixel 0's follower at the dc step nearest mid swing (tt, trim 32); Cpd from a 1 kHz .ac "
          f"on the pd forcing source at vdd-0.3 V, sel_n=0, /4; CG = q*gain(vdd-0.3)/Cpd; sigma = {AVT} mV*um/sqrt(WL)")
    sb.cleanup(work)


if __name__ == "__main__":
    sb.run_study(main)
