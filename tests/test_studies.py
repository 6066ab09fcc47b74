"""Study measure tests"""

from pathlib import Path

import numpy as np
import pytest

import first_point as fp
import follower_window as fw
import trim_drift as td

from sweep_sizer import measures, study

CASES = Path(__file__).parent / "cases" / "studies"
STEP = 0.002
VPD = np.round(np.arange(0.0, 1.8 + STEP / 2, STEP), 6)


def curve(slopes):
    """Column voltage whose segment slopes between sweep points are given."""
    return np.concatenate([[0.1], 0.1 + np.cumsum(np.asarray(slopes) * STEP)])


def knee_slopes(peak=0.85, knee=0.8, fall=0.5):
    """Flat peak gain above the knee, falling linearly below it."""
    mid = 0.5 * (VPD[:-1] + VPD[1:])
    return np.where(mid >= knee, peak, peak - fall * (knee - mid))


def write_table(path, names, columns):
    data = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_transfer(path, curves, extra=None):
    names = ["v-sweep"] + [f"v(col{c})" for c in range(4)]
    columns = [VPD] + list(curves)
    for name, column in (extra or {}).items():
        names.append(name)
        columns.append(column)
    return write_table(path, names, columns)


# Transfer measure

def test_swing_of_a_knee_matches_the_integral():
    print("swing of a known knee", flush=True)
    measure = measures.transfer_measure(VPD, curve(knee_slopes()))

    # gain reaches 0.95 * 0.85 at pd = 0.8 - 0.085; integrate the gain from there to the top
    low = 0.8 - 0.05 * 0.85 / 0.5
    expected = 0.85 * (1.8 - 0.8) + 0.85 * (0.8 - low) - 0.5 * (0.8 - low) ** 2 / 2
    assert measure["peak"] == pytest.approx(0.85, abs=1e-9)
    assert measure["swing"] == pytest.approx(expected, abs=2e-3)
    assert measure["pd_hi"] == pytest.approx(1.8)
    assert measure["pd_lo"] == pytest.approx(low, abs=2 * STEP)
    assert measure["gain_min"] == pytest.approx(0.95 * 0.85, abs=2e-3)


@pytest.mark.parametrize("dip, whole", [(0.951, True), (0.949, False)])
def test_dip_just_either_side_of_95_percent(dip, whole):
    print(f"one point at {dip} of the peak", flush=True)
    slopes = np.full(len(VPD) - 1, 0.85)
    k = 300
    slopes[k - 1] = slopes[k] = dip * 0.85
    measure = measures.transfer_measure(VPD, curve(slopes))
    if whole:
        assert measure["swing"] == pytest.approx(0.85 * 1.8 - 2 * STEP * 0.85 * (1 - dip), abs=1e-6)
        assert measure["gain_min"] == pytest.approx(dip * 0.85, abs=1e-9)
    else:
        # the span above the dip is the longer one
        assert measure["pd_lo"] == pytest.approx(VPD[k + 1])
        assert measure["swing"] < 0.85 * (1.8 - VPD[k]) + 1e-9


@pytest.mark.parametrize("ok, expected", [
    ([1, 1, 1, 1, 0, 1, 1], (0.3, 0, 3)),
    ([1, 1, 0, 1, 1, 1, 1], (0.3, 3, 6)),
])
def test_widest_span_takes_the_wider_run_in_either_order(ok, expected):
    print(f"runs {ok}", flush=True)
    vcol = np.arange(7) * 0.1
    span, first, last = measures.widest_span(vcol, np.array(ok, dtype=bool))
    assert span == pytest.approx(expected[0])
    assert (first, last) == expected[1:]


def test_falling_transfer_has_no_span():
    print("inverted sense", flush=True)
    with pytest.raises(study.StudyError, match="95%"):
        measures.transfer_measure(VPD, curve(np.full(len(VPD) - 1, -0.85)))


@pytest.mark.parametrize("vpd, vcol, message", [
    (VPD, curve(knee_slopes())[:-1], "equal curves"),
    (VPD[:2], VPD[:2], "3 or more"),
    (VPD, np.where(VPD > 1.0, np.nan, VPD), "finite"),
    (VPD[::-1], curve(knee_slopes()), "not increasing"),
])
def test_bad_transfer_fails(vpd, vcol, message):
    print(f"bad transfer: {message}", flush=True)
    with pytest.raises(study.StudyError, match=message):
        measures.transfer_measure(vpd, vcol)


@pytest.mark.parametrize("narrow", [0, 3])
def test_first_point_takes_the_worst_column(tmp_path, narrow):
    print(f"worst column is col{narrow}", flush=True)
    curves = [curve(knee_slopes(knee=1.0 if c == narrow else 0.8)) for c in range(4)]
    result = fp.transfer_result(write_transfer(tmp_path / "transfer.txt", curves))
    alone = measures.transfer_measure(VPD, curves[narrow])
    others = measures.transfer_measure(VPD, curves[3 - narrow])
    assert alone["swing"] < others["swing"] - 0.1
    assert result["swing"] == pytest.approx(alone["swing"])


@pytest.mark.parametrize("low", [0, 3])
def test_first_point_takes_the_least_gain(tmp_path, low):
    print(f"least gain in col{low}", flush=True)
    curves = [curve(knee_slopes(peak=0.80 if c == low else 0.85)) for c in range(4)]
    result = fp.transfer_result(write_transfer(tmp_path / "transfer.txt", curves))
    assert result["gain_min"] == pytest.approx(0.95 * 0.80, abs=2e-3)


@pytest.mark.parametrize("narrow", [0, 3])
def test_follower_window_takes_the_worst_column(tmp_path, narrow):
    print(f"follower window, worst column col{narrow}", flush=True)
    curves = [curve(knee_slopes(knee=1.0 if c == narrow else 0.8)) for c in range(4)]
    gm = np.full(len(VPD), 2e-6 * 22.0)
    current = np.full(len(VPD), 2e-6)
    path = write_transfer(tmp_path / "transfer.txt", curves, {"gmf": gm, "idf": current})
    result = fw.transfer_result(path, 1.8)
    assert result["swing"] == pytest.approx(measures.transfer_measure(VPD, curves[narrow])["swing"])
    assert result["gm_id"] == pytest.approx(22.0)
    assert result["id_mid"] == pytest.approx(2e-6)


# Settling time

def settle_wave(tau, step=1.0, bump=None):
    """Columns that rise from 0 at the read edge with their own time constants."""
    time = np.arange(0.0, fw.T_EDGE + fw.T_READ + 0.5e-9, 1e-9)
    after = np.clip(time - fw.T_EDGE, 0, None)
    columns = []
    for c in range(4):
        v = np.where(time >= fw.T_EDGE, step * (1 - np.exp(-after / tau[c])), 0.0)
        if bump and bump[0] == c:
            v = v + np.where(np.abs(time - bump[1]) < 0.5e-9, bump[2], 0.0)
        columns.append(v)
    return time, columns


def write_settle(path, time, columns):
    return write_table(path, ["time"] + [f"v(col{c})" for c in range(4)], [time] + columns)


def test_settling_of_an_exponential(tmp_path):
    print("exponential settling", flush=True)
    time, columns = settle_wave([50e-9] * 4)
    result = fw.settle_time(write_settle(tmp_path / "settle.txt", time, columns))
    assert result == pytest.approx(50 * np.log(1.0 / 1e-3), abs=1.0)


def test_falling_edge_settles_the_same(tmp_path):
    print("falling edge", flush=True)
    time, columns = settle_wave([50e-9] * 4, step=-1.0)
    columns = [c + 1.5 for c in columns]
    result = fw.settle_time(write_settle(tmp_path / "settle.txt", time, columns))
    assert result == pytest.approx(50 * np.log(1.0 / 1e-3), abs=1.0)


@pytest.mark.parametrize("slow", [0, 3])
def test_settling_takes_the_slowest_column(tmp_path, slow):
    print(f"slowest column col{slow}", flush=True)
    tau = [100e-9 if c == slow else 40e-9 for c in range(4)]
    time, columns = settle_wave(tau)
    result = fw.settle_time(write_settle(tmp_path / "settle.txt", time, columns))
    assert result == pytest.approx(100 * np.log(1.0 / 1e-3), abs=1.0)


@pytest.mark.parametrize("size, late", [(1.05e-3, True), (0.95e-3, False)])
def test_late_excursion_just_either_side_of_1_mV(tmp_path, size, late):
    print(f"late excursion of {size * 1e3:g} mV", flush=True)
    at = fw.T_EDGE + 2e-6
    time, columns = settle_wave([50e-9] * 4, bump=(2, at, size))
    result = fw.settle_time(write_settle(tmp_path / "settle.txt", time, columns))
    if late:
        assert result == pytest.approx((at - fw.T_EDGE) * 1e9, abs=1.5)
    else:
        assert result == pytest.approx(50 * np.log(1.0 / 1e-3), abs=1.0)


@pytest.mark.parametrize("creep, moving", [(0.21e-3, True), (0.19e-3, False)])
def test_creep_just_either_side_of_the_end_check(tmp_path, creep, moving):
    print(f"column creeping {creep * 1e3:g} mV over the last fifth of the read", flush=True)
    time, columns = settle_wave([50e-9] * 4)
    ramp = np.clip(time - fw.T_EDGE, 0, None) / (0.2 * fw.T_READ)
    columns[1] = columns[1] + creep * ramp
    path = write_settle(tmp_path / "settle.txt", time, columns)
    if moving:
        with pytest.raises(study.StudyError, match="still moving"):
            fw.settle_time(path)
    else:
        assert fw.settle_time(path) > 0


def test_column_that_never_moves_fails(tmp_path):
    print("column that never moves", flush=True)
    time, columns = settle_wave([50e-9] * 4)
    columns[2] = np.full(len(time), 0.7)
    with pytest.raises(study.StudyError, match="never leaves"):
        fw.settle_time(write_settle(tmp_path / "settle.txt", time, columns))


def test_short_settle_file_fails():
    print("settle file with missing values", flush=True)
    with pytest.raises(study.StudyError):
        fw.settle_time(CASES / "short_settle.txt")


# Tables and printed values

@pytest.mark.parametrize("name, message", [
    ("absent_transfer.txt", "was not written"),
    ("garbled_transfer.txt", "unreadable"),
    ("empty_transfer.txt", "empty"),
    ("nan_transfer.txt", "finite"),
])
def test_bad_table_fails(name, message):
    print(f"table {name}", flush=True)
    with pytest.raises(study.StudyError, match=message):
        fp.transfer_result(CASES / name)


def test_missing_column_fails(tmp_path):
    print("table without col3", flush=True)
    path = write_table(tmp_path / "t.txt", ["v-sweep", "v(col0)", "v(col1)", "v(col2)"], [VPD] * 4)
    with pytest.raises(study.StudyError, match="no column"):
        fp.transfer_result(path)


def test_values_reads_printed_measures():
    print("printed values", flush=True)
    out = "Circuit: x\nitotal = 3.160000e-06\nvread              =  9.5e-01\n"
    assert measures.printed_figures(out, ["itotal", "vread"]) == {"itotal": 3.16e-06, "vread": 0.95}


def test_values_reads_a_real_value_from_an_ac_print():
    print("ac value with zero imaginary part", flush=True)
    assert measures.printed_figures("cpd = 1.457337e-14,0.000000e+00\n", ["cpd"]) == {"cpd": 1.457337e-14}


@pytest.mark.parametrize("out, message", [
    ("vread = 0.95\n", "missing"),
    ("itotal = failed\n", "not a number"),
    ("itotal = 1.2.3\n", "not a number"),
    ("itotal = nan\n", "finite"),
    ("itotal = 1.4e-14,2.0e-16\n", "complex"),
    ("itotal = 1.4e-14,x\n", "not a number"),
])
def test_values_bad_output_fails(out, message):
    print(f"bad value: {out.strip()}", flush=True)
    with pytest.raises(study.StudyError, match=message):
        measures.printed_figures(out, ["itotal"])


# Trim drift

TEMPS = [-20, 0, 27, 50, 85]


@pytest.mark.parametrize("drift, expected", [
    ([-0.1e-3, -0.26e-3, 0.0, 0.3e-3, 0.6e-3], 23 * 0.25 / 0.3),
    ([-0.6e-3, -0.3e-3, 0.0, 0.24e-3, 0.4e-3], 27 * 0.25 / 0.3),
])
def test_drift_crossing_takes_the_nearer_side(drift, expected):
    print(f"drift crossing, expected {expected:.2f} K", flush=True)
    hit = td.crossing(TEMPS, drift)
    assert hit[0] == pytest.approx(expected)


@pytest.mark.parametrize("top, reached", [(0.2499e-3, False), (0.2501e-3, True)])
def test_drift_just_either_side_of_the_band(top, reached):
    print(f"drift reaching {top * 1e3:g} mV", flush=True)
    hit = td.crossing(TEMPS, [0.0, 0.0, 0.0, 0.1e-3, top])
    assert (hit is not None) == reached
    if reached:
        assert hit[1] == pytest.approx(50 + 35 * 0.15 / 0.1501, abs=0.01)


def test_drift_parse_reads_codes():
    print("trim codes", flush=True)
    out = "code 31\nv(col0) = 9.50e-01\ncode 32\nv(col0) = 9.49e-01\n"
    assert td.parse(out, [31, 32]) == {31: 0.95, 32: 0.949}


@pytest.mark.parametrize("out", [
    "code 31\nv(col0) = 9.50e-01\n",
    "code 31\nv(col0) = 9.50e-01\ncode 32\nv(col0) = garbled\n",
])
def test_drift_parse_missing_code_fails(out):
    print("trim code missing", flush=True)
    with pytest.raises(study.StudyError, match="no v\\(col0\\)"):
        td.parse(out, [31, 32])


@pytest.mark.parametrize("code, level", [(0, "0"), (2 ** study.trim_bits() - 1, "1.8")])
def test_settle_deck_sets_every_trim_bit(tmp_path, code, level):
    print(f"settling deck at code {code}", flush=True)
    deck = fw.settle_deck(tmp_path, study.CORNERS["tt"], 0.45, code)
    lines = [line for line in deck.splitlines() if line.startswith("Vt")]
    assert len(lines) == 4 * study.trim_bits()
    assert all(line.split()[-1] == level for line in lines)
