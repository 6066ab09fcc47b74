# Review case 3: temperature drift of a trim correction of about 18 mV
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, measures, study  # noqa: E402

IBIAS = 0.7
VDD = 1.8
TARGET = 18e-3
LIMIT = 0.25e-3
TEMPS = [-20, 0, 27, 50, 85]
PROCESSES = ["tt", "ss", "ff"]


def deck(cells, process, temp, codes):
    text = study.header(cells, (process, VDD, temp), "trim drift")
    text += f"Ib vdd ibias {IBIAS}u\nVrst rst_n 0 {VDD}\nVsel sel_n 0 0\nVpre pre 0 0\n"
    text += f"Vpd pdf 0 {VDD - 0.3:.3f}\n"
    text += study.trim_sources([study.mid_code()] * 4, VDD)
    text += study.tile_instance(pd=None)
    text += ".control\n"
    for code in codes:
        for bit in range(study.trim_bits()):
            text += f"alter Vt0_{bit} dc = {VDD if (code >> bit) & 1 else 0}\n"
        text += f"op\necho code {code}\nprint v(col0)\n"
    text += ".endc\n.end\n"
    return text


def parse(out, codes):
    found = dict((int(c), float(v)) for c, v in
                 re.findall(r"^code (\d+)\s*\n\s*v\(col0\)\s*=\s*([-+0-9.eE]+)", out, re.M))
    missing = [c for c in codes if c not in found]
    if missing:
        raise study.StudyError(f"no v(col0) for codes {missing[:5]}")
    return found


def crossing(temps, drift):
    """Least |dT| from 27 C at which |drift| reaches LIMIT, by linear interpolation."""
    return measures.drift_crossing(temps, drift, LIMIT, 27)


def main():
    work = study.workdir("trim_drift")
    cells = study.render({"ibias": IBIAS}, work / "build")
    mid = study.mid_code()
    codes = list(range(study.top_code() + 1))
    print(f"running every code at 27 C, {decks.workers()} decks at once", flush=True)
    outs = decks.run_many([(deck(cells, p, 27, codes), work / f"codes_{p}", "codes") for p in PROCESSES])

    # Take the codes whose steps from mid code come nearest each side of the target
    code_rows, chosen = [], {}
    for p, out in zip(PROCESSES, outs):
        v = parse(out, codes)
        steps = {c: v[c] - v[mid] for c in codes}
        minus, _ = measures.worst_of({c: abs(steps[c] + TARGET) for c in codes}, "min")
        plus, _ = measures.worst_of({c: abs(steps[c] - TARGET) for c in codes}, "min")
        chosen[p] = (minus, plus)
        lsb = (v[mid + 1] - v[mid - 1]) / 2
        code_rows.append([p, f"{v[mid]:.4f}", f"{(v[0] - v[mid]) * 1e3:+.1f}", f"{(v[codes[-1]] - v[mid]) * 1e3:+.1f}",
                          f"{lsb * 1e3:+.2f}", minus, f"{steps[minus] * 1e3:+.2f}", plus, f"{steps[plus] * 1e3:+.2f}"])

    # Run the chosen codes over temperature
    jobs, keys = [], []
    for p in PROCESSES:
        for t in TEMPS:
            jobs.append((deck(cells, p, t, [mid, *chosen[p]]), work / f"{p}_{t}", "drift"))
            keys.append((p, t))
    print(f"running the chosen codes at {len(TEMPS)} temperatures", flush=True)
    outs = dict(zip(keys, decks.run_many(jobs)))

    rows, summary = [], []
    for p in PROCESSES:
        for side, code in zip(("-18 mV", "+18 mV"), chosen[p]):
            corr = []
            for t in TEMPS:
                v = parse(outs[(p, t)], [mid, code])
                corr.append(v[code] - v[mid])
            ref = corr[TEMPS.index(27)]
            drift = [c - ref for c in corr]
            for t, c, d in zip(TEMPS, corr, drift):
                rows.append([p, side, code, t, f"{c * 1e3:+.3f}", f"{d * 1e3:+.3f}"])
            hit = crossing(TEMPS, drift)
            span = dict(zip(TEMPS, drift))
            summary.append([p, side, code,
                            f"{hit[0]:.1f} (at {hit[1]:.1f} C)" if hit else "not within -20..85 C",
                            f"{measures.worst_of(span, 'min')[1] * 1e3:+.3f} / "
                            f"{measures.worst_of(span, 'max')[1] * 1e3:+.3f}"])
    print(f"Trim drift: pixel_tile, ibias {IBIAS} uA, vdd {VDD} V, pd at vdd-0.3 V, sel_n=0, "
          f"column 0 trimmed, others at {mid}")
    print(study.table(["process", f"Vcol({mid}) V 27C", f"code0-{mid} mV", f"code{codes[-1]}-{mid} mV",
                       f"LSB near {mid} mV",
                       "code ~-18", "step mV", "code ~+18", "step mV"], code_rows))
    print()
    print(study.table(["process", "target", "code", "temp C", "correction mV", "drift from 27C mV"], rows))
    print()
    print(study.table(["process", "target", "code", "dT to 0.25 mV drift", "drift range mV"], summary))
    print("dT by linear interpolation between the simulated temperatures")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
