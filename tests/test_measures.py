"""Bench measure tests"""

import math
import subprocess
import sys

import numpy as np
import pytest

from sweep_sizer import measures

VDD = 1.8
STEP = 0.002
DT = 0.5e-9

# Sequence of the settle bench: edges of pre, sel_n and rst_n
T_RELEASE = 0.49e-6
T_DESELECT = 0.5e-6
T_PRECHARGE = (1.5e-6, 8.1e-6)
T_READ = (1.6e-6, 8.2e-6)
T_RESET = 7.6e-6
T_RESET_END = 8.09e-6
T_STOP = 14.2e-6


def ramp(time, points):
    """A control from (time, level) corners with 1 ns edges."""
    times, levels = [0.0], [points[0][1]]
    for t, level in points[1:]:
        times += [t, t + 1e-9]
        levels += [levels[-1], level]
    return np.interp(time, times, levels)


def controls(time):
    pre = ramp(time, [(0, 0), (T_PRECHARGE[0], VDD), (T_READ[0], 0), (T_PRECHARGE[1], VDD), (T_READ[1], 0)])
    sel = ramp(time, [(0, 0), (T_DESELECT, VDD), (T_READ[0], 0), (T_PRECHARGE[1], VDD), (T_READ[1], 0)])
    rst = ramp(time, [(0, 0), (T_RELEASE, VDD), (T_RESET, 0), (T_RESET_END, VDD)])
    return {"v(pre)": pre, "v(sel_n)": sel, "v(rst_n)": rst}


def column(time, signal_tau=150e-9, reset_tau=150e-9, signal=0.6, reset=1.1, droop=-1.4e3, extra=None):
    """A column that settles exponentially onto a droop line in each read."""
    edge = 0.5e-9
    v = np.full_like(time, 0.8)
    for n, (pre, read) in enumerate(zip(T_PRECHARGE, T_READ)):
        start, stop = pre + edge, read + edge
        before = v[np.searchsorted(time, start) - 1]
        inside = (time >= start) & (time < stop)
        v[inside] = before * np.exp(-(time[inside] - start) / 3e-9)
        level = signal if n == 0 else reset
        tau = signal_tau if n == 0 else reset_tau
        end = T_RESET if n == 0 else T_STOP + 1e-9
        low = v[np.searchsorted(time, stop) - 1]
        inside = (time >= stop) & (time < end)
        line = level + droop * (time[inside] - stop)
        v[inside] = line - (level - low) * np.exp(-(time[inside] - stop) / tau)
        if n == 0:
            inside = (time >= T_RESET) & (time < T_PRECHARGE[1] + edge)
            v[inside] = reset
    if extra is not None:
        v = v + extra(time)
    return v


def readout_table(columns=None, time=None):
    time = np.arange(0.0, T_STOP + DT / 2, DT) if time is None else time
    table = {"time": time}
    table.update(controls(time))
    for c in range(4):
        table[f"v(col{c})"] = column(time, **(columns or {}).get(c, {}))
    return table


def tau_for(settle, step=0.6):
    """The time constant that settles a step into the 1 mV band in settle seconds."""
    return settle / math.log(step / 1e-3)


def settle(table):
    return measures.settle_figures(table, measures.TRANSFER_COLUMNS)


def write_table(path, table, names=None):
    names = names or list(table)
    data = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


# Settling

def test_droop_gives_the_settling_time_and_not_the_read():
    print("1.4 mV/us droop, tau 150 ns, 0.6 V and 1.1 V steps", flush=True)
    figures = settle(readout_table())
    expected_signal = 150e-9 * math.log(0.6 / 1e-3) * 1e9
    expected_reset = 150e-9 * math.log(1.1 / 1e-3) * 1e9
    print(f"signal read {figures['settle_signal_read_col0']:.2f} ns against {expected_signal:.2f} ns, "
          f"reset read {figures['settle_reset_read_col0']:.2f} ns against {expected_reset:.2f} ns", flush=True)
    assert figures["settle_signal_read_col0"] == pytest.approx(expected_signal, abs=1.0)
    assert figures["settle_reset_read_col0"] == pytest.approx(expected_reset, abs=1.0)
    assert figures["settle_time"] == pytest.approx(expected_reset, abs=1.0)
    assert figures["droop_reset_read_col0"] == pytest.approx(-1.4, rel=1e-3)
    assert figures["settle_worst_read"] == 1


def test_droop_against_a_final_value_at_the_end_of_the_read():
    print("the droop line against the read's last value", flush=True)
    table = readout_table()
    figures = settle(table)

    # Take the last value of the reset read as a flat final value
    time, wave = table["time"], table["v(col0)"]
    start = T_READ[1] + 0.5e-9
    final = wave[-1]
    outside = np.nonzero((time >= start) & (np.abs(wave - final) >= 1e-3))[0]
    naive = (time[outside[-1]] - start) * 1e9
    print(f"droop line {figures['settle_time']:.0f} ns, flat final value {naive:.0f} ns", flush=True)
    assert naive > 5000
    assert figures["settle_time"] < 1100


@pytest.mark.parametrize("target, above", [(999e-9, False), (1001e-9, True)])
def test_settling_just_either_side_of_1000_ns(target, above):
    print(f"reset read set to settle in {target * 1e9:.0f} ns", flush=True)
    figures = settle(readout_table({c: {"reset_tau": tau_for(target, 1.1)} for c in range(4)}))
    print(f"measured {figures['settle_time']:.2f} ns", flush=True)
    assert (figures["settle_time"] > 1000) == above
    assert figures["settle_time"] == pytest.approx(target * 1e9, abs=0.5)


@pytest.mark.parametrize("height, moved", [(1.01e-3, True), (0.99e-3, False)])
def test_bump_just_either_side_of_the_band(height, moved):
    print(f"bump of {height * 1e3:.2f} mV at 2.5 us into the reset read", flush=True)
    centre = T_READ[1] + 2.5e-6

    def bump(time):
        return height * np.exp(-((time - centre) / 20e-9) ** 2)

    plain = settle(readout_table())["settle_reset_read_col2"]
    figures = settle(readout_table({2: {"extra": bump}}))
    print(f"reset read of col2 {figures['settle_reset_read_col2']:.1f} ns, without the bump {plain:.1f} ns", flush=True)
    if moved:
        assert figures["settle_reset_read_col2"] == pytest.approx(2.5e3, abs=20)
    else:
        assert figures["settle_reset_read_col2"] == pytest.approx(plain, abs=0.01)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_column_in_either_order(slow):
    print(f"col{slow} slower", flush=True)
    figures = settle(readout_table({slow: {"reset_tau": 200e-9}}))
    expected = 200e-9 * math.log(1.1 / 1e-3) * 1e9
    assert figures["settle_time"] == pytest.approx(expected, abs=1.0)
    assert figures["settle_worst_col"] == slow
    assert figures[f"settle_reset_read_col{3 - slow}"] < expected - 100


@pytest.mark.parametrize("slow_signal", [True, False])
def test_worst_transition_in_either_order(slow_signal):
    print(f"{'signal' if slow_signal else 'reset'} read slower", flush=True)
    taus = {"signal_tau": 250e-9, "reset_tau": 100e-9} if slow_signal else {"signal_tau": 100e-9, "reset_tau": 250e-9}
    figures = settle(readout_table({1: taus}))
    step = 0.6 if slow_signal else 1.1
    assert figures["settle_time"] == pytest.approx(250e-9 * math.log(step / 1e-3) * 1e9, abs=1.0)
    assert figures["settle_worst_col"] == 1
    assert figures["settle_worst_start_us"] == pytest.approx((T_READ[0] if slow_signal else T_READ[1]) * 1e6, abs=1e-3)


def test_slow_precharge_is_a_transition_too():
    print("a precharge that rings for 50 ns", flush=True)

    def ring(time):
        start = T_PRECHARGE[1] + 0.5e-9
        inside = (time >= start) & (time < start + 50e-9)
        return np.where(inside, 5e-3 * np.sin((time - start) / 5e-9), 0.0)

    figures = settle(readout_table({0: {"extra": ring}}))
    assert figures["settle_precharge_col0"] == pytest.approx(50, abs=5)
    assert figures["settle_precharge_col1"] == pytest.approx(3e-9 * math.log(1.1 / 1e-3) * 1e9, abs=0.5)


@pytest.mark.parametrize("tau, wobble", [(1.5e-6, 0.0), (150e-9, 2e-3)])
def test_a_read_that_never_settles_fails(tau, wobble):
    print(f"tau {tau * 1e9:.0f} ns, {wobble * 1e3:.0f} mV of ringing", flush=True)

    def ringing(time):
        return wobble * np.sin(time / 200e-9)

    with pytest.raises(measures.MeasureError, match="does not settle"):
        settle(readout_table({2: {"reset_tau": tau, "extra": ringing}}))


def test_a_read_that_does_not_move_fails():
    print("col1 stuck at vss", flush=True)
    table = readout_table()
    table["v(col1)"] = np.zeros_like(table["time"])
    with pytest.raises(measures.MeasureError, match="moves only"):
        settle(table)


@pytest.mark.parametrize("step, expected", [(3e-3, math.log(3)), (1.5e-3, math.log(1.5)), (0.6e-3, 0.0)])
def test_a_small_signal_read_is_measured(step, expected):
    print(f"signal read of {step * 1e3:.1f} mV, tau 150 ns", flush=True)
    figures = settle(readout_table({c: {"signal": step} for c in range(4)}))
    print(f"signal read {figures['settle_signal_read_col0']:.2f} ns", flush=True)
    assert figures["settle_signal_read_col0"] == pytest.approx(150 * expected, abs=1.0)
    assert figures["settle_reset_read_col0"] == pytest.approx(150 * math.log(1.1 / 1e-3), abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the droop line fitted over the last third of a 6 us read "
                   "takes up part of a slow 3 mV tail, so a small read set to 999 or 1001 ns reads about 932 ns")
@pytest.mark.parametrize("target", [999e-9, 1001e-9])
def test_a_small_signal_read_just_either_side_of_the_limit(target):
    print(f"3 mV signal read set to settle in {target * 1e9:.0f} ns", flush=True)
    columns = {c: {"signal": 3e-3, "signal_tau": tau_for(target, 3e-3), "reset_tau": 100e-9} for c in range(4)}
    figures = settle(readout_table(columns))
    print(f"measured {figures['settle_time']:.1f} ns", flush=True)
    assert (figures["settle_time"] > 1000) == (target > 1e-6)
    assert figures["settle_time"] == pytest.approx(target * 1e9, rel=0.01)


@pytest.mark.parametrize("step, tau, wobble", [(8e-3, 4e-6, 0.0), (3e-3, 4e-6, 0.0), (8e-3, 10e-6, 0.0),
                                                (3e-3, 150e-9, 2e-3)])
def test_a_small_signal_read_that_never_settles_fails(step, tau, wobble):
    print(f"{step * 1e3:.0f} mV signal read, tau {tau * 1e9:.0f} ns, {wobble * 1e3:.0f} mV of ringing", flush=True)

    def ringing(time):
        inside = (time >= T_READ[0]) & (time < T_RESET)
        return np.where(inside, wobble * np.sin(time / 200e-9), 0.0)

    with pytest.raises(measures.MeasureError, match="does not settle"):
        settle(readout_table({1: {"signal": step, "signal_tau": tau, "droop": 0.0, "extra": ringing}}))


# Sequence of benches/settle.sp as it runs, with reads of 3 us (tread=3u); the constants above are
# those of its tight reference, with reads of 6 us
BENCH_READS = {"T_PRECHARGE": (1.5e-6, 5.1e-6), "T_READ": (1.6e-6, 5.2e-6), "T_RESET": 4.6e-6,
               "T_RESET_END": 5.09e-6, "T_STOP": 8.2e-6}


@pytest.fixture
def bench_reads(monkeypatch):
    for name, value in BENCH_READS.items():
        monkeypatch.setattr(sys.modules[__name__], name, value)


def test_droop_gives_the_settling_time_with_the_bench_reads(bench_reads):
    print("1.4 mV/us droop, tau 150 ns, 0.6 V and 1.1 V steps, 3 us reads", flush=True)
    figures = settle(readout_table())
    print(f"signal read {figures['settle_signal_read_col0']:.2f} ns, reset read "
          f"{figures['settle_reset_read_col0']:.2f} ns", flush=True)
    assert figures["settle_signal_read_col0"] == pytest.approx(150 * math.log(0.6 / 1e-3), abs=1.0)
    assert figures["settle_reset_read_col0"] == pytest.approx(150 * math.log(1.1 / 1e-3), abs=1.0)
    assert figures["droop_reset_read_col0"] == pytest.approx(-1.4, rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: with 3 us reads the droop line fitted over the last "
                   "microsecond takes up more of a slow 3 mV tail, so a small read set to 999 or 1001 ns reads "
                   "about 557 ns")
@pytest.mark.parametrize("target", [999e-9, 1001e-9])
def test_a_small_signal_read_just_either_side_of_the_limit_with_the_bench_reads(bench_reads, target):
    print(f"3 mV signal read set to settle in {target * 1e9:.0f} ns, 3 us reads", flush=True)
    columns = {c: {"signal": 3e-3, "signal_tau": tau_for(target, 3e-3), "reset_tau": 100e-9} for c in range(4)}
    figures = settle(readout_table(columns))
    print(f"measured {figures['settle_signal_read_col0']:.1f} ns", flush=True)
    assert (figures["settle_time"] > 1000) == (target > 1e-6)
    assert figures["settle_signal_read_col0"] == pytest.approx(target * 1e9, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: the tail rule fails a read whose fitted line rises, but "
                   "on a column that droops by 1.4 mV/us a slow tail of a few millivolts only flattens the "
                   "falling line, so the read gets a figure (0 to 1715 ns) instead of failing")
@pytest.mark.parametrize("reads", ["6 us", "3 us"])
@pytest.mark.parametrize("step", [3e-3, 8e-3])
def test_a_small_signal_read_that_never_settles_on_a_drooping_column_fails(monkeypatch, reads, step):
    print(f"{step * 1e3:.0f} mV signal read, tau 4 us, 1.4 mV/us droop, {reads} reads", flush=True)
    if reads == "3 us":
        for name, value in BENCH_READS.items():
            monkeypatch.setattr(sys.modules[__name__], name, value)
    with pytest.raises(measures.MeasureError, match="does not settle"):
        figures = settle(readout_table({1: {"signal": step, "signal_tau": 4e-6}}))
        print(f"measured {figures['settle_signal_read_col1']:.1f} ns", flush=True)


@pytest.mark.parametrize("rate, settles", [(0.124e3, True), (0.126e3, False)])
def test_a_read_line_just_either_side_of_a_quarter_band_with_the_step(rate, settles):
    print(f"reset read whose line rises {rate * 2e-3:.3f} mV across its 2 us fit", flush=True)
    table = readout_table({0: {"droop": rate}})
    if settles:
        figures = settle(table)
        assert figures["droop_reset_read_col0"] == pytest.approx(rate * 1e-3, rel=1e-3)
    else:
        with pytest.raises(measures.MeasureError, match="still rises 0.25"):
            settle(table)


def test_only_a_reset_read_must_move():
    print("least step of each kind of transition", flush=True)
    assert measures.least_step("reset_read") == measures.LEAST_STEP
    assert measures.least_step("signal_read") == 0.0
    assert measures.least_step("precharge") == 0.0


def test_a_run_without_reads_fails():
    print("pre never falls", flush=True)
    table = readout_table()
    table["v(pre)"] = np.zeros_like(table["time"])
    with pytest.raises(measures.MeasureError, match="no read"):
        settle(table)


# Transfer

VPD = np.round(np.arange(0.0, 1.9 + STEP / 2, STEP), 6)


def knee(peak=0.85, knee_pd=0.8, fall=0.5, top=None):
    """Column voltage: flat peak gain above the knee, falling below it, and dropping past top."""
    mid = 0.5 * (VPD[:-1] + VPD[1:])
    slopes = np.where(mid >= knee_pd, peak, peak - fall * (knee_pd - mid))
    if top is not None:
        slopes = np.where(mid > top, 0.3 * peak, slopes)
    return np.concatenate([[0.1], 0.1 + np.cumsum(slopes * STEP)])


def transfer(curves, levels=None):
    return measures.transfer_figures(VPD, curves, levels or [1.85] * len(curves))


def test_reset_level_cuts_the_sweep():
    print("gain rises to 1.2 above 1.8 V; reset level 1.8 V against 1.9 V", flush=True)
    mid = 0.5 * (VPD[:-1] + VPD[1:])
    curve = np.concatenate([[0.1], 0.1 + np.cumsum(np.where(mid > 1.8, 1.2, 0.85) * STEP)])
    cut = transfer([curve] * 4, [1.8] * 4)
    whole = transfer([curve] * 4, [1.9] * 4)
    print(f"swing to the reset level {cut['swing']:.4f} V, to the end of the sweep {whole['swing']:.4f} V", flush=True)
    assert cut["swing"] == pytest.approx(0.85 * 1.8, abs=1e-6)
    assert whole["swing"] < 0.15


@pytest.mark.parametrize("narrow", [0, 3])
def test_worst_swing_column_in_either_order(narrow):
    print(f"col{narrow} has the narrowest swing", flush=True)
    curves = [knee(knee_pd=1.0 if c == narrow else 0.8) for c in range(4)]
    figures = transfer(curves)
    alone = measures.transfer_measure(VPD[VPD <= 1.85 + STEP / 2], curves[narrow][VPD <= 1.85 + STEP / 2])
    assert figures["swing_worst_col"] == narrow
    assert figures["swing"] == pytest.approx(alone["swing"])
    assert figures[f"swing_col{3 - narrow}"] > figures["swing"] + 0.05


@pytest.mark.parametrize("low", [1, 2])
def test_least_gain_column_in_either_order(low):
    print(f"col{low} has the least gain", flush=True)
    curves = [knee(peak=0.80 if c == low else 0.85) for c in range(4)]
    figures = transfer(curves)
    assert figures["sf_gain_worst_col"] == low
    assert figures["sf_gain"] == pytest.approx(0.95 * 0.80, abs=3e-3)


@pytest.mark.parametrize("span", [0.699, 0.701])
def test_swing_just_either_side_of_the_row(span):
    print(f"a straight transfer of {span} V above a sharp corner", flush=True)

    # The corner's own point has half the gain, so the span starts one step above it
    slope = span / (1.8 - 1.0 - STEP)
    curves = [np.where(VPD < 1.0, 0.0, slope * (VPD - 1.0)) for _ in range(4)]
    figures = measures.transfer_figures(VPD, curves, [1.8] * 4)
    print(f"swing {figures['swing']:.5f} V", flush=True)
    assert figures["swing"] == pytest.approx(span, abs=1e-6)
    assert (figures["swing"] >= 0.7) == (span > 0.7)


@pytest.mark.parametrize("vpd, levels, message", [
    (VPD, [1.95] * 4, "below col0's reset level"),
    (VPD + 0.1, [1.85] * 4, "not at ground"),
    (VPD, [1.85] * 3, "against 3 reset levels"),
])
def test_bad_sweep_fails(vpd, levels, message):
    print(f"bad sweep: {message}", flush=True)
    with pytest.raises(measures.MeasureError, match=message):
        measures.transfer_figures(vpd, [knee()] * 4, levels)


# Transfer from a ramp

def ramp_table(curve=None, levels=(1.83, 1.83, 1.83, 1.83), top=2.0, ramp=4e-3, start=2e-6, points=1001,
               switch=1.61e-6):
    """A transfer run: pd floats at its reset level, falls to ground when forced and is ramped to top."""
    curve = curve or (lambda vpd: np.maximum(0.0, 0.94 * (vpd - 0.7)))
    early = np.linspace(0.0, start, 201)
    late = np.linspace(start, start + ramp, points)[1:]
    time = np.concatenate([early, late])
    table = {"time": time}
    for c in range(4):
        pd = np.where(time < switch, levels[c], 0.0)
        pd = np.where(time > start, top * (time - start) / ramp, pd)
        table[f"v(pd{c})"] = pd
        table[f"v(col{c})"] = curve(pd)
    return table


def test_ramp_gives_the_curves_of_a_dc_sweep():
    print("a ramp of 1000 points against the same curves on the sweep's grid", flush=True)
    table = ramp_table(lambda vpd: np.interp(vpd, VPD, knee()))
    grid, curves = measures.ramp_curves([table[f"v(pd{c})"] for c in range(4)],
                                        [table[f"v(col{c})"] for c in range(4)])
    assert grid[0] == 0.0
    assert np.diff(grid) == pytest.approx(np.full(len(grid) - 1, measures.SWEEP_STEP))
    assert grid[-1] == pytest.approx(2.0)
    ramped = measures.transfer_figures(grid, curves, [1.85] * 4)
    swept = transfer([knee()] * 4)
    print(f"ramp: swing {ramped['swing']:.5f} V, gain {ramped['sf_gain']:.5f}; sweep: swing "
          f"{swept['swing']:.5f} V, gain {swept['sf_gain']:.5f}", flush=True)
    assert ramped["swing"] == pytest.approx(swept["swing"], abs=2e-3)
    assert ramped["sf_gain"] == pytest.approx(swept["sf_gain"], rel=5e-3)


def test_ramp_bench_files_are_measured(tmp_path):
    print("transfer.txt of a ramp, with unequal reset levels", flush=True)
    table = ramp_table(levels=(1.83, 1.84, 1.5, 1.83))
    write_table(tmp_path / "transfer.txt", table, ["time"] + measures.PD_COLUMNS + measures.TRANSFER_COLUMNS)
    (tmp_path / "reset_level.txt").write_text("".join(f"reset_level{c} = {level:.6e}\n"
                                                      for c, level in enumerate((1.83, 1.84, 1.5, 1.83))))
    figures = measures.transfer_bench(tmp_path)
    print(f"swing {figures['swing']:.4f} V at col{figures['swing_worst_col']}, gain {figures['sf_gain']:.4f}",
          flush=True)
    assert figures["swing_worst_col"] == 2
    assert figures["swing"] == pytest.approx(0.94 * (1.5 - 0.7), abs=3e-3)
    assert figures["sf_gain"] == pytest.approx(0.94, rel=1e-6)
    assert figures["reset_level_col1"] == pytest.approx(1.84)


@pytest.mark.parametrize("order", ["lag", "lead"])
def test_curve_offset_against_a_shifted_copy(order):
    print(f"a copy that {order}s by 0.05 mV at 0.8 V and by 0.04 mV at 1.8 V", flush=True)
    vpd = np.arange(0.0, 1.9, 0.002)
    vcol = 0.94 * np.maximum(vpd - 0.7, 0.0)
    shift = (-1 if order == "lag" else 1) * np.interp(vpd, [0.8, 1.8], [0.05e-3, 0.04e-3])
    pd_fine = np.linspace(0.0, 1.9, 3001)
    copy = np.interp(pd_fine, vpd, vcol + shift)
    least, greatest = measures.curve_offset(vpd, vcol, pd_fine, copy, 0.8, 1.8)
    expected = sorted([shift[np.argmin(abs(vpd - 0.8))], shift[np.argmin(abs(vpd - 1.8))]])
    assert (least, greatest) == pytest.approx(expected, abs=2e-6)


def test_curve_offset_outside_the_curves_fails():
    vpd = np.arange(0.0, 1.0, 0.002)
    with pytest.raises(measures.MeasureError, match="do not both cover"):
        measures.curve_offset(vpd, vpd, vpd, vpd, 0.8, 1.8)
    with pytest.raises(measures.MeasureError, match="rising pd"):
        measures.curve_offset(vpd, vpd, vpd[::-1], vpd, 0.1, 0.5)


@pytest.mark.parametrize("damage, message", [
    ("late start", "not at ground"),
    ("falls at the end", "does not rise at the end"),
    ("short", "reach only"),
    ("unequal", "equal curves"),
])
def test_bad_ramp_fails(damage, message):
    print(f"ramp: {damage}", flush=True)
    table = ramp_table()
    pds = [table[f"v(pd{c})"] for c in range(4)]
    cols = [table[f"v(col{c})"] for c in range(4)]
    if damage == "late start":
        pds[3] = np.where(table["time"] > 1.61e-6, 0.1 + pds[3], pds[3])
    elif damage == "falls at the end":
        pds[1] = pds[1].copy()
        pds[1][-1] = pds[1][-3]
    elif damage == "short":
        pds = [pd * 0.0005 for pd in pds]
    elif damage == "unequal":
        cols[0] = cols[0][:-1]
    with pytest.raises(measures.MeasureError, match=message):
        measures.ramp_curves(pds, cols)


# Supply

def supply_table(vdd_current, bias_current=0.45e-6, rows=4, time=None):
    """Controls of the supply bench and currents given as functions of time."""
    start, row = 0.5e-6, 2.7e-6
    time = np.arange(0.0, start + rows * row + 0.05e-6, DT) if time is None else time
    phase = np.mod(time - start, row)
    pre = np.where((time >= start) & ((phase < 0.1e-6) | ((phase >= 1.6e-6) & (phase < 1.7e-6))), VDD, 0.0)
    table = {"time": time, "v(pre)": pre, "v(sel_n)": pre, "v(rst_n)": np.full_like(time, VDD)}
    table["i(vdd)"] = -vdd_current(time)
    table["i(vbias)"] = -np.full_like(time, bias_current)
    for c in range(4):
        table[f"v(col{c})"] = np.zeros_like(time)
    return table


def test_constant_current_per_column():
    print("10 uA from vdd and 0.45 uA of bias", flush=True)
    figures = measures.supply_figures(supply_table(lambda t: np.full_like(t, 10e-6)))
    assert figures["column_current"] == pytest.approx((10 + 0.45) / 4, rel=1e-9)
    assert figures["supply_cycles"] == 3
    assert figures["supply_row_us"] == pytest.approx(2.7, abs=1e-3)


def test_pulses_in_each_read_and_a_first_cycle_left_out():
    print("40 uA for 100 ns after each read starts, and a spike in the first cycle", flush=True)
    start, row = 0.5e-6, 2.7e-6

    def pulses(time):
        phase = np.mod(time - start, row)
        reads = ((phase >= 0.1e-6) & (phase < 0.2e-6)) | ((phase >= 1.7e-6) & (phase < 1.8e-6))
        spike = (time > 1.0e-6) & (time < 1.5e-6)
        return np.where((time >= start) & reads, 40e-6, 0.0) + np.where(spike, 1e-3, 0.0)

    figures = measures.supply_figures(supply_table(pulses, bias_current=0.0))
    expected = 40e-6 * 0.2e-6 / row / 4 * 1e6
    assert figures["column_current"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("current, above", [(4.999e-6, False), (5.001e-6, True)])
def test_supply_just_either_side_of_the_row(current, above):
    print(f"{current * 1e6:.3f} uA a column", flush=True)
    figures = measures.supply_figures(supply_table(lambda t: np.full_like(t, 4 * current - 0.45e-6)))
    assert (figures["column_current"] > 5.0) == above


def test_supply_needs_two_whole_rows():
    print("one whole row after the first", flush=True)
    assert measures.supply_figures(supply_table(lambda t: np.full_like(t, 1e-6), rows=3))["supply_cycles"] == 2
    with pytest.raises(measures.MeasureError, match="1 whole readout cycles after the first"):
        measures.supply_figures(supply_table(lambda t: np.full_like(t, 1e-6), rows=2))


def read_levels(table, first=1.0, second=1.3):
    """Columns that rise to one level in the first read of a row and another in the second."""
    start, row = 0.5e-6, 2.7e-6
    phase = np.mod(table["time"] - start, row)
    level = np.where(phase < 1.6e-6, first, second)
    for c in range(4):
        table[f"v(col{c})"] = np.where((table["time"] >= start) & (table["v(pre)"] < 1.0), level + 0.01 * c, 0.0)
    return table


def test_supply_reads_take_each_read_level_and_the_selected_time():
    print("reads at 1.0 and 1.3 V, selected 2.5 us a row", flush=True)
    reads = measures.supply_reads(read_levels(supply_table(lambda t: np.full_like(t, 1e-6))))
    assert reads["rows"] == 3
    assert reads["span"] == pytest.approx(3 * 2.7e-6, rel=1e-3)
    assert reads["selected"] == pytest.approx(3 * 2.5e-6, rel=1e-3)
    assert reads["levels"][0] == pytest.approx([1.0, 1.3] * 3, abs=1e-9)
    assert reads["levels"][3] == pytest.approx([1.03, 1.33] * 3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 1.3), (1.3, 1.0)])
def test_supply_reads_keep_the_order_of_unequal_reads(first, second):
    print(f"first read {first} V, second {second} V", flush=True)
    reads = measures.supply_reads(read_levels(supply_table(lambda t: np.full_like(t, 1e-6)), first, second))
    assert reads["levels"][0][:2] == pytest.approx([first, second], abs=1e-9)


def test_supply_reads_fail_on_a_lost_select():
    print("sel_n held high over the first read of the second row", flush=True)
    table = read_levels(supply_table(lambda t: np.full_like(t, 1e-6)))
    table["v(sel_n)"] = np.where((table["time"] > 3.25e-6) & (table["time"] < 4.85e-6), VDD, table["v(sel_n)"])
    with pytest.raises(measures.MeasureError, match="read ends"):
        measures.supply_reads(table)


# Files and the command

def test_bench_files_are_measured(tmp_path):
    print("settle, transfer and supply folders", flush=True)
    write_table(tmp_path / "settle.txt", readout_table(), ["time"] + measures.TRANSFER_COLUMNS + measures.CONTROLS)
    curves = {f"v(col{c})": knee() for c in range(4)}
    write_table(tmp_path / "transfer.txt", {"v-sweep": VPD, **curves})
    (tmp_path / "reset_level.txt").write_text("".join(f"reset_level{c} = 1.850000e+00\n" for c in range(4)))
    write_table(tmp_path / "supply.txt", supply_table(lambda t: np.full_like(t, 10e-6)))
    lines = {}
    for bench in ("settle", "transfer", "supply"):
        for line in measures.bench_lines(bench, tmp_path):
            name, value = line.split(" = ")
            lines[name] = float(value)
    assert lines["settle_time"] == pytest.approx(150e-9 * math.log(1.1 / 1e-3) * 1e9, abs=1.0)
    assert lines["sf_gain"] == pytest.approx(0.85 * 0.95, abs=3e-3)
    assert lines["column_current"] == pytest.approx(2.6125, rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    ("missing", "was not written"),
    ("empty", "is empty"),
    ("garbled", "unreadable"),
    ("nan", "not a finite number"),
    ("no column", "no column v\\(col2\\)"),
])
def test_garbled_settle_file_fails(tmp_path, damage, message):
    print(f"settle.txt {damage}", flush=True)
    names = ["time"] + measures.TRANSFER_COLUMNS + measures.CONTROLS
    if damage == "no column":
        names.remove("v(col2)")
    path = write_table(tmp_path / "settle.txt", readout_table(), names)
    text = path.read_text().split("\n")
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text(text[0] + "\n")
    elif damage == "garbled":
        text[100] = text[100][:40] + " ngspice stopped"
        path.write_text("\n".join(text))
    elif damage == "nan":
        text[100] = " ".join(["nan"] + text[100].split()[1:])
        path.write_text("\n".join(text))
    with pytest.raises(measures.MeasureError, match=message):
        measures.settle_bench(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("reset_level0 = 1.85\nreset_level1 = 1.85\nreset_level2 = failed\nreset_level3 = 1.85\n", "not a number"),
    ("reset_level0 = 1.85\nreset_level1 = 1.85\nreset_level3 = 1.85\n", "no value reset_level2"),
    ("reset_level0 = 1.85\nreset_level1 = nan\nreset_level2 = 1.85\nreset_level3 = 1.85\n", "not a finite number"),
])
def test_failed_reset_level_fails(tmp_path, text, message):
    print(f"reset levels: {message}", flush=True)
    curves = {f"v(col{c})": knee() for c in range(4)}
    write_table(tmp_path / "transfer.txt", {"v-sweep": VPD, **curves})
    (tmp_path / "reset_level.txt").write_text(text)
    with pytest.raises(measures.MeasureError, match=message):
        measures.transfer_bench(tmp_path)


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    print("sweep_sizer measure supply on an empty folder", flush=True)
    done = subprocess.run([sys.executable, "-m", "sweep_sizer", "measure", "supply", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "supply.txt was not written" in done.stderr
    assert "column_current" not in done.stdout
