"""The search's estimate of the settling row over mismatch: the column-current measure and the two
stages of the estimate"""

import math

import numpy as np
import pytest

from sweep_sizer import decks, estimate, measures, runner, sizes, spec

ROW = next(row for row in spec.rows() if row.name == "settling_mismatch")
CORNERS = decks.corners()
BASE = sizes.load(runner.ROOT / "sizes" / "pixel_tile.toml")


def current_file(path, rows):
    """A column-current file of the bench's form from rows of four currents (the sources' sense)."""
    path.write_text("".join(" 1.95e+00 " + " ".join(f"{-value:.9e}" for value in row) + " \n" for row in rows))
    return path


# The least column's current

def test_the_least_column_is_taken_in_both_orders():
    print("unequal columns, the least first and last", flush=True)
    first = [[0.50, 0.60, 0.62, 0.64], [0.58, 0.61, 0.63, 0.66]]
    last = [list(reversed(row)) for row in first]
    expected = np.mean([0.50, 0.58]) - 3 * np.std([0.50, 0.58], ddof=1)
    assert measures.least_column_left(first) == pytest.approx(expected)
    assert measures.least_column_left(last) == pytest.approx(expected)


def test_the_figures_against_a_hand_calculation(tmp_path):
    print("four samples whose figures are worked by hand", flush=True)
    rows = [[0.60e-6, 0.64e-6, 0.66e-6, 0.70e-6], [0.62e-6, 0.66e-6, 0.68e-6, 0.64e-6],
            [0.70e-6, 0.58e-6, 0.66e-6, 0.66e-6], [0.66e-6, 0.66e-6, 0.66e-6, 0.66e-6]]
    found = measures.read_current_samples(current_file(tmp_path / "c.txt", rows), samples=4)
    figures = measures.column_current_figures(found)
    # Mean of the sixteen: 10.44 / 16 uA; least of each sample 0.60, 0.62, 0.58, 0.66 uA, mean 0.615,
    # sample sigma sqrt(((0.015)^2 + (0.005)^2 + (0.035)^2 + (0.045)^2) / 3) = 0.034157 uA
    assert figures["column_current"] == pytest.approx(10.44 / 16, rel=1e-9)
    left = 0.615 - 3 * math.sqrt((0.015**2 + 0.005**2 + 0.035**2 + 0.045**2) / 3)
    assert figures["column_left"] == pytest.approx(left, rel=1e-9)
    assert figures["column_left_ratio"] == pytest.approx(left / (10.44 / 16), rel=1e-9)
    assert figures["column_sigma"] == pytest.approx(100 * np.std(rows, ddof=1) / np.mean(rows), rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("missing", "column currents not found"),
    ("short", "39 samples, not 40"),
    ("garbled", "line 3 is not a row of numbers"),
    ("three", "line 2 has 4 numbers"),
    ("sense", "not a positive number"),
])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, case, message):
    print(f"a column-current file that is {case}", flush=True)
    path = tmp_path / "column_current.txt"
    rows = [[0.66e-6 + 1e-9 * k, 0.65e-6, 0.67e-6, 0.64e-6] for k in range(40)]
    if case != "missing":
        current_file(path, rows[:39] if case == "short" else rows)
    text = path.read_text() if path.exists() else ""
    lines = text.split("\n")
    if case == "garbled":
        lines[2] = lines[2].replace("e-07", "e-0x", 1)
    if case == "three":
        lines[1] = " ".join(lines[1].split()[:4])
    if case == "sense":
        lines[5] = lines[5].replace("-6.5", "6.5", 1)
    if case != "missing":
        path.write_text("\n".join(lines))
    with pytest.raises(measures.MeasureError, match=message):
        measures.column_current_bench(tmp_path)


# The estimate's two stages

def test_only_settling_rows_over_samples_are_estimated():
    print("which rows the search can estimate", flush=True)
    rows = {row.name: row for row in spec.rows()}
    assert estimate.estimable(rows["settling_mismatch"]) == (True, None)
    ok, why = estimate.estimable(rows["offset_col0"])
    assert not ok and "offset bench" in why
    assert estimate.estimable(rows["settling"])[0] is False


def test_the_bias_is_scaled_by_a_fraction_only():
    print("a scaled bias, and fractions that are not", flush=True)
    assert estimate.scaled(BASE, 0.8)["operating"]["ibias"] == pytest.approx(BASE["operating"]["ibias"] * 0.8)
    assert BASE["operating"]["ibias"] == 0.58
    for ratio in (0.0, -0.1, 1.2, float("nan")):
        with pytest.raises(estimate.EstimateError, match="not a fraction"):
            estimate.scaled(BASE, ratio)


def first_outcomes(ratios, count=1):
    return {estimate.current_job(CORNERS[name]): [runner.Outcome(figures={"column_left_ratio": ratio})
                                                   if ratio is not None else runner.Outcome(reason="ngspice failed")
                                                   for _ in range(count)]
            for name, ratio in ratios.items()}


def fake_batch(settle):
    """A batch that records its tables and gives settle(ibias, corner, trim) as each run's figure."""
    calls = []

    def batch(tables, jobs, folder, workers):
        calls.append((len(tables), [entry.label for entry in jobs], workers))
        found = {}
        for entry in jobs:
            trim = dict(entry.conditions)["trim"]
            found[entry] = [runner.Outcome(figures={"settle_time": settle(table["operating"]["ibias"],
                                                                           entry.corner.name, trim)})
                            if settle(table["operating"]["ibias"], entry.corner.name, trim) is not None
                            else runner.Outcome(reason="ngspice: timestep too small") for table in tables]
        return found
    return batch, calls


def test_each_corner_runs_at_its_own_fraction_of_the_bias(tmp_path):
    print("the estimate's settle runs at each corner's scaled bias", flush=True)
    batch, calls = fake_batch(lambda ibias, corner, trim: 1000.0 * 0.58 / ibias + (10.0 if trim else 0.0))
    found = estimate.run([BASE], [ROW], CORNERS, tmp_path, batch, workers=8,
                         first=first_outcomes({"ss_hot": 0.80, "ff_hot": 0.90}))
    assert found[0]["settling_mismatch"] == {
        "ss_hot cload=2p trim=0": pytest.approx(1250.0), "ss_hot cload=2p trim=1": pytest.approx(1260.0),
        "ff_hot cload=2p trim=0": pytest.approx(1000.0 / 0.9), "ff_hot cload=2p trim=1": pytest.approx(1000.0 / 0.9 + 10)}
    assert sorted(label for _, labels, _ in calls for label in labels) == [
        "settle_ff_hot_cload_2p_trim_0", "settle_ff_hot_cload_2p_trim_1", "settle_ss_hot_cload_2p_trim_0",
        "settle_ss_hot_cload_2p_trim_1"]
    assert all(workers == 2 for _, _, workers in calls)


def test_a_failed_column_current_or_settle_run_fails_that_candidate_only(tmp_path):
    print("two candidates, one whose column current fails, then one whose settle run fails", flush=True)
    first = first_outcomes({"ss_hot": 0.8, "ff_hot": 0.9}, count=2)
    first[estimate.current_job(CORNERS["ff_hot"])][1] = runner.Outcome(reason="ngspice: singular matrix")
    batch, _ = fake_batch(lambda ibias, corner, trim: 900.0)
    found = estimate.run([BASE, BASE], [ROW], CORNERS, tmp_path, batch, first=first)
    assert "reason" not in found[0]
    assert found[1] == {"reason": "settling_mismatch estimate: column current at ff_hot: ngspice: singular matrix"}
    batch, _ = fake_batch(lambda ibias, corner, trim: None if corner == "ss_hot" and trim == 1 else 900.0)
    found = estimate.run([BASE], [ROW], CORNERS, tmp_path, batch, first=first_outcomes({"ss_hot": 0.8, "ff_hot": 0.9}))
    assert found[0]["reason"].startswith("settling_mismatch estimate at ss_hot cload=2p trim=1: ngspice: timestep")
    found = estimate.run([BASE], [ROW], CORNERS, tmp_path, batch, first={})
    assert found[0]["reason"] == "settling_mismatch estimate: column current at ss_hot: not run"
    missing = {entry: [runner.Outcome(figures={"column_current": 0.66})] for entry in
               estimate.first_jobs([ROW], CORNERS)}
    found = estimate.run([BASE], [ROW], CORNERS, tmp_path, batch, first=missing)
    assert "the bench gave no column_left_ratio" in found[0]["reason"]


def test_the_column_current_bench_against_a_nominal_operating_point(tmp_path):
    print("the column-current bench at ff_hot against the same mirror without mismatch", flush=True)
    corner = CORNERS["ff_hot"]
    drawn = runner.run_batch([BASE], [estimate.current_job(corner)], tmp_path / "drawn", workers=2)
    figures = drawn[estimate.current_job(corner)][0].figures
    assert figures is not None, drawn[estimate.current_job(corner)][0].reason
    plain = runner.run_batch([BASE], [runner.job("column_current", corner)], tmp_path / "plain", workers=1)
    nominal = plain[runner.job("column_current", corner)][0]
    assert nominal.ok, nominal.reason

    # Without mismatch the four columns are equal, and the mean over samples is near that current
    assert nominal.figures["column_sigma"] < 1e-6
    assert figures["column_current"] == pytest.approx(nominal.figures["column_current"], rel=0.03)

    # One column's sigma against Pelgrom's rule for the sink and the four reference quarters, each of
    # 6 um2 of gate, at the mirror's gm/Id from two operating points of the same deck at 5% less and
    # more bias: a factor of 2 either way is caught
    deck = tmp_path / "gm.sp"
    text = (runner.ROOT / "benches" / "column_current.sp").read_text()
    body = text[:text.index(".control")] + (".control\nop\nlet gate = v(ibias)\n"
                                                 "print gate\nlet current = -i(vc0)\nprint current\n.endc\n.end\n")
    deck.write_text(body.replace("../build/benches/operating.spice", str(runner.ROOT / "build" / "benches" /
                                                                        "operating.spice")))
    tables = [runner.candidate(BASE, {"ibias": 0.58 * scale}) for scale in (0.95, 1.05)]
    points = runner.run_batch(tables, [runner.job(str(deck), corner)], tmp_path / "gm", workers=1)
    low, high = (outcome.figures for outcome in points[runner.job(str(deck), corner)])
    gm_over_id = math.log(high["current"] / low["current"]) / (high["gate"] - low["gate"])
    avt = 4.5e-3
    hand = 100 * gm_over_id * avt * math.sqrt(1 / (12.0 * 0.5) + 1 / (4 * 3.0 * 0.5))
    print(f"column current {figures['column_current']:.4f} uA, sigma {figures['column_sigma']:.2f} %, gm/Id "
          f"{gm_over_id:.2f} per volt, Pelgrom {hand:.2f} %")
    assert hand / 1.5 < figures["column_sigma"] < hand * 1.5


def test_each_candidate_is_estimated_at_its_own_runs_only(tmp_path):
    print("two candidates, one wanting ff_hot at code 0 and one ss_hot at code 1", flush=True)
    batch, calls = fake_batch(lambda ibias, corner, trim: 1000.0 * 0.58 / ibias + (10.0 if trim else 0.0))
    runs = {entry.label: entry for entry in estimate.second_jobs(ROW, CORNERS)}
    wanted = [{runs["settle_ff_hot_cload_2p_trim_0"]}, {runs["settle_ss_hot_cload_2p_trim_1"]}]
    found = estimate.run([BASE, BASE], [ROW], CORNERS, tmp_path, batch, workers=8,
                         first=first_outcomes({"ss_hot": 0.80, "ff_hot": 0.90}, count=2), wanted=wanted)
    assert found[0] == {"settling_mismatch": {"ff_hot cload=2p trim=0": pytest.approx(1000.0 / 0.9)}}
    assert found[1] == {"settling_mismatch": {"ss_hot cload=2p trim=1": pytest.approx(1260.0)}}
    assert sorted((count, labels[0]) for count, labels, _ in calls) == [
        (1, "settle_ff_hot_cload_2p_trim_0"), (1, "settle_ss_hot_cload_2p_trim_1")]
    batch, calls = fake_batch(lambda ibias, corner, trim: 900.0)
    asked = []

    def recording(tables, jobs, folder, workers):
        asked.append(jobs[0].corner.name)
        return {jobs[0]: [runner.Outcome(figures={"column_left_ratio": 0.9})]}

    estimate.currents([BASE, BASE], [ROW], CORNERS, tmp_path, recording, wanted=[set(), wanted[1]])
    assert asked == ["ss_hot"]
