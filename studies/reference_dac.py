# The trim DAC's current against the sink and the reference
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import decks, runner, sizes, study  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# Sink and reference quarter (W/L in um) of each case
CASES = {
    "committed (12/0.5, 3/0.5)": {},
    "sink 24/0.5, reference kept": {"bias_w": 24.0},
    "sink 48/2, reference kept": {"bias_w": 48.0, "bias_l": 2.0},
    "both twice the width (24/0.5, 6/0.5)": {"bias_w": 24.0, "reference_w": 6.0},
    "both twice the area, W/L kept (17/0.71, 4.25/0.71)": {"bias_w": 17.0, "bias_l": 0.71, "reference_w": 4.25,
                                                           "reference_l": 0.71},
    "both four times the area, W/L kept (24/1, 6/1)": {"bias_w": 24.0, "bias_l": 1.0, "reference_w": 6.0,
                                                       "reference_l": 1.0},
    "both sixteen times the area, W/L kept (48/2, 12/2)": {"bias_w": 48.0, "bias_l": 2.0, "reference_w": 12.0,
                                                           "reference_l": 2.0},
}

DECK = """* reference_dac: column currents at code 0 and the top code with the column lines held
.include {operating}
.param vdd=1.8
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ib vdd ibias {{ibias}}
Vt t 0 0
Xc0 vss ibias c0 vss {trims} column
Xc1 vss ibias c1 vss {trims} column
Xc2 vss ibias c2 vss {trims} column
Xc3 vss ibias c3 vss {trims} column
Vc0 c0 vss {{vdd-0.6}}
Vc1 c1 vss {{vdd-0.6}}
Vc2 c2 vss {{vdd-0.6}}
Vc3 c3 vss {{vdd-0.6}}
.control
op
let code0 = -i(vc0)
let gate = v(ibias)
print code0
print gate
alter vt = {{vdd}}
op
let codetop = -i(vc0)
print codetop
.endc
.end
"""


def main():
    work = Path(tempfile.mkdtemp(prefix="sweep_sizer_reference_dac_"))
    deck = work / "reference_dac.sp"
    deck.write_text(DECK.format(operating=study.ROOT / "build" / "benches" / "operating.spice",
                                trims=" ".join(["t"] * study.trim_bits())))
    base = sizes.load(study.SIZES)
    tables = [runner.candidate(base, overrides) for overrides in CASES.values()]
    corners = decks.corners()
    jobs = [runner.job(str(deck), corners[name]) for name in CORNERS]
    outcomes = runner.run_batch(tables, jobs, work / "runs")
    lines = []
    for name, entry in zip(CORNERS, jobs):
        reference = None
        for case, outcome in zip(CASES, outcomes[entry]):
            if not outcome.ok or not {"code0", "codetop", "gate"} <= set(outcome.figures):
                raise study.StudyError(f"{case} at {name}: {outcome.reason or 'a figure is missing'}")
            code0, top, gate = (outcome.figures[key] for key in ("code0", "codetop", "gate"))
            dac = top - code0
            reference = dac if reference is None else reference
            lines.append([name, case, f"{code0 * 1e6:.4f}", f"{top * 1e6:.4f}", f"{dac * 1e6:.4f}",
                          f"{dac / reference:.3f}", f"{gate:.4f}"])
    print(f"sizes {study.SIZES} with the cases' sink and reference quarter, schematic level, no mismatch")
    print(study.table(["corner", "case", "code 0 uA", f"code {study.top_code()} uA", "DAC uA", "DAC / committed",
                       "bias line V"],
                      lines))
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
