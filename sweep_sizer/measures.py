"""Bench measures"""

import math
import re
from pathlib import Path

import numpy as np

GAIN_FRACTION = 0.95
BAND = 1e-3
FIT_FRACTION = 1 / 3
LEAST_STEP = 10e-3
TAIL = 0.25
MERGE = 5e-9
EDGE_GUARD = 2e-9
EDGE_DRIFT = 0.2e-3
ELECTRON = 1.602176634e-19
TRANSFER_COLUMNS = [f"v(col{c})" for c in range(4)]
PD_COLUMNS = [f"v(pd{c})" for c in range(4)]
SWEEP_STEP = 2e-3
CONTROLS = ["v(pre)", "v(sel_n)", "v(rst_n)"]


class MeasureError(ValueError):
    """A simulation result that can't be measured."""


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    body = [line for line in lines[1:] if line.strip()]
    if not body:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} data columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data that is not a finite number")
    table = {}
    for wanted in columns:
        matches = [i for i, n in enumerate(names) if n.lower() == wanted.lower()]
        if not matches:
            raise MeasureError(f"{path}: no column {wanted} (have {names})")
        table[wanted] = data[:, matches[0]]
    return table


def table_names(path):
    """The column names of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return path.read_text().split("\n", 1)[0].split()


def read_values(path, names):
    """Read 'name = value' lines that a deck printed into a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    found = {}
    for line in path.read_text().split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    values = []
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no value {name}")
        value = found[name.lower()]
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {name} is not a finite number")
        values.append(value)
    return values


# A measure may print its trigger and target times after its value
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)((?:\s+\w+\s*=\s*\S+)*)\s*$")


def printed_figures(lines, names=None):
    """Figures from 'name = value' lines that ngspice printed, by lower-case name.

    A value from an ac analysis prints as "real,imaginary" and is taken only when its imaginary
    part is zero. A named figure that is missing, a value that is not a finite number and a name
    printed twice with different values each fail."""
    if isinstance(lines, str):
        lines = lines.split("\n")
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        real, comma, imaginary = text.partition(",")
        try:
            value = float(real)
            rest = float(imaginary) if comma else 0.0
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {text!r}") from None
        if rest != 0:
            raise MeasureError(f"figure {name} is complex: {text!r}")
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {text!r}")
        if name in found and found[name] != value:
            raise MeasureError(f"figure {name} is printed twice, as {found[name]!r} and {value!r}")
        found[name] = value
    if names is not None:
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise MeasureError(f"figure {missing[0]} is missing from ngspice's output")
        return {name: found[name.lower()] for name in names}
    return found


# Worst of

SENSES = ("min", "max")


def finite_number(value):
    """True for a real number that is finite, False for a flag, a text or anything else."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        return False
    return bool(np.isfinite(value))


def worst_of(figures, sense):
    """The worst entry of a mapping of figures as (key, value), the least for sense "min" and the greatest for "max".

    Of entries that tie, the first in the mapping's order is taken. A value may be a tuple of figures,
    compared in order, so that each breaks a tie of the one before. An empty mapping, a sense other
    than min or max, and a value that is not a finite number each fail."""
    if sense not in SENSES:
        raise MeasureError(f"sense {sense!r} is neither min nor max")
    if not figures:
        raise MeasureError("no figure to take the worst of")
    for key, value in figures.items():
        parts = value if isinstance(value, tuple) else (value,)
        if not parts or not all(finite_number(part) for part in parts):
            raise MeasureError(f"figure {key} is not a finite number: {value!r}")
    pick = min if sense == "min" else max
    key = pick(figures, key=lambda name: figures[name])
    return key, figures[key]


# Transfer

def widest_span(vcol, ok):
    """Widest output span over a run of points where ok holds: (span, first, last)."""
    best = None
    i = 0
    n = len(ok)
    while i < n:
        if ok[i]:
            j = i
            while j + 1 < n and ok[j + 1]:
                j += 1
            span = abs(vcol[j] - vcol[i])
            if best is None or span > best[0]:
                best = (span, i, j)
            i = j + 1
        else:
            i += 1
    if best is None:
        raise MeasureError("no point of the transfer reaches 95% of its peak gain")
    return best


def equal_curves(first, second, least, what):
    """Two curves as arrays, which must have equal lengths of least points or more and finite values."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or len(first) < least:
        raise MeasureError(f"{what} needs two equal curves of {least} or more points, got {first.shape} and "
                           f"{second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} holds a value that is not a finite number")
    return first, second


def transfer_measure(vpd, vcol, frac=GAIN_FRACTION, threshold=None):
    """Peak gain, widest span where gain >= frac * peak, least gain inside it.

    With threshold, the span is where gain >= threshold instead."""
    vpd, vcol = equal_curves(vpd, vcol, 3, "transfer")
    if not np.all(np.diff(vpd) > 0):
        raise MeasureError("transfer sweep is not increasing")
    gain = np.gradient(vcol, vpd)
    peak = float(np.max(gain))
    span, i, j = widest_span(vcol, gain >= (frac * peak if threshold is None else threshold))
    return {
        "peak": peak,
        "swing": float(span),
        "gain_min": float(np.min(gain[i:j + 1])),
        "pd_lo": float(vpd[i]), "pd_hi": float(vpd[j]),
        "col_lo": float(vcol[i]), "col_hi": float(vcol[j]),
        "gain": gain,
    }


def transfer_figures(vpd, curves, reset_levels):
    """Swing and least gain of the worst column, each curve cut at its pixel's reset level."""
    if len(curves) != len(reset_levels) or not curves:
        raise MeasureError(f"{len(curves)} transfer curves against {len(reset_levels)} reset levels")
    vpd = np.asarray(vpd, dtype=float)
    if len(vpd) < 3:
        raise MeasureError("transfer sweep holds fewer than 3 points")
    step = float(np.median(np.diff(vpd)))
    figures = {}
    measures = []
    for c, (vcol, level) in enumerate(zip(curves, reset_levels)):
        if not vpd[0] <= 0.0 + step / 2:
            raise MeasureError(f"transfer sweep starts at {vpd[0]:g} V, not at ground")
        if vpd[-1] < level - step / 2:
            raise MeasureError(f"transfer sweep ends at {vpd[-1]:g} V, below col{c}'s reset level {level:g} V")
        keep = vpd <= level + step / 2
        measure = transfer_measure(vpd[keep], np.asarray(vcol, dtype=float)[keep])
        measures.append(measure)
        figures[f"swing_col{c}"] = measure["swing"]
        figures[f"sf_gain_col{c}"] = measure["gain_min"]
        figures[f"reset_level_col{c}"] = float(level)
    swing_col = min(range(len(measures)), key=lambda c: measures[c]["swing"])
    gain_col = min(range(len(measures)), key=lambda c: measures[c]["gain_min"])
    figures["swing"] = measures[swing_col]["swing"]
    figures["swing_worst_col"] = swing_col
    figures["swing_col_lo"] = measures[swing_col]["col_lo"]
    figures["swing_col_hi"] = measures[swing_col]["col_hi"]
    figures["sf_gain"] = measures[gain_col]["gain_min"]
    figures["sf_gain_worst_col"] = gain_col
    return figures


def rising_run(wave):
    """Index of the first point of the strictly rising run that ends a wave."""
    wave = np.asarray(wave, dtype=float)
    falls = np.nonzero(np.diff(wave) <= 0)[0]
    return int(falls[-1]) + 1 if len(falls) else 0


def ramp_curves(pds, curves, step=SWEEP_STEP):
    """Transfer curves on a grid of pd from ground, from a transient that ends with every pd ramped up.

    Each column's curve is the strictly rising run of its own pd at the end of the run, interpolated
    onto a grid of step from 0 V to the highest level that every column's ramp reaches. A ramp that
    starts above half a step from ground, or a column whose pd does not rise at the end, fails."""
    if len(pds) != len(curves) or not curves:
        raise MeasureError(f"{len(pds)} pd waves against {len(curves)} column waves")
    runs = []
    for c, (pd, col) in enumerate(zip(pds, curves)):
        pd, col = equal_curves(pd, col, 3, f"col{c}'s ramp")
        first = rising_run(pd)
        if len(pd) - first < 3:
            raise MeasureError(f"pd{c} does not rise at the end of the run")
        if pd[first] > step / 2:
            raise MeasureError(f"pd{c}'s ramp starts at {pd[first]:g} V, not at ground")
        runs.append((pd[first:], col[first:]))
    top = min(pd[-1] for pd, _ in runs)
    grid = step * np.arange(0, int(np.floor(top / step + 1e-9)) + 1)
    if len(grid) < 3:
        raise MeasureError(f"the ramps reach only {top:g} V")
    return grid, [np.interp(grid, pd, col) for pd, col in runs]


def curve_offset(vpd, vcol, other_pd, other_col, low, high):
    """The least and greatest of the other curve less the first, over the first curve's points from low to high."""
    vpd, vcol = equal_curves(vpd, vcol, 3, "curve offset")
    other_pd, other_col = equal_curves(other_pd, other_col, 3, "curve offset")
    if not (np.all(np.diff(vpd) > 0) and np.all(np.diff(other_pd) > 0)):
        raise MeasureError("curve offset needs rising pd on both curves")
    inside = (vpd >= low) & (vpd <= high)
    if np.count_nonzero(inside) < 3 or low < other_pd[0] or high > other_pd[-1]:
        raise MeasureError(f"the curves do not both cover pd from {low:g} V to {high:g} V")
    difference = np.interp(vpd[inside], other_pd, other_col) - vcol[inside]
    return float(np.min(difference)), float(np.max(difference))


def column_transfer(vpd, curves):
    """The transfer of the worst of several columns, each measured over the whole sweep.

    The worst column has the least swing, and of columns with equal swing the least gain. Its swing,
    output span and peak gain are returned with the least gain over every column."""
    if len(curves) == 0:
        raise MeasureError("no transfer curve")
    found = [transfer_measure(vpd, vcol) for vcol in curves]
    swing_col, _ = worst_of({c: (m["swing"], m["gain_min"]) for c, m in enumerate(found)}, "min")
    gain_col, gain = worst_of({c: m["gain_min"] for c, m in enumerate(found)}, "min")
    worst = found[swing_col]
    return {
        "swing": worst["swing"],
        "col_lo": worst["col_lo"], "col_hi": worst["col_hi"],
        "peak": worst["peak"],
        "gain_min": gain,
        "swing_worst_col": swing_col,
        "gain_worst_col": gain_col,
        "columns": found,
    }


def mid_swing_figures(vpd, vcol, gm, current, measure):
    """The pd level, gm/Id and drain current at the sweep point whose column is nearest the middle of the span.

    The span is the one that transfer_measure found on vcol. Of two points equally near, the first is taken."""
    vpd, vcol, gm, current = (np.asarray(wave, dtype=float) for wave in (vpd, vcol, gm, current))
    if not vpd.shape == vcol.shape == gm.shape == current.shape or vpd.ndim != 1 or len(vpd) == 0:
        raise MeasureError(f"mid swing needs four equal curves, got {vpd.shape}, {vcol.shape}, {gm.shape} "
                           f"and {current.shape}")
    mid = 0.5 * (measure["col_lo"] + measure["col_hi"])
    k = int(np.argmin(np.abs(vcol - mid)))
    if not (np.isfinite(gm[k]) and np.isfinite(current[k]) and current[k] != 0):
        raise MeasureError(f"no gm/Id at pd = {vpd[k]:g} V: gm {gm[k]!r}, Id {current[k]!r}")
    return {"pd_mid": float(vpd[k]), "gm_id": float(gm[k] / current[k]), "id_mid": float(current[k])}


def gain_at(vpd, gain, level):
    """The small-signal gain at one pd level, interpolated between sweep points."""
    vpd = np.asarray(vpd, dtype=float)
    if not vpd[0] <= level <= vpd[-1]:
        raise MeasureError(f"pd = {level:g} V is outside the sweep from {vpd[0]:g} V to {vpd[-1]:g} V")
    return float(np.interp(level, vpd, gain))


def transfer_top(vpd, measure, fraction=GAIN_FRACTION):
    """The gain at the top of the sweep over the peak, and the highest pd where the gain still reaches
    fraction of the peak."""
    gain = measure["gain"]
    above = np.nonzero(gain >= fraction * measure["peak"])[0]
    if len(above) == 0:
        raise MeasureError(f"no point of the transfer reaches {fraction:.0%} of its peak gain")
    return {"top_gain": float(gain[-1]) / measure["peak"], "pd_top": float(vpd[above[-1]])}


def conversion_gain(gain, capacitance):
    """Conversion gain in uV per electron of a node of the given capacitance, through the given gain."""
    if not (finite_number(capacitance) and capacitance > 0):
        raise MeasureError(f"node capacitance {capacitance!r} is not a positive number")
    return ELECTRON * gain / capacitance * 1e6


def offset_sigma(avt, width, length):
    """Threshold mismatch of one device by Pelgrom's rule, in the unit of avt (mV*um gives mV)."""
    if not (width > 0 and length > 0):
        raise MeasureError(f"device {width:g}/{length:g} um has no area")
    return avt / math.sqrt(width * length)


# Settling

def edges(time, wave):
    """Times where a control crosses its mid level, with True for a rising edge."""
    wave = np.asarray(wave, dtype=float)
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < 0.5:
        return []
    mid = 0.5 * (low + high)
    above = wave > mid
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (mid - wave[k]) / (wave[k + 1] - wave[k])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), bool(above[k + 1])))
    return found


def final_line(time, wave, start, end, fit_fraction=FIT_FRACTION):
    """The line fitted over the late part of a window: (slope, offset, start of the fit)."""
    fit_start = end - fit_fraction * (end - start)
    late = (time >= fit_start) & (time <= end)
    if np.count_nonzero(late) < 3:
        raise MeasureError(f"fewer than 3 points to fit the final value after {fit_start:.4g} s")
    slope, offset = np.polyfit(time[late], wave[late], 1)
    return float(slope), float(offset), fit_start


def settle_transition(time, wave, start, end, least_step=LEAST_STEP, band=BAND, fit_fraction=FIT_FRACTION,
                      tail=None):
    """Settling of one transition from start: the last exit from the band around the line fitted over the late window.

    Returns (seconds, step, slope), step being the line's value at start less the wave's. A transition
    that moves the column less than least_step fails, and one that stays inside the band takes no time.
    With tail, for a read, a line that rises by more than tail bands across the fit fails. A read rises
    from its precharge, and the droop that the line stands for is small, so such a column is still
    settling however small its step. A slow small tail on a column that droops faster than the tail
    rises only flattens the line, and is not caught (listed in tests/test_measures.py)."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points between {start:.4g} s and {end:.4g} s")
    slope, offset, fit_start = final_line(time, wave, start, end, fit_fraction)
    error = np.abs(wave - (slope * time + offset))
    step = float(slope * start + offset - np.interp(start, time, wave))
    if abs(step) < least_step:
        raise MeasureError(f"the column moves only {abs(step) * 1e3:.2f} mV at the transition at {start:.4g} s")
    rise = slope * (end - fit_start)
    if tail is not None and rise > tail * band:
        raise MeasureError(f"the transition at {start:.4g} s does not settle: its final line still rises "
                           f"{rise * 1e3:.3f} mV across the fit, after a step of {step * 1e3:.2f} mV")
    outside = np.nonzero(inside & (error >= band))[0]
    if len(outside) == 0:
        return 0.0, step, float(slope)
    k = int(outside[-1])
    if k + 1 >= len(time) or time[k + 1] >= fit_start:
        raise MeasureError(f"the transition at {start:.4g} s does not settle before its final value is fitted "
                           f"({time[k]:.4g} s, fit from {fit_start:.4g} s)")
    crossing = time[k] + (time[k + 1] - time[k]) * (error[k] - band) / max(error[k] - error[k + 1], 1e-30)
    return float(crossing - start), step, float(slope)


def transitions(time, controls):
    """The column transitions of a readout sequence, from the control waveforms.

    Each edge of pre starts one: a rising edge a precharge (the column falls), a falling edge a read
    (the column rises). A read that follows a falling edge of rst_n is a reset read. Each runs to the
    next edge of any control, less EDGE_GUARD so that the next edge's own start is left out, or to the
    end of the run."""
    pre, sel, rst = (controls[name] for name in CONTROLS)
    boundaries = sorted(t for wave in (pre, sel, rst) for t, _ in edges(time, wave))
    resets = [t for t, rising in edges(time, rst) if not rising]
    found = []
    last_read = -np.inf
    for t, rising in edges(time, pre):
        later = [b for b in boundaries if b > t + MERGE]
        end = later[0] - EDGE_GUARD if later else float(time[-1])
        if rising:
            kind = "precharge"
        else:
            kind = "reset_read" if any(last_read < r < t for r in resets) else "signal_read"
            last_read = t
        found.append((kind, t, end))
    if not any(kind.endswith("read") for kind, _, _ in found):
        raise MeasureError("the run holds no read")
    return found


def least_step(kind):
    """The least column step that a transition of this kind must make.

    A reset read lifts the column from the precharge to its reset level, so a reset read that does not
    move it means a stuck column. A signal read after a bright integration may leave the column within
    millivolts of the precharge, and a precharge may find it already low, so both are measured at any
    step. A small step still fails when it leaves the band after its final value starts to be fitted."""
    return LEAST_STEP if kind == "reset_read" else 0.0


def settle_figures(table, columns):
    """Worst settling time over every transition and column, in ns, with the worst of each kind."""
    time = table["time"]
    figures = {}
    worst = None
    for kind, start, end in transitions(time, table):
        for c, name in enumerate(columns):
            tail = TAIL if kind.endswith("read") else None
            seconds, step, slope = settle_transition(time, table[name], start, end, least_step(kind), tail=tail)
            key = f"settle_{kind}_col{c}"
            figures[key] = max(figures.get(key, 0.0), seconds * 1e9)
            if kind.endswith("read"):
                figures[f"droop_{kind}_col{c}"] = slope * 1e-3
            if worst is None or seconds > worst[0]:
                worst = (seconds, kind, c, start)
    figures["settle_time"] = worst[0] * 1e9
    figures["settle_worst_col"] = worst[2]
    figures["settle_worst_start_us"] = worst[3] * 1e6
    figures["settle_worst_read"] = int(worst[1].endswith("read"))
    return figures


def edge_crossing(time, wave, start, check, band=BAND, drift=EDGE_DRIFT):
    """Seconds from start until a wave enters for good the band around its final value, its last sample.

    The crossing is interpolated between the last sample outside the band and the next. A wave more
    than drift from its final value at check is still moving and fails, and so does one that never
    leaves the band after start."""
    time, wave = equal_curves(time, wave, 2, "settling")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("settling wave's time goes backwards")
    if not (band > 0 and time[0] <= start < check <= time[-1]):
        raise MeasureError(f"settling from {start:.4g} s, checked at {check:.4g} s, does not fit a run from "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s in a band of {band:g} V")
    final = wave[-1]
    late = np.interp(check, time, wave)
    if abs(late - final) > drift:
        raise MeasureError(f"still moving at {check:.4g} s, {abs(late - final) * 1e3:.3f} mV from its final value")
    outside = np.nonzero((np.abs(wave - final) >= band) & (time >= start))[0]
    if len(outside) == 0:
        raise MeasureError(f"never leaves the {band * 1e3:g} mV band around its final value after {start:.4g} s")

    # Interpolate the last entry into the band
    k = int(outside[-1])
    before, after = abs(wave[k] - final), abs(wave[k + 1] - final)
    crossing = time[k] + (time[k + 1] - time[k]) * (before - band) / max(before - after, 1e-15)
    return float(crossing - start)


def edge_settle_time(time, waves, start, check, band=BAND, drift=EDGE_DRIFT):
    """Settling of one edge at its slowest wave, in ns: (name of that wave, ns).

    waves maps a name to each wave, and each is measured by edge_crossing."""
    if not waves:
        raise MeasureError("no wave to settle")
    found = {}
    for name, wave in waves.items():
        try:
            found[name] = edge_crossing(time, wave, start, check, band, drift)
        except MeasureError as error:
            raise MeasureError(f"{name} {error}") from None
    name, seconds = worst_of(found, "max")
    return name, seconds * 1e9


# Supply

def mean_between(time, wave, start, stop):
    """Mean of a wave from start to stop, by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def whole_cycles(table):
    """Start and end of the readout cycles after the first, and their count.

    A cycle starts at every other rising edge of pre. The first cycle, which starts from the
    operating point, is left out, and the span runs to the start of the last cycle."""
    starts = [t for t, rising in edges(table["time"], table["v(pre)"]) if rising][::2]
    if len(starts) < 4:
        raise MeasureError(f"the run holds {max(len(starts) - 2, 0)} whole readout cycles after the first, "
                           "and 2 or more are needed")
    return starts[1], starts[-1], len(starts) - 2


def supply_figures(table, columns=4):
    """Mean current from vdd and the bias input per column, in uA, over the whole readout cycles
    after the first."""
    time = table["time"]
    start, stop, cycles = whole_cycles(table)
    vdd_current = -mean_between(time, table["i(vdd)"], start, stop)
    bias_current = -mean_between(time, table["i(vbias)"], start, stop)
    return {
        "column_current": (vdd_current + bias_current) / columns * 1e6,
        "supply_vdd_current": vdd_current / columns * 1e6,
        "supply_bias_current": bias_current / columns * 1e6,
        "supply_cycles": cycles,
        "supply_row_us": (stop - start) / cycles * 1e6,
    }


def supply_reads(table, columns=4, slack=5e-9):
    """The read levels and the selected time over the whole cycles that supply_figures averages.

    Returns each column's level at the end of every read, the selected time and the averaged
    span, from which the recharge of a load C is C times the sum of a column's levels over the span."""
    time = table["time"]
    start, stop, rows = whole_cycles(table)

    # Edges at a cycle's start belong to it, those at its end to the cycle before
    select = edges(time, table["v(sel_n)"])
    ends = [t for t, rising in select if rising and start + slack < t < stop + slack]
    ons = [t for t, rising in select if not rising and start + slack < t < stop + slack]
    if len(ends) != 2 * rows or len(ons) != len(ends) or not all(on < off for on, off in zip(ons, ends)):
        raise MeasureError(f"{len(ends)} read ends and {len(ons)} selects in {rows} rows")
    levels = [[float(np.interp(t - 2e-9, time, table[f"v(col{c})"])) for t in ends] for c in range(columns)]
    selected = sum(off - on for on, off in zip(ons, ends))
    return {"levels": levels, "selected": selected, "span": stop - start, "rows": rows}


def read_current(total, bias, columns=4):
    """Current of one column from the supply's total less the bias input."""
    return (total - bias) / columns


def supply_estimate(current, level, bias, read_time, row_time, load, columns=4):
    """Mean supply current of one column over a row, estimated from its read current.

    The read current flows for read_time of every row_time, each column takes its share of the bias,
    and the load is recharged to the read level twice a row."""
    if not (row_time > 0 and 0 <= read_time <= row_time):
        raise MeasureError(f"a read of {read_time:g} s does not fit a row of {row_time:g} s")
    return current * read_time / row_time + bias / columns + 2 * load * level / row_time


def current_parts(reads, sink, switches, bias, load, columns=4):
    """Parts of a column's mean current, from supply_reads over the averaged span and an operating point.

    The sink and the DAC switches conduct while the row is selected, the reference takes the column's
    share of the bias, and the load is recharged to every read level of column 0."""
    if not reads["span"] > 0:
        raise MeasureError(f"the averaged span of {reads['span']!r} s is not positive")
    share = reads["selected"] / reads["span"]
    parts = {
        "share": share,
        "recharge": load * sum(reads["levels"][0]) / reads["span"],
        "sink": sink * share,
        "dac": sum(switches) * share,
        "reference": bias / columns,
        "mean_level": float(np.mean(reads["levels"][0])),
    }
    parts["total"] = parts["recharge"] + parts["sink"] + parts["dac"] + parts["reference"]
    return parts


# Extracted capacitance

def node_capacitors(text, node):
    """Sum of the capacitors on one node of an extracted netlist, in fF."""
    total = 0.0
    count = 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("c") and node in words[1:3]:
            try:
                total += float(words[3]) * 1e15
            except (IndexError, ValueError):
                raise MeasureError(f"capacitor line {line.strip()!r} holds no plain value") from None
            count += 1
    if count == 0:
        raise MeasureError(f"no capacitor on {node} in the netlist")
    return total


# Drift

def drift_crossing(temps, drift, limit, reference):
    """Least distance from the reference temperature at which |drift| reaches limit: (distance, temperature).

    The crossing is interpolated linearly between simulated temperatures on each side of the reference,
    and the nearer side is taken, the colder one on a tie. None when neither side reaches the limit."""
    if len(temps) != len(drift) or reference not in temps:
        raise MeasureError(f"{len(drift)} drifts at {len(temps)} temperatures, reference {reference}")
    if not all(finite_number(value) for value in list(temps) + list(drift)):
        raise MeasureError("a temperature or drift is not a finite number")
    if not all(b > a for a, b in zip(temps, temps[1:])):
        raise MeasureError(f"temperatures {temps} do not rise")
    start = temps.index(reference)
    if abs(drift[start]) >= limit:
        raise MeasureError(f"the drift at the reference temperature is {drift[start]!r}, not below {limit:g}")
    best = None
    for direction in (-1, 1):
        i = start
        while 0 <= i + direction < len(temps):
            j = i + direction
            a, b = abs(drift[i]), abs(drift[j])
            if b >= limit:
                t = temps[i] + (temps[j] - temps[i]) * (limit - a) / (b - a)
                distance = abs(t - reference)
                if best is None or distance < best[0]:
                    best = (distance, t)
                break
            i = j
    return best


# Column current over mismatch samples

CURRENT_SAMPLES = 40


def read_current_samples(path, samples=CURRENT_SAMPLES):
    """Each sample's four column currents from the column-current bench's file, one list a sample.

    Each line holds the operating point's scale, then the four column sources' currents. A source's
    current is negative when the column draws from it, so the sense is turned here."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: column currents not found")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) != samples:
        raise MeasureError(f"{path}: {len(lines)} samples, not {samples}")
    found = []
    for n, line in enumerate(lines):
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}: line {n + 1} is not a row of numbers: {line.strip()!r}") from None
        if len(numbers) != 5:
            raise MeasureError(f"{path}: line {n + 1} has {len(numbers)} numbers, not the scale and four currents")
        found.append([-value for value in numbers[1:]])
    return found


def least_column_left(currents):
    """Mean less three sigma, over the samples, of each sample's least column current.

    currents holds one list of column currents a sample. The sigma is the sample's (ddof 1), as
    signoff's 3sigma statistic takes it."""
    if len(currents) < 2:
        raise MeasureError(f"{len(currents)} samples; the spread needs at least two")
    least = []
    for n, columns in enumerate(currents):
        if not columns or not all(finite_number(value) for value in columns):
            raise MeasureError(f"sample {n + 1}: column currents {columns!r} are not finite numbers")
        least.append(min(columns))
    least = np.array(least, dtype=float)
    return float(least.mean() - 3 * least.std(ddof=1))


def column_current_figures(table):
    """The mean column current (uA), one column's sigma (% of the mean), and the least column's
    current that three sigma leaves, in uA and as a fraction of the mean."""
    every = np.array(table, dtype=float)
    if every.ndim != 2 or every.shape[1] != 4 or not np.all(np.isfinite(every)) or np.any(every <= 0):
        raise MeasureError("a column current is not a positive number (the sink is off or the source's "
                           "sense is wrong)")
    mean = float(every.mean())
    left = least_column_left(table)
    return {"column_current": mean * 1e6, "column_sigma": 100 * float(every.std(ddof=1)) / mean,
            "column_left": left * 1e6, "column_left_ratio": left / mean}


# Benches

def transfer_curves(folder):
    """The pd grid, each column's curve and each column's reset level of a transfer run.

    The run is a transient whose pd ramps end it (the transfer bench), or a dc sweep of pd (its tight
    reference)."""
    folder = Path(folder)
    path = folder / "transfer.txt"
    levels = read_values(folder / "reset_level.txt", [f"reset_level{c}" for c in range(4)])
    if "v-sweep" in table_names(path):
        table = read_table(path, ["v-sweep"] + TRANSFER_COLUMNS)
        return table["v-sweep"], [table[name] for name in TRANSFER_COLUMNS], levels
    table = read_table(path, ["time"] + PD_COLUMNS + TRANSFER_COLUMNS)
    grid, curves = ramp_curves([table[name] for name in PD_COLUMNS], [table[name] for name in TRANSFER_COLUMNS])
    return grid, curves, levels


def transfer_bench(folder):
    return transfer_figures(*transfer_curves(folder))


def settle_bench(folder):
    table = read_table(Path(folder) / "settle.txt", ["time"] + TRANSFER_COLUMNS + CONTROLS)
    return settle_figures(table, TRANSFER_COLUMNS)


def column_current_bench(folder):
    return column_current_figures(read_current_samples(Path(folder) / "column_current.txt"))


def supply_bench(folder):
    table = read_table(Path(folder) / "supply.txt", ["time", "i(vdd)", "i(vbias)"] + TRANSFER_COLUMNS + CONTROLS)
    return supply_figures(table)


BENCHES = {"transfer": transfer_bench, "settle": settle_bench, "supply": supply_bench,
           "column_current": column_current_bench}


def bench_lines(bench, folder):
    """The figures of one bench run as 'name = value' lines."""
    if bench not in BENCHES:
        raise MeasureError(f"no measure for bench {bench!r} (have {', '.join(BENCHES)})")
    figures = BENCHES[bench](folder)
    return [f"{name} = {value:.9g}" for name, value in figures.items()]
