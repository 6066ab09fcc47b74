"""Offset bench: the calibration routine on reset reads"""

import dataclasses
import math
import re
from pathlib import Path

from . import calibrate, decks, measures

COLUMNS = calibrate.COLUMNS
OPERATING_BENCH = decks.BENCHES / "offset_op.sp"
READ_BENCH = decks.BENCHES / "offset.sp"

# A repeated reading at the target's code must agree this closely between the two decks, far below
# the millivolts that another mismatch draw would move it
REPEAT_TOLERANCE = 0.1e-3

# How far a reset read's order of codes may depart from the operating points': a reset read may
# prefer any code whose operating point lies this much farther from the target than the nearest
# code's. The feedthrough's spread between columns is 0.6 mV at three sigma, and across the carry
# into the top bit a schematic sample at ff_hot moved by 0.9 mV.
TIE = 1.0e-3


class OffsetError(RuntimeError):
    """An offset sample that failed."""


@dataclasses.dataclass
class Sample:
    """One mismatch sample calibrated on reset reads."""
    bits: int
    operating: list
    predicted: list
    plan: list
    windows: list
    reads: list
    choices: list
    offsets: list
    seconds: float = 0.0
    photodiodes: list = None

    def lines(self):
        """The figures as 'name = value' lines, then the codes and any column out of range."""
        found = [f"offset_col{choice.column} = {value:.6f}" for choice, value in zip(self.choices, self.offsets)]
        found.append("codes: " + " ".join(str(choice.code) for choice in self.choices)
                     + "  (predicted " + " ".join(str(code) for code in self.predicted) + ", windows "
                     + " ".join(f"{codes[0]}-{codes[-1]}" for codes in self.windows) + ")")
        found.append(f"ngspice CPU seconds: {self.seconds:.1f}")
        for choice in self.choices:
            if choice.out_of_range:
                found.append(f"column {choice.column}: out of range, the target lies beyond its DAC's range "
                             f"(code {choice.code})")
        return found


def trim_pins(bits):
    return [f"trim{column}_{bit}" for column in range(COLUMNS) for bit in range(bits)]


def netlist_bits(text):
    """The trim bits of the pixel_tile cell, from its ports."""
    match = re.search(r"(?ims)^\.subckt\s+pixel_tile\s+(.*?)$(?!\n\+)", text)
    if not match:
        raise OffsetError("the netlist holds no pixel_tile cell")
    ports = re.sub(r"\n\+", " ", match.group(1)).split()
    bits = [port for port in ports if re.fullmatch(r"trim0_\d+", port.lower())]
    if not bits or any(f"trim{column}_{bit}" not in [port.lower() for port in ports]
                       for column in range(COLUMNS) for bit in range(len(bits))):
        raise OffsetError("the pixel_tile cell has no complete set of trim pins")
    return len(bits)


def bit_levels(code, bits):
    return [(code >> bit) & 1 for bit in range(bits)]


def operating_text(bits):
    """Trim sources that set every pin from the swept code, all four columns at one code, and the
    control block that sweeps the codes in one dc analysis."""
    lines = ["Vcode code 0 0"]
    rounded = "floor(v(code)+0.5)"
    for column in range(COLUMNS):
        for bit in range(bits):
            lines.append(f"Bt{column}_{bit} trim{column}_{bit} 0 "
                         f"V={{vdd}}*(floor({rounded}/{2 ** bit})-2*floor({rounded}/{2 ** (bit + 1)}))")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"dc vcode 0 {2 ** bits - 1} 1",
              "wrdata offset_op.txt " + " ".join(f"v(col{c})" for c in range(COLUMNS)), ".endc"]
    return "\n".join(lines) + "\n"


def slot_text(plan, bits):
    """Control and trim sources of each slot, a sample at the end of each reset read and the transient."""
    count = len(plan)
    rst, sel = ["0 0"], ["0 0"]
    for k in range(count):
        start = f"{k}*tslot"
        rst += [f"{{{start}+treset-tgap}} 0", f"{{{start}+treset-tgap+tedge}} {{vdd}}"]
        if k < count - 1:
            rst += [f"{{{k + 1}*tslot}} {{vdd}}", f"{{{k + 1}*tslot+tedge}} 0"]
        sel += [f"{{{start}+treset}} 0", f"{{{start}+treset+tedge}} {{vdd}}",
                f"{{{start}+treset+tpre}} {{vdd}}", f"{{{start}+treset+tpre+tedge}} 0"]
    lines = [f"Vrst rst_n 0 PWL({' '.join(rst)})", f"Vsel sel_n 0 PWL({' '.join(sel)})",
             f"Vpre pre 0 PWL({' '.join(sel)})"]
    for column in range(COLUMNS):
        for bit in range(bits):
            values = [bit_levels(codes[column], bits)[bit] for codes in plan]
            points = [f"0 {{vdd*{values[0]}}}"]
            for k in range(1, count):
                if values[k] != values[k - 1]:
                    points += [f"{{{k}*tslot}} {{vdd*{values[k - 1]}}}", f"{{{k}*tslot+tedge}} {{vdd*{values[k]}}}"]
            lines.append(f"Vt{column}_{bit} trim{column}_{bit} 0 PWL({' '.join(points)})")
    for column in range(COLUMNS):
        lines.append(f".meas tran col{column}_start find v(col{column}) at=0")
        lines.append(f".meas tran pd{column}_read0 find v(pd{column}) at={{treset+tpre+tread}}")
        for k in range(count):
            lines.append(f".meas tran col{column}_read{k} find v(col{column}) at={{{k}*tslot+treset+tpre+tread}}")
    lines.append(f".tran 0.5n {{{count}*tslot}} 0 {{tmax}}")
    return "\n".join(lines) + "\n"


def deck(bench, header, cells, vdd, generated, include_name, settings=None, build=decks.ROOT / "build"):
    """A runnable deck: title, the header, the cells, the bench with its generated part, and vdd last.

    settings, when given, is (option line, parameters) in place of the bench's own tolerances."""
    lines = [f"* {Path(bench).stem}"] + list(header) + [f".include {Path(cell).resolve()}" for cell in cells]
    body = decks.deck_body(bench, build, inline={include_name: generated})
    if settings is not None:
        options, parameters = settings
        body = [options if line.lower().startswith(".option") else line for line in body]
        body += [f".param {name}={value}" for name, value in parameters.items()]
    lines += body
    lines += [f".param vdd={vdd}", ".end"]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_operating(path, bits):
    """levels[code][column] from the table that the operating-point deck wrote."""
    try:
        table = measures.read_table(path, ["v-sweep"] + [f"v(col{c})" for c in range(COLUMNS)])
    except measures.MeasureError as error:
        raise OffsetError(f"operating-point reads: {error}") from None
    codes = table["v-sweep"]
    if len(codes) != 2 ** bits or any(abs(code - expected) > 1e-6 for expected, code in enumerate(codes)):
        raise OffsetError(f"the operating-point deck read {len(codes)} codes where a {bits}-bit DAC has {2 ** bits}")
    return [[float(table[f"v(col{c})"][code]) for c in range(COLUMNS)] for code in range(2 ** bits)]


def parse_reads(output, count):
    """(start, reads): each column's level at the transient's start and reads[k][column] of each slot."""
    found = {}
    for name, value in re.findall(rf"(?im)^(col\d_(?:start|read\d+))\s*=\s*(\S+)", output):
        try:
            number = float(value)
        except ValueError:
            raise OffsetError(f"the read {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise OffsetError(f"the read {name} is not a finite number")
        found[name.lower()] = number
    names = [f"col{c}_start" for c in range(COLUMNS)] + [f"col{c}_read{k}" for k in range(count) for c in range(COLUMNS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise OffsetError(f"the read {missing[0]} is missing from ngspice's output")
    start = [found[f"col{c}_start"] for c in range(COLUMNS)]
    reads = [[found[f"col{c}_read{k}"] for c in range(COLUMNS)] for k in range(count)]
    return start, reads


def parse_pd(output):
    """Each photodiode's level at the end of the first reset read."""
    found = dict((int(column), float(value)) for column, value in
                 re.findall(rf"(?im)^pd(\d)_read0\s*=\s*({NUMBER})\s*$", output))
    if sorted(found) != list(range(COLUMNS)):
        raise OffsetError("the photodiode reads of the first slot are missing from ngspice's output")
    return [found[column] for column in range(COLUMNS)]


def window_reads(plan, reads, windows):
    """Each column's reads by code over its window, from the slots after the target's read."""
    found = [{} for _ in range(COLUMNS)]
    for codes, levels in zip(plan[1:], reads[1:]):
        for column in range(COLUMNS):
            found[column].setdefault(codes[column], levels[column])
    return found


def read_runs(folder):
    """Each corner's samples of a sign-off offset run folder: the four offsets and the CPU seconds
    that every command log printed, the seconds None where a log gives none."""
    found = {}
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if not logs:
        raise OffsetError(f"no offset runs under {folder}")
    names = [f"offset_col{column}" for column in range(COLUMNS)]
    for log in logs:
        corner = re.match(r"(.*)_sample_\d+$", log.parent.name).group(1)
        text = log.read_text()
        try:
            figures = measures.printed_figures(text, names)
        except measures.MeasureError as error:
            raise OffsetError(f"{log}: {error}") from None
        seconds = re.search(r"(?m)^ngspice CPU seconds: (\S+)$", text)
        found.setdefault(corner, []).append(([figures[name] for name in names],
                                             float(seconds.group(1)) if seconds else None))
    return found


def cell_bits(cells):
    return netlist_bits("\n".join(Path(cell).read_text() for cell in cells))


def run_operating(header, cells, vdd, folder, bits, build=decks.ROOT / "build"):
    """levels[code][column] of every code at the operating point, and the run's CPU seconds."""
    text = deck(OPERATING_BENCH, header, cells, vdd, operating_text(bits), "codes.spice", build=build)
    seconds = decks.run_timed(text, folder, "offset_op")[1]
    return parse_operating(Path(folder) / "offset_op.txt", bits), seconds


def run_reads(header, cells, vdd, plan, bits, folder, settings=None, build=decks.ROOT / "build"):
    """(start, reads, seconds, output): one transient of reset reads at the plan's codes."""
    text = deck(READ_BENCH, header, cells, vdd, slot_text(plan, bits), "slots.spice", settings, build)
    output, seconds = decks.run_timed(text, folder, "offset")
    return (*parse_reads(output, len(plan)), seconds, output)


def run_sample(header, cells, vdd, target, half, folder, settings=None, bits=None, build=decks.ROOT / "build",
               tie=TIE):
    """Calibrate one mismatch sample: every code at the operating point, then one transient of reset
    reads at the target's code and around each column's predicted code."""
    folder = Path(folder)
    if bits is None:
        bits = cell_bits(cells)

    # Predict each column's code from operating points
    operating, seconds = run_operating(header, cells, vdd, folder, bits, build)
    predicted = [choice.code for choice in calibrate.operating_point_form(operating, target, bits)]

    # Decide on reset reads over each column's window
    halves = calibrate.half_widths(operating, target, bits, half, tie)
    plan, windows = calibrate.read_plan(predicted, halves, target, bits)
    start, reads, used, output = run_reads(header, cells, vdd, plan, bits, folder, settings, build)
    seconds += used

    # Hold the repeated reading at the target's code to the operating-point deck's
    expected = operating[target.code(bits)]
    worst = max(abs(first - second) for first, second in zip(start, expected))
    if worst > REPEAT_TOLERANCE:
        raise OffsetError(f"the transient's operating point differs from the operating-point deck's at code "
                          f"{target.code(bits)} by {worst * 1e3:.3f} mV, so the two decks did not draw one sample")

    choices = calibrate.reset_read_form(reads[0], window_reads(plan, reads, windows), windows, target, bits)
    return Sample(bits, operating, predicted, plan, windows, reads, choices, calibrate.offsets(choices), seconds,
                  parse_pd(output))


def header_lines(corner, seed=None):
    """Models, seed and temperature for a run outside sign-off; a seed draws that mismatch sample."""
    lines = decks.model_lines(corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp}")
    return lines
