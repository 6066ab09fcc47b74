"""Study helper and study figure tests"""

import math

import numpy as np
import pytest

from sweep_sizer import decks, measures, study

STEP = 0.002
VPD = np.round(np.arange(0.0, 1.8 + STEP / 2, STEP), 6)
T_EDGE = 110e-9
T_READ = 10e-6
CHECK = T_EDGE + 0.8 * T_READ


def curve(slopes):
    """Column voltage whose segment slopes between sweep points are given."""
    return np.concatenate([[0.1], 0.1 + np.cumsum(np.asarray(slopes) * STEP)])


def knee(peak=0.85, knee_pd=0.8, fall=0.5):
    """A transfer with a flat peak gain above the knee, falling linearly below it."""
    mid = 0.5 * (VPD[:-1] + VPD[1:])
    return curve(np.where(mid >= knee_pd, peak, peak - fall * (knee_pd - mid)))


def rise(tau, step=1.0, dt=1e-9):
    """A wave that rises from 0 at the edge with one time constant: (time, wave)."""
    time = np.arange(0.0, T_EDGE + T_READ + dt / 2, dt)
    wave = np.where(time >= T_EDGE, step * (1 - np.exp(-np.clip(time - T_EDGE, 0, None) / tau)), 0.0)
    return time, wave


# Worst of

@pytest.mark.parametrize("sense, first, second, expected", [
    ("min", 1.0, 2.0, ("a", 1.0)),
    ("min", 2.0, 1.0, ("b", 1.0)),
    ("max", 1.0, 2.0, ("b", 2.0)),
    ("max", 2.0, 1.0, ("a", 2.0)),
])
def test_worst_of_takes_the_worst_in_either_order(sense, first, second, expected):
    print(f"worst {sense} of a = {first}, b = {second}", flush=True)
    assert measures.worst_of({"a": first, "b": second}, sense) == expected


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_of_takes_the_first_of_a_tie(sense):
    print(f"tie for the {sense}", flush=True)
    assert measures.worst_of({"ss_hot": 3.0, "ff_hot": 3.0, "tt": 2.5 if sense == "max" else 3.5}, sense)[0] == "ss_hot"


@pytest.mark.parametrize("sense, first, second, expected", [
    ("min", (0.5, 0.9), (0.5, 0.8), 1),
    ("min", (0.5, 0.8), (0.5, 0.9), 0),
    ("max", (0.5, 0.9), (0.5, 0.8), 0),
    ("max", (0.5, 0.8), (0.5, 0.9), 1),
])
def test_worst_of_breaks_a_tie_with_the_next_figure(sense, first, second, expected):
    print(f"worst {sense} of {first} and {second}", flush=True)
    assert measures.worst_of({0: first, 1: second}, sense)[0] == expected


def test_worst_of_takes_a_small_difference():
    print("values 1 fV apart", flush=True)
    assert measures.worst_of({"col0": 0.7 + 1e-15, "col1": 0.7}, "min")[0] == "col1"
    assert measures.worst_of({"col0": 0.7, "col1": 0.7 + 1e-15}, "max")[0] == "col1"


@pytest.mark.parametrize("figures, sense, message", [
    ({}, "min", "no figure"),
    ({"a": 1.0}, "worst", "neither min nor max"),
    ({"a": 1.0, "b": float("nan")}, "max", "finite"),
    ({"a": 1.0, "b": float("inf")}, "min", "finite"),
    ({"a": 1.0, "b": "0.5"}, "min", "finite"),
    ({"a": 1.0, "b": None}, "min", "finite"),
    ({"a": 1.0, "b": True}, "min", "finite"),
    ({"a": (1.0, float("nan"))}, "min", "finite"),
    ({"a": ()}, "min", "finite"),
])
def test_worst_of_bad_figures_fail(figures, sense, message):
    print(f"worst {sense} of {figures}", flush=True)
    with pytest.raises(measures.MeasureError, match=message):
        measures.worst_of(figures, sense)


# Worst column of a transfer

@pytest.mark.parametrize("narrow", [0, 3])
def test_column_transfer_takes_the_least_swing(narrow):
    print(f"narrow column col{narrow}", flush=True)
    curves = [knee(knee_pd=1.0 if c == narrow else 0.8) for c in range(4)]
    result = measures.column_transfer(VPD, curves)
    alone = measures.transfer_measure(VPD, curves[narrow])
    other = measures.transfer_measure(VPD, curves[3 - narrow])
    assert alone["swing"] < other["swing"] - 0.1
    assert result["swing_worst_col"] == narrow
    assert result["swing"] == alone["swing"]
    assert (result["col_lo"], result["col_hi"], result["peak"]) == (alone["col_lo"], alone["col_hi"], alone["peak"])


@pytest.mark.parametrize("low, narrow", [(1, 2), (2, 1)])
def test_column_transfer_takes_the_least_gain_of_any_column(low, narrow):
    print(f"least gain in col{low}, least swing in col{narrow}", flush=True)
    curves = [knee(peak=0.80 if c == low else 0.85, knee_pd=1.0 if c == narrow else 0.8) for c in range(4)]
    result = measures.column_transfer(VPD, curves)
    assert result["gain_worst_col"] == low
    assert result["gain_min"] == measures.transfer_measure(VPD, curves[low])["gain_min"]
    assert result["swing_worst_col"] == narrow


@pytest.mark.parametrize("low", [0, 1])
def test_column_transfer_breaks_a_swing_tie_by_gain(low):
    print(f"equal swing, lower gain in col{low}", flush=True)

    # Binary fractions keep both swings exactly 2 V, and one column dips to a gain of 63/64
    vpd = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    straight = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    dipped = np.array([0.0, 0.5, 0.984375, 1.5, 2.0])
    curves = [dipped if c == low else straight for c in range(2)]
    result = measures.column_transfer(vpd, curves)
    assert [m["swing"] for m in result["columns"]] == [2.0, 2.0]
    assert result["swing_worst_col"] == low
    assert result["gain_worst_col"] == low
    assert result["gain_min"] == 0.984375


@pytest.mark.parametrize("curves, message", [
    ([], "no transfer curve"),
    ([knee(), knee()[:-1]], "equal curves"),
    ([knee(), np.where(VPD > 1.0, np.nan, knee())], "finite"),
])
def test_column_transfer_bad_curves_fail(curves, message):
    print(f"bad columns: {message}", flush=True)
    with pytest.raises(measures.MeasureError, match=message):
        measures.column_transfer(VPD, curves)


# Follower at mid swing

def mid_swing_case(vcol):
    vpd = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    gm = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-6
    current = np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-6
    return vpd, np.asarray(vcol), gm, current, {"col_lo": 0.0, "col_hi": 0.4}


@pytest.mark.parametrize("vcol, point", [
    ([0.0, 0.1, 0.19, 0.3, 0.4], 2),
    ([0.0, 0.1, 0.21, 0.3, 0.4], 2),
    ([0.0, 0.11, 0.3, 0.3, 0.4], 1),
    ([0.0, 0.05, 0.29, 0.3, 0.4], 2),
])
def test_mid_swing_takes_the_nearest_point(vcol, point):
    print(f"column {vcol}, mid at 0.2 V", flush=True)
    vpd, vcol, gm, current, measure = mid_swing_case(vcol)
    found = measures.mid_swing_figures(vpd, vcol, gm, current, measure)
    assert found["pd_mid"] == vpd[point]
    assert found["gm_id"] == pytest.approx(10.0)
    assert found["id_mid"] == current[point]


def test_mid_swing_takes_the_first_of_two_equally_near():
    print("two points 0.125 V from mid", flush=True)
    vpd, vcol, gm, current, _ = mid_swing_case([0.0, 0.125, 0.375, 0.5, 0.5])
    found = measures.mid_swing_figures(vpd, vcol, gm, current, {"col_lo": 0.0, "col_hi": 0.5})
    assert found["pd_mid"] == 0.1


@pytest.mark.parametrize("damage, message", [
    ("zero current", "no gm/Id"),
    ("nan gm", "no gm/Id"),
    ("short", "four equal curves"),
])
def test_mid_swing_bad_input_fails(damage, message):
    print(f"mid swing with {damage}", flush=True)
    vpd, vcol, gm, current, measure = mid_swing_case([0.0, 0.1, 0.2, 0.3, 0.4])
    if damage == "zero current":
        current[2] = 0.0
    elif damage == "nan gm":
        gm[2] = np.nan
    else:
        gm = gm[:-1]
    with pytest.raises(measures.MeasureError, match=message):
        measures.mid_swing_figures(vpd, vcol, gm, current, measure)


def test_gain_at_interpolates():
    print("gain between two sweep points", flush=True)
    assert measures.gain_at([0.0, 1.0, 2.0], [0.5, 0.7, 0.9], 1.25) == pytest.approx(0.75)


@pytest.mark.parametrize("level, inside", [(1.8, True), (1.8001, False), (0.0, True), (-0.0001, False)])
def test_gain_at_just_either_side_of_the_sweep(level, inside):
    print(f"gain at pd = {level} V", flush=True)
    if inside:
        assert measures.gain_at(VPD, np.full(len(VPD), 0.8), level) == pytest.approx(0.8)
    else:
        with pytest.raises(measures.MeasureError, match="outside the sweep"):
            measures.gain_at(VPD, np.full(len(VPD), 0.8), level)


@pytest.mark.parametrize("gain, top, pd_top", [
    ([0.5, 0.96, 1.0, 0.951, 0.8], 0.8, 0.3),
    ([0.5, 0.96, 1.0, 0.949, 0.8], 0.8, 0.2),
    ([0.96, 1.0, 0.5, 0.4, 0.96], 0.96, 0.4),
])
def test_transfer_top_takes_the_last_point_above_95_percent(gain, top, pd_top):
    print(f"gain {gain}", flush=True)
    vpd = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    found = measures.transfer_top(vpd, {"gain": np.array(gain), "peak": 1.0})
    assert found["top_gain"] == pytest.approx(top)
    assert found["pd_top"] == pd_top


def test_transfer_top_without_a_point_fails():
    print("falling transfer", flush=True)
    with pytest.raises(measures.MeasureError, match="95%"):
        measures.transfer_top(np.array([0.0, 0.1]), {"gain": np.array([-1.0, -2.0]), "peak": -1.0})


def test_conversion_gain_by_hand():
    print("0.8 V/V on 10 fF", flush=True)
    assert measures.conversion_gain(0.8, 10e-15) == pytest.approx(1.602176634e-19 * 0.8 / 10e-15 * 1e6)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, float("nan"), None])
def test_conversion_gain_without_a_capacitance_fails(capacitance):
    print(f"capacitance {capacitance}", flush=True)
    with pytest.raises(measures.MeasureError, match="not a positive number"):
        measures.conversion_gain(0.8, capacitance)


def test_offset_sigma_by_hand():
    print("0.84/0.5 follower at 4.5 mV um", flush=True)
    assert measures.offset_sigma(4.5, 0.84, 0.5) == pytest.approx(4.5 / math.sqrt(0.42))
    with pytest.raises(measures.MeasureError, match="no area"):
        measures.offset_sigma(4.5, 0.0, 0.5)


# Settling of one edge

def test_edge_crossing_of_an_exponential():
    print("exponential of 50 ns", flush=True)
    time, wave = rise(50e-9)
    seconds = measures.edge_crossing(time, wave, T_EDGE, CHECK)
    assert seconds == pytest.approx(50e-9 * math.log(1.0 / 1e-3), abs=1e-9)


def test_edge_crossing_interpolates_between_samples():
    print("straight line into the band", flush=True)
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 10.0])
    wave = np.array([0.0, 0.0, 4e-3, 0.0, 0.0, 0.0])
    # The error falls from 4 mV at 2 s to 0 at 3 s, so it crosses 1 mV at 2.75 s
    assert measures.edge_crossing(time, wave, 0.5, 5.0) == pytest.approx(2.25)


@pytest.mark.parametrize("size, late", [(1.01e-3, True), (0.99e-3, False)])
def test_edge_crossing_just_either_side_of_the_band(size, late):
    print(f"late excursion of {size * 1e3:g} mV", flush=True)
    time, wave = rise(50e-9)
    at = T_EDGE + 2e-6
    wave = wave + np.where(np.abs(time - at) < 0.5e-9, size, 0.0)
    seconds = measures.edge_crossing(time, wave, T_EDGE, CHECK)
    if late:
        assert seconds == pytest.approx(at - T_EDGE, abs=1.5e-9)
    else:
        assert seconds == pytest.approx(50e-9 * math.log(1.0 / 1e-3), abs=1e-9)


@pytest.mark.parametrize("creep, moving", [(0.201e-3, True), (0.199e-3, False)])
def test_edge_crossing_just_either_side_of_the_drift(creep, moving):
    print(f"creep of {creep * 1e3:g} mV over the last fifth of the read", flush=True)
    time, wave = rise(50e-9)
    wave = wave + creep * np.clip(time - CHECK, 0, None) / (time[-1] - CHECK)
    if moving:
        with pytest.raises(measures.MeasureError, match="still moving"):
            measures.edge_crossing(time, wave, T_EDGE, CHECK)
    else:
        assert measures.edge_crossing(time, wave, T_EDGE, CHECK) > 0


def test_edge_that_never_settles_fails():
    print("time constant of 3 us", flush=True)
    time, wave = rise(3e-6)
    with pytest.raises(measures.MeasureError, match="still moving"):
        measures.edge_crossing(time, wave, T_EDGE, CHECK)


def test_edge_that_never_moves_fails():
    print("flat wave", flush=True)
    time, _ = rise(50e-9)
    with pytest.raises(measures.MeasureError, match="never leaves"):
        measures.edge_crossing(time, np.full(len(time), 0.7), T_EDGE, CHECK)


@pytest.mark.parametrize("damage, message", [
    ("short wave", "equal curves"),
    ("nan", "finite"),
    ("backwards", "backwards"),
    ("late start", "does not fit"),
    ("late check", "does not fit"),
    ("one point", "2 or more"),
])
def test_edge_crossing_bad_input_fails(damage, message):
    print(f"settling with {damage}", flush=True)
    time, wave = rise(50e-9)
    start, check = T_EDGE, CHECK
    if damage == "short wave":
        wave = wave[:-1]
    elif damage == "nan":
        wave[500] = np.nan
    elif damage == "backwards":
        time = time.copy()
        time[500], time[501] = time[501], time[500]
    elif damage == "late start":
        start = time[-1] + 1e-9
    elif damage == "late check":
        check = time[-1] + 1e-9
    else:
        time, wave = time[:1], wave[:1]
    with pytest.raises(measures.MeasureError, match=message):
        measures.edge_crossing(time, wave, start, check)


@pytest.mark.parametrize("slow", ["v(col0)", "v(col3)"])
def test_edge_settle_time_takes_the_slowest_wave(slow):
    print(f"slowest wave {slow}", flush=True)
    waves = {}
    for name in measures.TRANSFER_COLUMNS:
        time, waves[name] = rise(100e-9 if name == slow else 40e-9)
    name, ns = measures.edge_settle_time(time, waves, T_EDGE, CHECK)
    assert name == slow
    assert ns == pytest.approx(100 * math.log(1.0 / 1e-3), abs=1.0)


def test_edge_settle_time_names_the_failing_wave():
    print("one flat column", flush=True)
    waves = {}
    for name in measures.TRANSFER_COLUMNS:
        time, waves[name] = rise(50e-9)
    waves["v(col2)"] = np.full(len(time), 0.7)
    with pytest.raises(measures.MeasureError, match=r"v\(col2\) never leaves"):
        measures.edge_settle_time(time, waves, T_EDGE, CHECK)
    with pytest.raises(measures.MeasureError, match="no wave"):
        measures.edge_settle_time(time, {}, T_EDGE, CHECK)


# Supply by hand

def test_read_current_and_supply_estimate_by_hand():
    print("read current and supply estimate", flush=True)
    current = measures.read_current(5.2e-6, 0.8e-6)
    assert current == pytest.approx(1.1e-6)
    estimate = measures.supply_estimate(current, 0.9, 0.8e-6, 2e-6, 2.7e-6, 2e-12)
    assert estimate == pytest.approx(1.1e-6 * 2 / 2.7 + 0.2e-6 + 2 * 2e-12 * 0.9 / 2.7e-6)


@pytest.mark.parametrize("read_time, row_time", [(2.7001e-6, 2.7e-6), (1e-6, 0.0), (-1e-9, 2.7e-6)])
def test_supply_estimate_with_a_read_that_does_not_fit_fails(read_time, row_time):
    print(f"read of {read_time:g} s in a row of {row_time:g} s", flush=True)
    with pytest.raises(measures.MeasureError, match="does not fit"):
        measures.supply_estimate(1e-6, 0.9, 0.8e-6, read_time, row_time, 2e-12)


def test_current_parts_by_hand():
    print("parts of the column current", flush=True)
    reads = {"levels": [[1.0, 1.2], [0.0, 0.0]], "selected": 4e-6, "span": 10e-6, "rows": 2}
    parts = measures.current_parts(reads, 2e-6, [1e-7, 2e-7], 0.8e-6, 2e-12)
    assert parts["share"] == pytest.approx(0.4)
    assert parts["recharge"] == pytest.approx(2e-12 * 2.2 / 10e-6)
    assert parts["sink"] == pytest.approx(0.8e-6)
    assert parts["dac"] == pytest.approx(1.2e-7)
    assert parts["reference"] == pytest.approx(0.2e-6)
    assert parts["mean_level"] == pytest.approx(1.1)
    assert parts["total"] == pytest.approx(2e-12 * 2.2 / 10e-6 + 0.8e-6 + 1.2e-7 + 0.2e-6)


def test_current_parts_without_a_span_fails():
    print("empty span", flush=True)
    reads = {"levels": [[1.0]], "selected": 0.0, "span": 0.0, "rows": 0}
    with pytest.raises(measures.MeasureError, match="not positive"):
        measures.current_parts(reads, 2e-6, [1e-7], 0.8e-6, 2e-12)


# Extracted capacitors

NETLIST = """* pixel
C0 col vss 1.5e-16
C1 pd col 2.5e-16
C2 pd vss 9e-16
Ccol a b 1e-15
X1 col pd vss pixel
"""


def test_node_capacitors_sum_the_node_only():
    print("capacitors on col", flush=True)
    assert measures.node_capacitors(NETLIST, "col") == pytest.approx(0.4)
    assert measures.node_capacitors(NETLIST, "pd") == pytest.approx(1.15)


@pytest.mark.parametrize("text, node, message", [
    (NETLIST + "C3 col vss 1.2fF\n", "col", "no plain value"),
    (NETLIST + "C3 col vss\n", "col", "no plain value"),
    (NETLIST, "dr", "no capacitor on dr"),
])
def test_node_capacitors_bad_netlist_fails(text, node, message):
    print(f"netlist failing with {message}", flush=True)
    with pytest.raises(measures.MeasureError, match=message):
        measures.node_capacitors(text, node)


# Drift crossing

TEMPS = [-20, 0, 27, 50, 85]


@pytest.mark.parametrize("drift, expected", [
    ([-0.1e-3, -0.26e-3, 0.0, 0.3e-3, 0.6e-3], (23 * 0.25 / 0.3, 27 + 23 * 0.25 / 0.3)),
    ([-0.6e-3, -0.3e-3, 0.0, 0.24e-3, 0.4e-3], (27 * 0.25 / 0.3, 27 - 27 * 0.25 / 0.3)),
])
def test_drift_crossing_takes_the_nearer_side(drift, expected):
    print(f"drift {drift}", flush=True)
    distance, temp = measures.drift_crossing(TEMPS, drift, 0.25e-3, 27)
    assert (distance, temp) == pytest.approx(expected)


@pytest.mark.parametrize("top, reached", [(0.2499e-3, False), (0.2501e-3, True)])
def test_drift_crossing_just_either_side_of_the_limit(top, reached):
    print(f"drift reaching {top * 1e3:g} mV", flush=True)
    hit = measures.drift_crossing(TEMPS, [0.0, 0.0, 0.0, 0.1e-3, top], 0.25e-3, 27)
    assert (hit is not None) == reached


@pytest.mark.parametrize("temps, drift, message", [
    (TEMPS, [0.0, 0.0, 0.0, 0.1e-3], "4 drifts at 5 temperatures"),
    ([-20, 0, 25, 50, 85], [0.0] * 5, "reference 27"),
    (TEMPS, [0.0, float("nan"), 0.0, 0.1e-3, 0.3e-3], "finite"),
    ([-20, 27, 0, 50, 85], [0.0] * 5, "do not rise"),
    (TEMPS, [0.0, 0.0, 0.3e-3, 0.1e-3, 0.3e-3], "reference temperature"),
])
def test_drift_crossing_bad_input_fails(temps, drift, message):
    print(f"drift failing with {message}", flush=True)
    with pytest.raises(measures.MeasureError, match=message):
        measures.drift_crossing(temps, drift, 0.25e-3, 27)


# Study helpers

def test_table_lines_up_columns():
    print("text table", flush=True)
    assert study.table(["corner", "V"], [["tt", "1.8"], ["ss_cold", "1.71"]]).split("\n") == [
        " corner     V", "-------  ----", "     tt   1.8", "ss_cold  1.71"]


@pytest.mark.parametrize("lines, hits", [(["XSF a b", "XSEL c d"], 1), (["XSEL c d"], 0), (["XSF a", "XSF b"], 2)])
def test_patch_line_needs_exactly_one_line(tmp_path, lines, hits):
    print(f"{hits} lines to patch", flush=True)
    path = tmp_path / "pixel.spice"
    path.write_text("\n".join(lines) + "\n")
    if hits == 1:
        study.patch_line(path, "XSF ", "XSF x y")
        assert path.read_text() == "XSF x y\nXSEL c d\n"
    else:
        with pytest.raises(study.StudyError, match=f"{hits} lines start with"):
            study.patch_line(path, "XSF ", "XSF x y")


def test_sizes_value_reads_the_committed_sizes():
    print("sizes values", flush=True)
    assert study.sizes_value("trim_bits") == 7.0
    assert study.trim_bits() == 7
    with pytest.raises(study.StudyError, match="not in"):
        study.sizes_value("no_such_key")


def test_render_changes_only_the_given_key(tmp_path):
    print("render with follower_l = 0.6", flush=True)
    cells = study.render({"follower_l": 0.6}, tmp_path / "build")
    text = (tmp_path / "build" / "sizes.toml").read_text()
    assert "follower_l = 0.6\n" in text
    assert f"follower_w = {study.sizes_value('follower_w')}\n" in text
    assert all((cells / f"{cell}.spice").is_file() for cell in decks.CELLS)


@pytest.mark.parametrize("overrides, message", [
    ({"no_such_key": 1.0}, "key no_such_key not in"),
    ({"follower_w": 1.0}, "render failed"),
])
def test_render_bad_override_fails(tmp_path, overrides, message):
    print(f"render with {overrides}", flush=True)
    with pytest.raises(study.StudyError, match=message):
        study.render(overrides, tmp_path / "build")


def test_trim_sources_and_tile_instance():
    bits = study.trim_bits()
    top = 2 ** bits - 1
    print(f"trim sources at codes 0 and {top}", flush=True)
    lines = study.trim_sources([0, top], 1.8).split("\n")[:-1]
    assert len(lines) == 2 * bits
    assert lines[0] == "Vt0_0 trim0_0 0 0"
    assert lines[-1] == f"Vt1_{bits - 1} trim1_{bits - 1} 0 1.8"
    instance = study.tile_instance(pd=None)
    assert instance.startswith("X1 vdd vss ibias rst_n sel_n pre pdf pdf pdf pdf col0 col1 col2 col3\n+ trim0_0 ")
    assert instance.endswith(f" trim3_{bits - 1} pixel_tile\n")
    assert len(study.trim_sources([5], 1.8, bits=6).split("\n")[:-1]) == 6
    assert study.tile_instance(bits=6).endswith(" trim3_5 pixel_tile\n")


@pytest.mark.parametrize("error", [study.StudyError("no column"), decks.RunError("ngspice failed")])
def test_run_study_exits_1_with_a_message(capsys, error):
    print(f"study raising {type(error).__name__}", flush=True)

    def main():
        raise error

    with pytest.raises(SystemExit) as stop:
        study.run_study(main)
    assert stop.value.code == 1
    assert str(error) in capsys.readouterr().err
