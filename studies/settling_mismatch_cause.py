# Settling over mismatch against the column current
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sweep_sizer import bins, calibrate, decks, render, runner, sizes, study  # noqa: E402

CORNER = "ff_hot"
SEEDS = 40
WORKERS = 3
COLUMNS = 4
BIAS_FACTORS = (0.9, 0.95, 1.0, 1.05, 1.1)
SIZINGS = {
    "committed": {},
    "doubled area": {"bias_w": 17.0, "bias_l": 0.71, "reference_w": 4.25, "reference_l": 0.71},
}
DEVICE = "msky130_fd_pr__nfet_01v8"
SETTLE_KEY = re.compile(r"^settle_(\w+)_col(\d+)$")

# The probe's settling must equal the bench's on the same seed, because its extra operating points
# come before the transient and must not change the mismatch that the seed draws
AGREEMENT_NS = 0.05


# Figures of one sample

def column_settling(figures, columns=COLUMNS):
    """Each column's settling (ns), the slowest of its transitions."""
    kinds = {}
    for name, value in figures.items():
        match = SETTLE_KEY.match(name)
        if match:
            kinds.setdefault(match.group(1), {})[int(match.group(2))] = value
    if not kinds:
        raise study.StudyError("no settle_<kind>_col<c> figure")
    for kind, found in kinds.items():
        if sorted(found) != list(range(columns)):
            raise study.StudyError(f"settle_{kind}: columns {sorted(found)}, not 0 to {columns - 1}")
        if not all(math.isfinite(value) for value in found.values()):
            raise study.StudyError(f"settle_{kind}: a figure is not a finite number")
    settling = [max(found[c] for found in kinds.values()) for c in range(columns)]
    if "settle_time" not in figures:
        raise study.StudyError("settle_time is missing")
    if not math.isclose(max(settling), figures["settle_time"], rel_tol=1e-9):
        raise study.StudyError(f"the slowest column's {max(settling)!r} ns is not settle_time "
                               f"{figures['settle_time']!r} ns")
    return settling


def column_currents(figures, code, columns=COLUMNS):
    """Each column's sink and DAC current at a code (A), as the probe printed them."""
    found = []
    for c in range(columns):
        names = [f"isink{c}_code{code}", f"idac{c}_code{code}"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise study.StudyError(f"{missing[0]} is missing from the probe's output")
        sink, dac = (figures[name] for name in names)
        if not (math.isfinite(sink) and math.isfinite(dac)) or sink <= 0:
            raise study.StudyError(f"column {c} at code {code}: sink {sink!r} A and DAC {dac!r} A")
        found.append((sink, dac))
    return found


# Statistics over samples

def three_sigma(values):
    """Mean, sample sigma and mean plus three sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise study.StudyError("three sigma needs two or more finite values")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean + 3 * sigma


def slowest(samples):
    """Mean, sigma and mean plus three sigma of each sample's slowest column."""
    if not samples or any(not columns for columns in samples):
        raise study.StudyError("a sample has no column")
    if not all(math.isfinite(value) for columns in samples for value in columns):
        raise study.StudyError("a column's settling is not a finite number")
    return three_sigma([max(columns) for columns in samples])


def spread(samples):
    """Mean of a figure over samples of columns, one column's sigma and the sigma of the columns' mean,
    and one column's sigma split into the part common to the columns and the part of each column
    alone, which add in squares."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] < 2 or not np.all(np.isfinite(values)):
        raise study.StudyError(f"a spread needs two or more samples of two or more finite columns, "
                               f"not {values.shape}")
    count = values.shape[1]
    average = values.mean(axis=1)
    column = math.sqrt(float(np.mean(values.var(axis=0, ddof=1))))
    own = count / (count - 1) * float(np.mean((values - average[:, None]).var(axis=0, ddof=1)))

    # The common part is the mean's variance less what the columns' own parts leave in the mean
    common = float(average.var(ddof=1)) - own / count
    return {"mean": float(values.mean()), "column": column, "average": float(average.std(ddof=1)),
            "common": math.sqrt(max(common, 0.0)), "own": math.sqrt(own)}


def sensitivity(currents, settling):
    """d(settle)/settle per d(I)/I: the least-squares slope of log settling on log current."""
    currents, settling = np.asarray(currents, dtype=float), np.asarray(settling, dtype=float)
    if currents.size < 2 or currents.size != settling.size or np.any(currents <= 0) or np.any(settling <= 0):
        raise study.StudyError("a sensitivity needs two or more positive currents and settling times")
    return float(np.polyfit(np.log(currents), np.log(settling), 1)[0])


def least_current_slowest(settling, currents):
    """Samples whose slowest column is the column with the least current."""
    if len(settling) != len(currents):
        raise study.StudyError(f"{len(settling)} samples of settling against {len(currents)} of current")
    count = 0
    for times, amps in zip(settling, currents):
        if len(times) != len(amps):
            raise study.StudyError(f"{len(times)} columns of settling against {len(amps)} of current")
        count += int(np.argmax(times) == np.argmin(amps))
    return count


def predicted_settling(currents, nominal_current, nominal_settle, slope):
    """Each column's settling that its current predicts through the sensitivity."""
    return (nominal_settle * (np.asarray(currents, dtype=float) / nominal_current) ** slope).tolist()


# Decks

def device_names(table):
    """The column's sink fingers and DAC switches as the template renders them."""
    text = render.netlist_texts(sizes.flatten(table), runner.TEMPLATES)["column"]
    sinks = re.findall(r"(?m)^(XBIAS\d+) ", text)
    switches = re.findall(r"(?m)^(XSW\d+) ", text)
    if not sinks or not switches:
        raise study.StudyError("the rendered column holds no sink finger or no DAC switch")
    return sinks, switches


def current_lines(table, code, columns=COLUMNS):
    """Control lines that sum each column's sink and DAC drain currents after an op and print them."""
    sinks, switches = device_names(table)
    lines = []
    for c in range(columns):
        for name, devices in ((f"isink{c}_code{code}", sinks), (f"idac{c}_code{code}", switches)):
            for n, device in enumerate(devices):
                term = f"@m.xtile.xc{c}.{device.lower()}.{DEVICE}[id]"
                lines.append(f"let {name} = {term}" if n == 0 else f"let {name} = {name} + {term}")
            lines.append(f"print {name}")
        lines.append(f"let vcol{c}_code{code} = v(col{c})")
        lines.append(f"print vcol{c}_code{code}")
    return lines


def codes(table):
    """Code 0 and the top code of a sizes table's trim DAC."""
    return 0, calibrate.top_code(table["column"]["trim_bits"])


def trim_lines(level, bits, columns=COLUMNS):
    return [f"alter vt{c}_{b} = {level}" for c in range(columns) for b in range(bits)]


def probe_deck(table, folder, vdd):
    """A copy of the settle bench that prints every column's sink and DAC current at the operating
    point at code 0 and at the top code before it runs the transient at code 0."""
    source = decks.BENCHES / "settle.sp"
    lines = []
    for line in source.read_text().split("\n"):
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        lines.append(f".include {(source.parent / match.group(1)).resolve()}" if match else line)
    runs = [n for n, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(runs) != 1:
        raise study.StudyError(f"{source}: {len(runs)} run lines in the control block, not one")
    bits = table["column"]["trim_bits"]
    added = ["op"] + current_lines(table, 0)
    added += trim_lines(vdd, bits) + ["op"] + current_lines(table, codes(table)[1]) + trim_lines(0, bits)
    lines[runs[0]:runs[0]] = added

    # Name the copy settle.sp so that the runner measures it as the settle bench
    path = Path(folder) / "settle.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# Runs



def run_sizing(name, overrides, corner, seeds, work):
    """Nominal runs over the bias and the mismatch samples of the probe and the bench for one sizes table."""
    table = runner.candidate(sizes.load(study.SIZES), overrides)
    folder = work / name.replace(" ", "_")
    probe = probe_deck(table, folder / "probe", corner.vdd)
    ibias = sizes.flatten(table)["ibias"]

    # Nominal runs at each bias
    tables = [runner.candidate(table, {"ibias": round(ibias * factor, 6)}) for factor in BIAS_FACTORS]
    nominal = runner.job(str(probe), corner, {"trim": 0})
    print(f"{name}: {len(tables)} nominal probe runs at {corner.name}, ibias x {BIAS_FACTORS}", flush=True)
    found = runner.run_batch(tables, [nominal], folder / "nominal", workers=WORKERS, progress=study.show_progress)
    nominal_figures = study.figures_of(found, nominal)

    # Mismatch samples of the probe and the bench
    probes = [runner.job(str(probe), corner, {"trim": 0}, mismatch_seed=seed) for seed in seeds]
    benches = [runner.job("settle", corner, {"trim": 0}, mismatch_seed=seed) for seed in seeds]
    print(f"{name}: {len(probes)} probe and {len(benches)} bench runs at {corner.name}, trim 0, "
          f"seeds {seeds[0]} to {seeds[-1]}, {WORKERS} at once", flush=True)
    found = runner.run_batch([table], probes + benches, folder / "samples", workers=WORKERS, progress=study.show_progress)
    failures = []
    probe_figures, bench_figures = [], []
    for entry in probes + benches:
        try:
            (probe_figures if entry in probes else bench_figures).append(study.figures_of(found, entry)[0])
        except study.StudyError as error:
            failures.append(str(error))
    if failures:
        raise study.StudyError("; ".join(failures))
    return nominal_figures, probe_figures, bench_figures, codes(table)


def sizing_figures(nominal_figures, probe_figures, bench_figures, codes):
    """The rows of one sizes table, in the order of the printed table."""
    rows = {}

    # Column current over mismatch at the tile's operating point
    for code in codes:
        currents = [column_currents(figures, code) for figures in probe_figures]
        total = spread([[sink + dac for sink, dac in sample] for sample in currents])
        mean = total["mean"]
        rows[("a", f"column current, code {code}", "uA")] = f"{mean * 1e6:.4f}"
        rows[("a", f"one column's sigma, code {code}", "%")] = f"{100 * total['column'] / mean:.2f}"
        rows[("a", f"common part, code {code}", "%")] = f"{100 * total['common'] / mean:.2f}"
        rows[("a", f"each column's own part, code {code}", "%")] = f"{100 * total['own'] / mean:.2f}"
        if code:
            sink = spread([[sink for sink, _ in sample] for sample in currents])
            dac = spread([[dac for _, dac in sample] for sample in currents])
            rows[("a", f"DAC's share, code {code}", "uA")] = f"{dac['mean'] * 1e6:.4f}"
            rows[("a", f"sink's share's sigma, code {code}", "%")] = f"{100 * sink['column'] / sink['mean']:.2f}"
            rows[("a", f"DAC's share's sigma, code {code}", "%")] = f"{100 * dac['column'] / dac['mean']:.2f}"
        levels = [figures[f"vcol{c}_code{code}"] for figures in probe_figures for c in range(COLUMNS)
                  if f"vcol{c}_code{code}" in figures]
        if len(levels) != COLUMNS * len(probe_figures):
            raise study.StudyError(f"a column level at code {code} is missing from the probe's output")
        rows[("a", f"column line at the operating point, code {code}", "V")] = f"{np.mean(levels):.3f}"

    # Settling against the bias without mismatch
    nominal_currents = [np.mean([sink + dac for sink, dac in column_currents(figures, 0)])
                        for figures in nominal_figures]
    nominal_settling = [max(column_settling(figures)) for figures in nominal_figures]
    middle = BIAS_FACTORS.index(1.0)
    lower, upper = BIAS_FACTORS.index(0.95), BIAS_FACTORS.index(1.05)
    for factor, current, settle in zip(BIAS_FACTORS, nominal_currents, nominal_settling):
        rows[("b", f"column current at ibias x {factor:g}", "uA")] = f"{current * 1e6:.4f}"
        rows[("b", f"settling at ibias x {factor:g}", "ns")] = f"{settle:.1f}"
    ends = [lower, upper]
    slope = sensitivity([nominal_currents[n] for n in ends], [nominal_settling[n] for n in ends])
    fitted = sensitivity(nominal_currents, nominal_settling)
    rows[("b", "sensitivity over ibias x 0.95 to 1.05, used in d", "1")] = f"{slope:.3f}"
    rows[("b", "sensitivity, least squares over ibias x 0.9 to 1.1", "1")] = f"{fitted:.3f}"

    # Settling over mismatch, from the bench
    bench = [column_settling(figures) for figures in bench_figures]
    probe = [column_settling(figures) for figures in probe_figures]
    difference = max(abs(a - b) for one, two in zip(bench, probe) for a, b in zip(one, two))
    if difference > AGREEMENT_NS:
        raise study.StudyError(f"the probe's settling differs from the bench's on the same seed by "
                               f"{difference:.3f} ns")
    columns = np.array(bench)
    rows[("c", "each column's mean, columns 0 to 3", "ns")] = \
        " ".join(f"{value:.1f}" for value in columns.mean(axis=0))
    rows[("c", "each column's sigma, columns 0 to 3", "ns")] = \
        " ".join(f"{value:.1f}" for value in columns.std(axis=0, ddof=1))
    settle = spread(bench)
    rows[("c", "one column's sigma", "ns")] = f"{settle['column']:.1f}"
    rows[("c", "common part", "ns")] = f"{settle['common']:.1f}"
    rows[("c", "each column's own part", "ns")] = f"{settle['own']:.1f}"
    mean, sigma, figure = slowest(bench)
    rows[("c", "slowest column, mean and sigma", "ns")] = f"{mean:.1f}, {sigma:.1f}"
    rows[("c", "slowest column, mean + 3 sigma", "ns")] = f"{figure:.1f}"
    rows[("c", "largest difference of the probe from the bench", "ns")] = f"{difference:.3f}"

    # Prediction from the current and its sensitivity
    currents = [[sink + dac for sink, dac in column_currents(figures, 0)] for figures in probe_figures]
    spread_current = spread(currents)
    scale = abs(slope) * nominal_settling[middle]
    rows[("d", "one column's sigma, predicted", "ns")] = \
        f"{scale * spread_current['column'] / nominal_currents[middle]:.1f}"
    rows[("d", "common part, predicted", "ns")] = f"{scale * spread_current['common'] / nominal_currents[middle]:.1f}"
    rows[("d", "each column's own part, predicted", "ns")] = \
        f"{scale * spread_current['own'] / nominal_currents[middle]:.1f}"
    predicted = predicted_settling(currents, nominal_currents[middle], nominal_settling[middle], slope)
    rows[("d", "slowest column, mean + 3 sigma, predicted from each sample's currents", "ns")] = \
        f"{slowest(predicted)[2]:.1f}"
    logs = np.log(np.array(currents).ravel()), np.log(np.array(probe).ravel())
    rows[("d", "slope of log settling on log current over the samples' columns", "1")] = \
        f"{float(np.polyfit(*logs, 1)[0]):.3f}"
    rows[("d", "correlation of log settling with log current", "1")] = f"{float(np.corrcoef(*logs)[0, 1]):.3f}"
    rows[("d", "samples whose slowest column draws the least current", "count")] = \
        f"{least_current_slowest(probe, currents)} of {len(probe)}"
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--sizings", nargs="+", default=list(SIZINGS), choices=list(SIZINGS))
    arguments = parser.parse_args()
    corner = decks.corners()[CORNER]
    seeds = list(range(1, arguments.seeds + 1))
    work = study.workdir("settling_mismatch_cause")
    start = decks.child_seconds()

    results = {}
    try:
        for name in arguments.sizings:
            results[name] = sizing_figures(*run_sizing(name, SIZINGS[name], corner, seeds, work))
    except (runner.RunnerError, sizes.SizesError, bins.BinError) as error:
        raise study.StudyError(str(error)) from None

    # Print one row a figure with a column a sizes table
    keys = list(results[arguments.sizings[0]])
    for name in arguments.sizings:
        if list(results[name]) != keys:
            raise study.StudyError(f"{name}: its figures are not those of {arguments.sizings[0]}")
    rows = [[part, what, unit] + [results[name][(part, what, unit)] for name in arguments.sizings]
            for part, what, unit in keys]
    print(f"\nSettling over mismatch at {CORNER}, trim 0, schematic level, seeds {seeds[0]} to {seeds[-1]}")
    for name in arguments.sizings:
        changed = ", ".join(f"{key} {value}" for key, value in SIZINGS[name].items()) or "sizes/pixel_tile.toml"
        print(f"  {name}: {changed}")
    print(study.table(["part", "figure", "unit"] + arguments.sizings, rows))
    print(f"\nngspice CPU: {decks.child_seconds() - start:.0f} s")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
