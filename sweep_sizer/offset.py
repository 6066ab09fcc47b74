"""Offset bench: the calibration routine on reset reads"""

import dataclasses
import json
import math
import random
import re
import zlib
from pathlib import Path

import numpy

from . import calibrate, decks, measures

COLUMNS = calibrate.COLUMNS
OPERATING_BENCH = decks.BENCHES / "offset_op.sp"
READ_BENCH = decks.BENCHES / "offset.sp"

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# Bands of the noise runs. The reset's own noise on pd is taken over every frequency that the reset
# channel passes. The column's noise is taken from 10 kHz up, because slower noise moves the reads of
# one calibration together and is not part of one read's error.
RESET_BAND_HZ = (1e3, 1e12)
COLUMN_BAND_HZ = (1e4, 1e10)

# Test charge frequency for pd's capacitance and the follower's gain during a read, far above the
# holding resistor's corner and far below the column's pole
PROBE_HZ = 5e4

# A repeated reading at the target's code must agree this closely between the two decks, far below
# the millivolts that another mismatch draw would move it
REPEAT_TOLERANCE = 0.1e-3

# How far a reset read's order of codes may depart from the operating points': a reset read may
# prefer any code whose operating point lies this much farther from the target than the nearest
# code's. The feedthrough's spread between columns is 0.6 mV at three sigma, and across the carry
# into the top bit a schematic sample at ff_hot moved by 0.9 mV.
TIE = 1.0e-3

# Standard deviations of the difference of two codes' averaged reads that a window also holds, so that
# read noise sends a choice to a window's edge in about one column in 30,000
NOISE_REACH = 4.0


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
    noise: list = None
    reads_per_code: int = 1

    def lines(self):
        """The figures as 'name = value' lines, then the codes, the read noise and any column out of range."""
        found = [f"offset_col{choice.column} = {value:.6f}" for choice, value in zip(self.choices, self.offsets)]
        found.append("codes: " + " ".join(str(choice.code) for choice in self.choices)
                     + "  (predicted " + " ".join(str(code) for code in self.predicted) + ", windows "
                     + " ".join(f"{codes[0]}-{codes[-1]}" for codes in self.windows) + ")")
        if self.noise:
            found += noise_lines(self.noise, self.reads_per_code)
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


def operating_text(bits, noise_codes=None, vdd=None, every=True):
    """Trim sources that set every pin from the swept code, all four columns at one code, and the
    control block that sweeps the codes in dc analyses: every code, or else codes 0 to 2 and the even
    codes above (odd_levels fills in the others).

    With noise_codes, the control block then runs the noise of the reads with every column at each of
    those codes in turn (noise_control gives them), which needs vdd."""
    lines = ["Vcode code 0 0"]
    rounded = "floor(v(code)+0.5)"
    for column in range(COLUMNS):
        for bit in range(bits):
            lines.append(f"Bt{column}_{bit} trim{column}_{bit} 0 "
                         f"V={{vdd}}*(floor({rounded}/{2 ** bit})-2*floor({rounded}/{2 ** (bit + 1)}))")
    columns = " ".join(f"v(col{c})" for c in range(COLUMNS))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    if every:
        lines += [f"dc vcode 0 {2 ** bits - 1} 1", f"wrdata offset_op.txt {columns}"]
    else:
        lines += ["dc vcode 0 2 1", f"wrdata offset_op.txt {columns}",
                  f"dc vcode 4 {2 ** bits - 2} 2", f"wrdata offset_op_even.txt {columns}"]
    if noise_codes:
        if vdd is None:
            raise OffsetError("the noise runs need the supply voltage")
        lines += noise_control(noise_codes, vdd)
    lines.append(".endc")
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


def read_codes(path, expected):
    """{code: [col0..col3]} of one table that the operating-point deck wrote, which must hold exactly
    the expected codes."""
    try:
        table = measures.read_table(path, ["v-sweep"] + [f"v(col{c})" for c in range(COLUMNS)])
    except measures.MeasureError as error:
        raise OffsetError(f"operating-point reads: {error}") from None
    codes = table["v-sweep"]
    if len(codes) != len(expected) or any(abs(code - wanted) > 1e-6 for wanted, code in zip(expected, codes)):
        raise OffsetError(f"the operating-point deck read {len(codes)} codes in {Path(path).name} where "
                          f"{len(expected)} were swept")
    return {wanted: [float(table[f"v(col{c})"][index]) for c in range(COLUMNS)] for index, wanted in enumerate(expected)}


def parse_operating(path, bits, every=True):
    """levels[code][column] from the tables that the operating-point deck wrote, the odd codes above 1
    filled in by odd_levels unless every code was swept."""
    top = 2 ** bits - 1
    if every:
        found = read_codes(path, list(range(top + 1)))
        return [found[code] for code in range(top + 1)]
    found = read_codes(path, [0, 1, 2])
    found.update(read_codes(Path(path).with_name("offset_op_even.txt"), list(range(4, top, 2))))
    return odd_levels(found, bits)


# Codes either side of an odd code over which the four columns' mean is fitted for bit 0's step there
SLOPE_CODES = 16


def odd_levels(found, bits):
    """levels[code][column] of every code from codes 0, 1, 2 and the even codes above.

    An odd code is the even code below it less bit 0's step, which is bit 0's half-unit current over the
    follower's gm there: the column's own bit 0 step at code 0 (its mismatch included), scaled by the
    slope of the four columns' mean there against its slope at code 0.5. Each slope comes from a
    quadratic fitted to the mean's even codes within 16 codes, which keeps the units' mismatch out of
    the scale."""
    top = 2 ** bits - 1
    missing = [code for code in [0, 1] + list(range(2, top, 2)) if code not in found]
    if missing:
        raise OffsetError(f"no operating point at code {missing[0]}")
    levels = [found.get(code) for code in range(top + 1)]
    even = numpy.arange(0, top, 2)
    mean = numpy.array([sum(levels[code]) / COLUMNS for code in even])

    def slope(point):
        near = numpy.abs(even - point) <= SLOPE_CODES
        fit = numpy.polyfit(even[near] - point, mean[near], 2)
        return fit[1]

    first = slope(0.5)
    for code in range(3, top + 1, 2):
        scale = slope(code - 0.5) / first
        levels[code] = [levels[code - 1][column] - (levels[0][column] - levels[1][column]) * scale
                        for column in range(COLUMNS)]
    return levels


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


@dataclasses.dataclass(frozen=True)
class ReadNoise:
    """The noise of one column's reads at one code, from the operating-point deck's noise runs.

    reset_pd is the rms on pd with the reset on, node and gain are pd's capacitance and the gain from
    pd to col while pd floats in a read, column is the column's own rms from 10 kHz up in a read, and
    kelvin is the corner's temperature."""
    reset_pd: float
    node: float
    gain: float
    column: float
    kelvin: float

    def __post_init__(self):
        for name in ("reset_pd", "node", "gain", "column", "kelvin"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise OffsetError(f"read noise: {name} must be a positive number, not {value!r}")

    @property
    def reset_capacitance(self):
        """pd's capacitance while the reset is on, from kT/C."""
        return BOLTZMANN * self.kelvin / self.reset_pd ** 2

    @property
    def conversion_gain(self):
        """Volts at col for one electron on pd."""
        return ELECTRON * self.gain / self.node

    @property
    def reset(self):
        """The rms at col of the charge that the reset leaves on pd."""
        return math.sqrt(BOLTZMANN * self.kelvin * self.reset_capacitance) * self.gain / self.node

    @property
    def read(self):
        """The rms of one reset read: the reset's charge and the column's own noise."""
        return math.hypot(self.reset, self.column)


def noise_control(codes, vdd):
    """Control lines that run, with every column at each code in turn, the noise of pd with the reset
    on, then the test charge and the column's own noise with the reset off."""
    lines = []
    for index, code in enumerate(codes):
        lines += ["alter vrst dc=0", f"alter vcode dc={code}"]
        for column in range(COLUMNS):
            lines += [f"noise v(pd{column}) vdd dec 10 {RESET_BAND_HZ[0]:g} {RESET_BAND_HZ[1]:g}",
                      "let found = onoise_total", f'echo "set{index}_reset_pd{column} = $&found"']
        lines.append(f"alter vrst dc={vdd:g}")
        for column in range(COLUMNS):
            lines += [f"noise v(col{column}) vdd dec 10 {COLUMN_BAND_HZ[0]:g} {COLUMN_BAND_HZ[1]:g}",
                      "let found = onoise_total", f'echo "set{index}_column{column} = $&found"']
        for column in range(COLUMNS):
            lines += [f"alter iq{column} acmag=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                      f"let found = imag(1/v(pd{column}))/(2*pi*{PROBE_HZ:g})",
                      f'echo "set{index}_node{column} = $&found"',
                      f"let found = real(v(col{column})/v(pd{column}))",
                      f'echo "set{index}_gain{column} = $&found"', f"alter iq{column} acmag=0"]
    return lines


def parse_noise(output, sets, kelvin):
    """noise[index][column] from the operating-point deck's output, one index a code of its noise runs."""
    found = {}
    for name, value in re.findall(r"(?im)^(set\d+_(?:reset_pd|column|node|gain)\d)\s*=\s*(\S+)\s*$", output):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise OffsetError(f"the noise figure {name} is not a number: {value!r}") from None
    noise = []
    for index in range(sets):
        row = []
        for column in range(COLUMNS):
            names = [f"set{index}_{kind}{column}" for kind in ("reset_pd", "node", "gain", "column")]
            missing = [name for name in names if name not in found]
            if missing:
                raise OffsetError(f"the noise figure {missing[0]} is missing from ngspice's output")
            row.append(ReadNoise(*(found[name] for name in names), kelvin))
        noise.append(row)
    return noise


def noise_lines(noise, reads_per_code):
    """The read noise of each column, in the bench's log."""
    found = [f"read noise at mid code, {reads_per_code} read{'s' if reads_per_code > 1 else ''} a code:"]
    for column, item in enumerate(noise):
        found.append(f"  column {column}: reset {item.reset * 1e3:.3f} mV rms (pd {item.reset_capacitance * 1e15:.1f} fF "
                     f"with the reset on, {item.conversion_gain * 1e6:.2f} uV/e), column {item.column * 1e3:.3f} mV rms, "
                     f"one read {item.read * 1e3:.3f} mV rms")
    return found


class Draws:
    """The noise that each read of one sample carries, drawn from a generator fixed by the sample's
    seed and corner, so that a sample draws the same noise in every run."""

    def __init__(self, seed, corner, reads_per_code):
        if isinstance(reads_per_code, bool) or not isinstance(reads_per_code, int) or reads_per_code < 1:
            raise OffsetError(f"reads a code must be a whole number of at least 1, not {reads_per_code!r}")
        self.generator = random.Random(zlib.crc32(f"{corner}:{seed}".encode()))
        self.count = reads_per_code

    def mean(self, sigma):
        """The mean of the noise of one code's reads."""
        return sum(self.generator.gauss(0.0, sigma) for _ in range(self.count)) / self.count

    def operating(self, levels, noise):
        """Operating points as a controller reads them, each with the column's own noise."""
        return [[level + self.mean(noise[column].column) for column, level in enumerate(row)] for row in levels]

    def reads(self, levels, noise):
        """Reset reads as a controller takes them, each with the reset's charge and the column's noise."""
        return [level + self.mean(noise[column].read) for column, level in enumerate(levels)]

    def window(self, found, noise):
        """Each column's window reads by code, with the same noise as reset reads."""
        return [{code: level + self.mean(noise[column].read) for code, level in sorted(reads.items())}
                for column, reads in enumerate(found)]


def record(path, operating, reads, plan, windows, noise, target, bits):
    """The sample's noiseless reads and its read noise, for studies that draw the noise again."""
    found = {"bits": bits, "target": dataclasses.asdict(target), "operating": operating, "reads": reads,
             "plan": plan, "windows": windows}
    if noise:
        found["noise"] = [{"read": item.read, "column": item.column, "reset": item.reset,
                           "reset_capacitance": item.reset_capacitance, "conversion_gain": item.conversion_gain}
                          for item in noise]
    Path(path).write_text(json.dumps(found))


def load_record(path):
    """A sample's record, with its read noise; a record without noise or with a missing part fails."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise OffsetError(f"{path}: no readable sample record: {error}") from None
    missing = [key for key in ("bits", "target", "reads", "plan", "windows", "noise") if key not in found]
    if missing:
        raise OffsetError(f"{path}: the sample record has no {missing[0]}")
    return found


def redraw(found, draws):
    """Offsets in mV of a recorded sample calibrated again on the same windows with another draw of the
    reads' noise, or None where a chosen code lies on its window's edge."""
    target = calibrate.Target(found["target"]["kind"], found["target"]["step"])
    sigmas = [item["read"] for item in found["noise"]]
    plan = [tuple(codes) for codes in found["plan"]]
    windows = found["windows"]
    reads = window_reads(plan, found["reads"], windows)
    target_reads = [level + draws.mean(sigma) for level, sigma in zip(found["reads"][0], sigmas)]
    noisy = [{code: level + draws.mean(sigmas[column]) for code, level in sorted(column_reads.items())}
             for column, column_reads in enumerate(reads)]
    try:
        choices = calibrate.reset_read_form(target_reads, noisy, windows, target, found["bits"])
    except calibrate.CalibrationError:
        return None
    return calibrate.offsets([dataclasses.replace(choice, level=reads[choice.column][choice.code])
                              for choice in choices])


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


def run_operating(header, cells, vdd, folder, bits, build=decks.ROOT / "build", noise_codes=None, kelvin=None,
                  every=True):
    """levels[code][column] at the operating point, every code swept or else the even codes and code 1
    (odd_levels), the run's CPU seconds, and with noise_codes the read noise noise[index][column] at each
    of those codes (kelvin the temperature)."""
    text = deck(OPERATING_BENCH, header, cells, vdd, operating_text(bits, noise_codes, vdd, every), "codes.spice",
                build=build)
    output, seconds = decks.run_timed(text, folder, "offset_op")
    levels = parse_operating(Path(folder) / "offset_op.txt", bits, every)
    if not noise_codes:
        return levels, seconds, None
    if kelvin is None:
        raise OffsetError("the noise of the reads needs the corner's temperature")
    return levels, seconds, parse_noise(output, len(noise_codes), kelvin)


def run_reads(header, cells, vdd, plan, bits, folder, settings=None, build=decks.ROOT / "build"):
    """(start, reads, seconds, output): one transient of reset reads at the plan's codes."""
    text = deck(READ_BENCH, header, cells, vdd, slot_text(plan, bits), "slots.spice", settings, build)
    output, seconds = decks.run_timed(text, folder, "offset")
    return (*parse_reads(output, len(plan)), seconds, output)


def run_sample(header, cells, vdd, target, half, folder, settings=None, bits=None, build=decks.ROOT / "build",
               tie=TIE, draws=None, kelvin=None, every=False):
    """Calibrate one mismatch sample: the codes at the operating point (every code, or the even codes and
    code 1 with the odd codes filled in), then one transient of reset reads at the target's code and
    around each column's predicted code.

    With draws, the routine decides on reads that carry the tile's own noise, from a noise run at the
    sample's corner (kelvin its temperature), and each column's offset is its noiseless reset read at
    the chosen code."""
    folder = Path(folder)
    if bits is None:
        bits = cell_bits(cells)

    # Predict each column's code from operating points, read with the column's noise when drawn
    noise_codes = None if draws is None else [2 ** (bits - 1)]
    operating, seconds, noise = run_operating(header, cells, vdd, folder, bits, build, noise_codes, kelvin, every)
    noise = noise[0] if noise else None
    decided = operating if draws is None else draws.operating(operating, noise)
    predicted = [choice.code for choice in calibrate.operating_point_form(decided, target, bits)]

    # Decide on reset reads over each column's window, widened for the reads' noise
    if noise:
        tie += NOISE_REACH * math.sqrt(2) * max(item.read for item in noise) / math.sqrt(draws.count)
    halves = calibrate.half_widths(decided, target, bits, half, tie)
    plan, windows = calibrate.read_plan(predicted, halves, target, bits)
    start, reads, used, output = run_reads(header, cells, vdd, plan, bits, folder, settings, build)
    seconds += used

    # Hold the repeated reading at the target's code to the operating-point deck's
    expected = operating[target.code(bits)]
    worst = max(abs(first - second) for first, second in zip(start, expected))
    if worst > REPEAT_TOLERANCE:
        raise OffsetError(f"the transient's operating point differs from the operating-point deck's at code "
                          f"{target.code(bits)} by {worst * 1e3:.3f} mV, so the two decks did not draw one sample")

    found = window_reads(plan, reads, windows)
    record(folder / "sample.json", operating, reads, plan, windows, noise, target, bits)
    if draws is None:
        choices = calibrate.reset_read_form(reads[0], found, windows, target, bits)
    else:
        noisy = calibrate.reset_read_form(draws.reads(reads[0], noise), draws.window(found, noise), windows, target,
                                          bits)
        choices = [dataclasses.replace(choice, level=found[choice.column][choice.code]) for choice in noisy]
    return Sample(bits, operating, predicted, plan, windows, reads, choices, calibrate.offsets(choices), seconds,
                  parse_pd(output), noise, draws.count if draws is not None else 1)


def header_lines(corner, seed=None):
    """Models, seed and temperature for a run outside sign-off; a seed draws that mismatch sample."""
    lines = decks.model_lines(corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp}")
    return lines
