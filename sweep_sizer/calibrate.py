"""Calibration routine of the trim DAC"""

import dataclasses
import math

COLUMNS = 4
KINDS = ("step", "mid")


class CalibrationError(ValueError):
    """A sample that the routine can't calibrate."""


@dataclasses.dataclass(frozen=True)
class Target:
    """The level that every column is trimmed to.

    kind "step" is a fixed step in volts below the four columns' mean with every code at 0, and
    kind "mid" is the four columns' mean at mid code."""
    kind: str
    step: float | None = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise CalibrationError(f"target kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.kind == "step":
            if isinstance(self.step, bool) or not isinstance(self.step, (int, float)) or not math.isfinite(self.step) \
                    or self.step <= 0:
                raise CalibrationError(f"a fixed-step target needs a positive step, not {self.step!r}")
        elif self.step is not None:
            raise CalibrationError("a mid-code target takes no step")

    def code(self, bits):
        """The code at which every column is read to form the target."""
        return 0 if self.kind == "step" else 2 ** (bits - 1)

    def level(self, reads):
        """The target from the four columns' reads at the target's code."""
        reads = _levels(reads, "target reads")
        mean = sum(reads) / len(reads)
        return mean - self.step if self.kind == "step" else mean

    def text(self):
        return f"{self.step * 1e3:g} mV below the mean at code 0" if self.kind == "step" else "the mean at mid code"


@dataclasses.dataclass(frozen=True)
class Choice:
    """One column's chosen code, its level there and whether its target lies outside its range."""
    column: int
    code: int
    level: float
    out_of_range: bool = False


def _levels(values, what, count=COLUMNS):
    values = list(values)
    if len(values) != count:
        raise CalibrationError(f"{what}: {len(values)} values where {count} are needed")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalibrationError(f"{what}: {value!r} is not a finite number")
    return [float(value) for value in values]


def top_code(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise CalibrationError(f"bits must be a whole number of at least 1, not {bits!r}")
    return 2 ** bits - 1


def nearest(levels, target):
    """The code whose level is nearest the target, the lower code on a tie; levels by code.

    No order of the levels is assumed, because the DAC's steps need not share one sense."""
    if not levels:
        raise CalibrationError("no reads to choose a code from")
    return min(sorted(levels), key=lambda code: abs(levels[code] - target))


def _at_end(code, bits):
    return code in (0, top_code(bits))


def operating_point_form(levels, target, bits):
    """Each column's nearest code from operating points of every code; levels[code][column] in volts.

    A column is out of range when the target lies outside its levels or its nearest code is an end."""
    top = top_code(bits)
    if len(levels) != top + 1:
        raise CalibrationError(f"{len(levels)} codes read where a {bits}-bit DAC has {top + 1}")
    table = [_levels(row, f"code {code}") for code, row in enumerate(levels)]
    wanted = target.level(table[target.code(bits)])
    choices = []
    for column in range(COLUMNS):
        column_levels = {code: table[code][column] for code in range(top + 1)}
        code = nearest(column_levels, wanted)
        outside = not min(column_levels.values()) <= wanted <= max(column_levels.values())
        choices.append(Choice(column, code, column_levels[code], outside or _at_end(code, bits)))
    return choices


def window(predicted, half, bits):
    """The codes read around a predicted code, half codes either side or (below, above); a window that
    reaches an end of the range ends there."""
    top = top_code(bits)
    if not 0 <= predicted <= top:
        raise CalibrationError(f"predicted code {predicted} is outside 0 to {top}")
    below, above = half if isinstance(half, (list, tuple)) else (half, half)
    for width in (below, above):
        if isinstance(width, bool) or not isinstance(width, int) or width < 1:
            raise CalibrationError(f"the window's half width must be a whole number of at least 1, not {width!r}")
    return list(range(max(0, predicted - below), min(top, predicted + above) + 1))


def half_widths(levels, target, bits, least, tie):
    """Each column's window half widths (below, above) from operating points of every code: at least
    least on each side, and wide enough to hold, one code inside its edge, every code whose level lies
    within tie of the target beyond the nearest code's own distance, since a reset read may prefer any
    of them. Each side is sized alone, so a far tie on one side does not widen the other."""
    wanted = target.level(_levels(levels[target.code(bits)], f"code {target.code(bits)}"))
    halves = []
    for column in range(COLUMNS):
        column_levels = {code: _levels(row, f"code {code}")[column] for code, row in enumerate(levels)}
        code = nearest(column_levels, wanted)
        reach = abs(column_levels[code] - wanted) + tie
        near = [other for other, level in column_levels.items() if abs(level - wanted) <= reach]
        halves.append((max(least, code - min(near) + 1), max(least, max(near) - code + 1)))
    return halves


def read_plan(predicted, half, target, bits):
    """The codes of the four columns at each reset read: the target's code, then each column's window
    in step, a column whose window is shorter holding its last code. half is one half width or one
    (below, above) pair for every column, or a list of either, one for each column."""
    if isinstance(half, list):
        halves = half
    else:
        halves = [half] * len(predicted)
    if len(halves) != len(predicted):
        raise CalibrationError(f"{len(halves)} half widths for {len(predicted)} columns")
    windows = [window(code, width, bits) for code, width in zip(predicted, halves)]
    if len(windows) != COLUMNS:
        raise CalibrationError(f"{len(windows)} predicted codes where {COLUMNS} are needed")
    plan = [tuple([target.code(bits)] * COLUMNS)]
    for k in range(max(len(codes) for codes in windows)):
        plan.append(tuple(codes[min(k, len(codes) - 1)] for codes in windows))
    return plan, windows


def reset_read_form(target_reads, window_reads, windows, target, bits):
    """Each column's nearest code from reset reads: the target's code read, then the window's reads,
    window_reads[column][code] in volts. A code chosen on a window's edge fails the sample, unless that
    edge is an end of the DAC's range, where the column is out of range."""
    wanted = target.level(target_reads)
    if len(window_reads) != COLUMNS or len(windows) != COLUMNS:
        raise CalibrationError(f"window reads of {len(window_reads)} columns where {COLUMNS} are needed")
    choices = []
    for column, (reads, codes) in enumerate(zip(window_reads, windows)):
        missing = [code for code in codes if code not in reads]
        if missing:
            raise CalibrationError(f"column {column}: no read at code {missing[0]}")
        levels = dict(zip(codes, _levels([reads[code] for code in codes], f"column {column}", len(codes))))
        code = nearest(levels, wanted)
        if _at_end(code, bits):
            choices.append(Choice(column, code, levels[code], True))
            continue
        if code in (codes[0], codes[-1]):
            raise CalibrationError(f"column {column}: the nearest code {code} is on the edge of its window "
                                   f"{codes[0]} to {codes[-1]}, so a nearer code may lie outside it")
        choices.append(Choice(column, code, levels[code]))
    return choices


def offsets(choices):
    """Each column's level at its chosen code less the mean of the four, in mV."""
    levels = _levels([choice.level for choice in choices], "chosen levels")
    mean = sum(levels) / len(levels)
    return [(level - mean) * 1e3 for level in levels]


def three_sigma(values):
    """(mean, sigma, worst): the sample sigma and the farther of mean plus and less three sigma."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise CalibrationError("three sigma needs two or more finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


@dataclasses.dataclass(frozen=True)
class Range:
    """The DAC's range over a set of samples at one corner, in volts."""
    span: float
    sigma: float
    clip_free: tuple
    below_mid: float
    above_mid: float

    def step_margins(self, step):
        """Room in sigma from a fixed step's target to the code-0 end and to the top-code end."""
        return step / self.sigma, (self.span - step) / self.sigma

    def mid_margins(self):
        """Room in sigma from the mid-code mean to the code-0 end and to the top-code end."""
        return self.below_mid / self.sigma, self.above_mid / self.sigma


def dac_range(samples, bits):
    """The range of a set of samples, each levels[code][column] from the operating-point form.

    span is the mean fall of the four-column mean from code 0 to the top code, sigma the spread of
    one column less the mean of four at code 0, clip_free the steps for which no column of any
    sample needs a code beyond either end, and below_mid and above_mid the mean's fall from code 0
    to mid code and from mid code to the top code."""
    top, mid = top_code(bits), 2 ** (bits - 1)
    if not samples:
        raise CalibrationError("no samples to take the range of")
    spans, below, above, spread, low, high = [], [], [], [], [], []
    for levels in samples:
        if len(levels) != top + 1:
            raise CalibrationError(f"{len(levels)} codes read where a {bits}-bit DAC has {top + 1}")
        first, last, middle = (_levels(levels[code], f"code {code}") for code in (0, top, mid))
        mean = sum(first) / COLUMNS
        spans.append(mean - sum(last) / COLUMNS)
        below.append(mean - sum(middle) / COLUMNS)
        above.append(sum(middle) / COLUMNS - sum(last) / COLUMNS)
        spread += [level - mean for level in first]
        low.append(max(mean - level for level in first))
        high.append(min(mean - level for level in last))
    sigma = three_sigma(spread)[1]
    return Range(sum(spans) / len(spans), sigma, (max(low), min(high)),
                 sum(below) / len(below), sum(above) / len(above))


def middle_step(found):
    """The step at the middle of the clip-free window, or None where the window is empty."""
    low, high = found.clip_free
    return (low + high) / 2 if low < high else None
