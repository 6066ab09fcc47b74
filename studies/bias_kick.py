# Bias line kick at the largest sink
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from settling_mismatch_cause import device_names  # noqa: E402
from sweep_sizer import bins, decks, measures, runner, sizes, study  # noqa: E402

CORNERS = ("ff_hot", "ss_hot")
TRIMS = (0, 1)
WORKERS = 2
COLUMNS = 4
DEVICE = "msky130_fd_pr__nfet_01v8"
BIAS_LINE = "v(ibias)"
READS = ("signal_read", "reset_read")

# Sizings by name: the sizes table's changed keys, and the sizing whose ibias it takes, or None for
# its own search. The committed sizes keep the sizes file's ibias, and so do the sizings that take
# the committed sizes' ibias, as the sizer holds it; their sinks carry other currents.
COMMITTED = "committed 12/0.5"
SIZINGS = {
    COMMITTED: ({}, None),
    "sink 48/2": ({"bias_w": 48.0, "bias_l": 2.0}, None),
    "sink 48/0.5": ({"bias_w": 48.0, "bias_l": 0.5}, None),
    "sink 48/2, decap 8/2": ({"bias_w": 48.0, "bias_l": 2.0, "decap_w": 8.0}, "sink 48/2"),
    "sink 48/2, committed ibias": ({"bias_w": 48.0, "bias_l": 2.0}, COMMITTED),
    "sink 48/2, decap 8/2, committed ibias": ({"bias_w": 48.0, "bias_l": 2.0, "decap_w": 8.0}, COMMITTED),
}
LARGEST = "sink 48/2"
DOUBLED = "sink 48/2, decap 8/2"

# The ibias search: two starting points a tenth apart about the committed ibias scaled by the sinks'
# W/L, then log-log interpolation with an operating point at each new value, a fixed count at most
START_SPREAD = 1.1
MOST_CHECKS = 3
MATCH = 1e-3

# The bias line's value before a read is taken 2 ns before the read's edge, before pre and sel_n move,
# and its value at the sample 1 us after the edge, where a column converter samples the read
BEFORE = 2e-9
SAMPLE = 1e-6

# A settle run starts from the operating point that the search found, to this much on the bias line
SAME_LINE = 0.5e-3


# Helpers on numbers and tables

def next_bias(points, target):
    """The ibias that the two points nearest the target current give by log-log interpolation.

    points holds (ibias, sink current) pairs. The sink's current is close to a power of ibias
    across a few tens of percent, so a line in logs lands within a small fraction of the target."""
    if len(points) < 2:
        raise study.StudyError(f"{len(points)} operating points; an interpolation needs two")
    if not target > 0 or any(not (bias > 0 and current > 0) for bias, current in points):
        raise study.StudyError(f"a current or ibias is not positive: {points!r}, target {target!r}")
    nearest = sorted(points, key=lambda point: abs(math.log(point[1] / target)))[:2]
    (bias_a, current_a), (bias_b, current_b) = nearest
    if bias_a == bias_b or current_a == current_b:
        raise study.StudyError(f"two operating points do not span the sink's current: {nearest!r}")
    slope = math.log(current_b / current_a) / math.log(bias_b / bias_a)
    if slope <= 0:
        raise study.StudyError(f"the sink's current falls as ibias rises: {nearest!r}")
    return bias_a * math.exp(math.log(target / current_a) / slope)


def bias_kicks(table, line=BIAS_LINE, sample=SAMPLE):
    """The bias line around each read, in volts, by read kind.

    operating is the line at the run's operating point (its first point), before the line just before
    the read's edge, and kick its greatest excursion from that value during the read, signed. rise is
    the line's highest value during the read and at_sample its value at the sample, each less the
    operating point's. The reads come from the settle measure's transitions, so a read's window
    ends where the measure's does, and a run must hold exactly one read of each kind."""
    time, wave = table["time"], table[line]
    settled = float(wave[0])
    found = {}
    for kind, start, end in measures.transitions(time, table):
        if not kind.endswith("read"):
            continue
        if kind in found:
            raise study.StudyError(f"more than one {kind} in the run")
        if start - BEFORE < time[0] or start + sample > end:
            raise study.StudyError(f"the {kind} from {start:.4g} s to {end:.4g} s does not hold the line "
                                   f"{BEFORE * 1e9:g} ns before it and {sample * 1e9:g} ns into it")
        before = float(np.interp(start - BEFORE, time, wave))
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise study.StudyError(f"fewer than 10 points in the {kind} from {start:.4g} s to {end:.4g} s")
        excursion = wave[inside] - before
        found[kind] = {
            "operating": settled,
            "before": before,
            "kick": float(excursion[int(np.argmax(np.abs(excursion)))]),
            "rise": float(np.max(wave[inside])) - settled,
            "at_sample": float(np.interp(start + sample, time, wave)) - settled,
        }
    missing = [kind for kind in READS if kind not in found]
    if missing:
        raise study.StudyError(f"the run holds no {missing[0]}")
    return found


def read_settling(figures, kind, columns=COLUMNS):
    """The slowest column's settling of one kind of transition, in ns."""
    names = [f"settle_{kind}_col{c}" for c in range(columns)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise study.StudyError(f"{missing[0]} is missing")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise study.StudyError(f"settle_{kind}: a figure is not a finite number")
    return max(values)


def ratio(numerator, denominator):
    if denominator == 0 or not (math.isfinite(numerator) and math.isfinite(denominator)):
        raise study.StudyError(f"a ratio of {numerator!r} to {denominator!r}")
    return numerator / denominator


def with_wrdata_vector(text, vector=BIAS_LINE):
    """A settle deck's text with one more vector on its wrdata line."""
    lines = text.split("\n")
    hits = [n for n, line in enumerate(lines) if line.strip().lower().startswith("wrdata settle.txt")]
    if len(hits) != 1:
        raise study.StudyError(f"{len(hits)} wrdata lines for settle.txt, not one")
    if vector in lines[hits[0]].split():
        raise study.StudyError(f"the wrdata line already writes {vector}")
    lines[hits[0]] = f"{lines[hits[0]].rstrip()} {vector}"
    return "\n".join(lines)


def with_whole_includes(text, folder):
    """A deck's includes given as whole paths from its own folder."""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        lines.append(f".include {(Path(folder) / match.group(1)).resolve()}" if match else line)
    return "\n".join(lines)


# Decks

def settle_copy(folder):
    """A copy of the settle bench that also writes the bias line; named settle.sp, so that the runner
    measures it as the settle bench."""
    source = decks.BENCHES / "settle.sp"
    text = with_wrdata_vector(with_whole_includes(source.read_text(), source.parent))
    path = Path(folder) / "settle.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sum_lines(name, devices, column):
    lines = []
    for n, device in enumerate(devices):
        term = f"@m.xtile.xc{column}.{device.lower()}.{DEVICE}[id]"
        lines.append(f"let {name} = {term}" if n == 0 else f"let {name} = {name} + {term}")
    return lines + [f"print {name}"]


def operating_copy(table, folder):
    """The settle bench's circuit at its operating point (reset on, row selected, no precharge), which
    prints each column's sink and DAC drain currents and the bias line."""
    source = decks.BENCHES / "settle.sp"
    lines = with_whole_includes(source.read_text(), source.parent).split("\n")
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise study.StudyError(f"{source}: a bench needs exactly one .control block")
    sinks, switches = device_names(table)
    control = [".control", "op"]
    for c in range(COLUMNS):
        control += sum_lines(f"isink{c}", sinks, c) + sum_lines(f"idac{c}", switches, c)
    control += [f"let vbias = {BIAS_LINE}", "print vbias", ".endc"]

    # Drop the transient, which the op deck never runs
    body = [line for line in lines[:starts[0]] if not line.strip().lower().startswith(".tran")]
    path = Path(folder) / "bias_op.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(body + control + lines[ends[0] + 1:]))
    return path


# Runs



def operating_figures(figures):
    """Mean sink and DAC current of a column (uA) and the bias line (V) from an op deck's figures."""
    names = [f"{part}{c}" for part in ("isink", "idac") for c in range(COLUMNS)] + ["vbias"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise study.StudyError(f"{missing[0]} is missing from the operating point's output")
    sink = float(np.mean([figures[f"isink{c}"] for c in range(COLUMNS)])) * 1e6
    dac = float(np.mean([figures[f"idac{c}"] for c in range(COLUMNS)])) * 1e6
    if not sink > 0:
        raise study.StudyError(f"the sink carries {sink!r} uA")
    return {"sink": sink, "dac": dac, "line": figures["vbias"]}


def run_operating(table, biases, corners, trims, folder):
    """Operating points of one sizes table at each ibias (uA): {(corner, trim): [figures a bias]}."""
    deck = operating_copy(table, folder)
    tables = [runner.candidate(table, {"ibias": round(bias, 6)}) for bias in biases]
    jobs = {(corner.name, trim): runner.job(str(deck), corner, {"trim": trim}) for corner in corners
            for trim in trims}
    found = runner.run_batch(tables, list(jobs.values()), Path(folder) / "runs", workers=WORKERS,
                             progress=study.show_progress)
    return {key: [operating_figures(figures) for figures in study.figures_of(found, entry)]
            for key, entry in jobs.items()}


def search_bias(name, table, target, start, corner, folder):
    """The ibias (uA) at which the table's sink carries the target current at trim 0, and the number
    of operating points that found it."""
    biases = [round(start, 6), round(start * START_SPREAD, 6)]
    found = run_operating(table, biases, [corner], [0], folder / "start")[(corner.name, 0)]
    points = [(bias, figures["sink"]) for bias, figures in zip(biases, found)]
    for check in range(MOST_CHECKS):
        bias = round(next_bias(points, target), 6)
        sink = run_operating(table, [bias], [corner], [0], folder / f"check{check}")[(corner.name, 0)][0]["sink"]
        points.append((bias, sink))
        print(f"{name} at {corner.name}: ibias {bias:.6f} uA gives {sink:.6f} uA against {target:.6f} uA",
              flush=True)
        if abs(sink / target - 1) <= MATCH:
            return bias, len(points)
    raise study.StudyError(f"{name} at {corner.name}: no ibias within {MATCH:.1%} of the sink's target current "
                           f"after {len(points)} operating points")


def kick_folder(work, order, entry, index):
    """The run folder in which the runner kept one candidate's files of one job."""
    found = list(Path(work).glob(f"{order:02d}_{entry.label}/*/process*/c{index:03d}/settle.txt"))
    if not found:
        raise study.StudyError(f"{entry.label} candidate {index}: settle.txt was not kept")
    return max(found, key=lambda path: int(path.parent.parent.name.removeprefix("process")))


def run_settling(tables, corner, folder):
    """The settle figures and the bias line's kicks of each table at one corner: {trim: [figures]}."""
    deck = settle_copy(folder)
    jobs = [runner.job(str(deck), corner, {"cload": "2p", "trim": trim}) for trim in TRIMS]
    work = Path(folder) / "runs"
    found = runner.run_batch(tables, jobs, work, workers=WORKERS, progress=study.show_progress)
    results = {}
    for order, (trim, entry) in enumerate(zip(TRIMS, jobs)):
        results[trim] = []
        for index, figures in enumerate(study.figures_of(found, entry)):
            if not math.isfinite(figures.get("settle_time", math.nan)):
                raise study.StudyError(f"{entry.label} candidate {index}: settle_time is missing")
            path = kick_folder(work, order, entry, index)
            table = measures.read_table(path, ["time", BIAS_LINE] + measures.CONTROLS)
            results[trim].append((figures, bias_kicks(table)))
    return results


# Table

def rows_of(operating, settling, searches, names):
    """The printed table's rows: corner, trim, figure, unit, one value a sizing, what the figure is."""
    rows = []

    def add(corner, trim, figure, unit, values, what):
        rows.append([corner, trim, figure, unit] + values + [what])

    blank = "-"
    for corner in CORNERS:
        add(corner, "0, 1", "ibias", "uA", [f"{operating[corner][name]['bias']:.6f}" for name in names],
            "bias current into the tile; each sink's ibias puts the committed sink's current at trim 0 on it")
        add(corner, "0, 1", "ibias_ops", "count", [str(searches.get((corner, name), blank)) for name in names],
            "operating points of the ibias search: two starting points and each interpolation's check")
        for trim in TRIMS:
            add(corner, trim, "sink_current", "uA",
                [f"{operating[corner][name][trim]['sink']:.5f}" for name in names],
                "one column's sink drain current at the settle bench's operating point (reset on, row selected)")
        add(corner, 1, "dac_current", "uA", [f"{operating[corner][name][1]['dac']:.5f}" for name in names],
            "one column's trim DAC current at the same operating point, top code, mirrored from the bias line")

        for trim in TRIMS:
            results = dict(zip(names, settling[corner][trim]))
            times = {name: figures["settle_time"] for name, (figures, _) in results.items()}
            add(corner, trim, "settle_time", "ns", [f"{times[name]:.1f}" for name in names],
                "settle bench's figure: worst transition and column")
            for kind in ("precharge",) + READS:
                add(corner, trim, f"settle_{kind}", "ns",
                    [f"{read_settling(results[name][0], kind):.1f}" for name in names],
                    f"slowest column's {kind.replace('_', ' ')} settling")
            add(corner, trim, "settle_change", "%",
                [blank if name == COMMITTED else f"{100 * (ratio(times[name], times[COMMITTED]) - 1):+.2f}"
                 for name in names], "settle_time against the committed sizes' at the same corner and trim")
            add(corner, trim, "line_op", "V",
                [f"{results[name][1]['signal_read']['operating']:.4f}" for name in names],
                "bias line at the settle run's operating point, its first point")
            for kind in READS:
                read = kind.replace("_", " ")
                add(corner, trim, f"line_before_{kind}", "V",
                    [f"{results[name][1][kind]['before']:.4f}" for name in names],
                    f"bias line {BEFORE * 1e9:g} ns before the {read}'s edge")
            for kind in READS:
                read = kind.replace("_", " ")
                kicks = {name: results[name][1][kind]["kick"] * 1e3 for name in names}
                add(corner, trim, f"kick_{kind}", "mV", [f"{kicks[name]:+.2f}" for name in names],
                    f"bias line's greatest excursion during the {read} from its value before the edge")
                add(corner, trim, f"kick_{kind}_ratio", "1",
                    [blank if name == COMMITTED else f"{ratio(kicks[name], kicks[COMMITTED]):.3f}" for name in names],
                    f"{read}'s kick against the committed sizes' kick")
                add(corner, trim, f"kick_{kind}_decap", "1",
                    [f"{ratio(kicks[LARGEST], kicks[DOUBLED]):.3f}" if name == LARGEST else blank for name in names],
                    f"{read}'s kick at sink 48/2 with decap 4/2 against decap 8/2")
                add(corner, trim, f"rise_{kind}", "mV",
                    [f"{results[name][1][kind]['rise'] * 1e3:+.2f}" for name in names],
                    f"bias line's highest value during the {read} less its operating point")
                add(corner, trim, f"sample_{kind}", "mV",
                    [f"{results[name][1][kind]['at_sample'] * 1e3:+.2f}" for name in names],
                    f"bias line {SAMPLE * 1e6:g} us into the {read} less its operating point")
    return rows


def main():
    corners = decks.corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise study.StudyError(f"corner {missing[0]} is not in the specification")
    names = list(SIZINGS)
    work = study.workdir("bias_kick")
    start = decks.child_seconds()
    try:
        base = sizes.load(study.SIZES)
        tables = {name: runner.candidate(base, overrides) for name, (overrides, _) in SIZINGS.items()}
        committed = sizes.flatten(base)
        committed_bias = committed["ibias"]
        operating = {corner: {} for corner in CORNERS}
        searches = {}

        # Take the committed sizes' operating points
        print(f"{COMMITTED}: operating points at {', '.join(CORNERS)}, trims {TRIMS}", flush=True)
        found = run_operating(tables[COMMITTED], [committed_bias], [corners[c] for c in CORNERS], TRIMS,
                              work / "committed_op")
        for corner in CORNERS:
            points = {trim: found[(corner, trim)][0] for trim in TRIMS}
            operating[corner][COMMITTED] = {"bias": committed_bias, **points}

        # Search each sink's ibias, then take its operating points at both trims
        for name, (overrides, source) in SIZINGS.items():
            if name == COMMITTED:
                continue
            folder = work / re.sub(r"\W+", "_", name)
            for corner in CORNERS:
                if source is None:
                    values = sizes.flatten(tables[name])
                    scale = (committed["bias_w"] / committed["bias_l"]) / (values["bias_w"] / values["bias_l"])
                    target = operating[corner][COMMITTED][0]["sink"]
                    print(f"{name} at {corner}: ibias search for {target:.6f} uA in the sink", flush=True)
                    bias, count = search_bias(name, tables[name], target, committed_bias * scale,
                                              corners[corner], folder / corner)
                    searches[(corner, name)] = count
                else:
                    bias = operating[corner][source]["bias"]
                found = run_operating(tables[name], [bias], [corners[corner]], TRIMS, folder / f"{corner}_op")
                operating[corner][name] = {"bias": bias, **{trim: found[(corner, trim)][0] for trim in TRIMS}}
                sink, target = operating[corner][name][0]["sink"], operating[corner][COMMITTED][0]["sink"]
                if source != COMMITTED and abs(sink / target - 1) > MATCH:
                    raise study.StudyError(f"{name} at {corner}: the sink carries {sink:.6f} uA against "
                                           f"{target:.6f} uA")

        # Run the settle copy on every sizing at its ibias
        settling = {}
        for corner in CORNERS:
            candidates = [runner.candidate(tables[name], {"ibias": round(operating[corner][name]["bias"], 6)})
                          for name in names]
            print(f"settle bench with the bias line at {corner}, trims {TRIMS}, {len(candidates)} sizings",
                  flush=True)
            found = run_settling(candidates, corners[corner], work / f"settle_{corner}")
            settling[corner] = found

            # Check that each run started from its sizing's operating point
            for trim in TRIMS:
                for name, (_, kicks) in zip(names, found[trim]):
                    line = operating[corner][name][trim]["line"]
                    if abs(kicks["signal_read"]["operating"] - line) > SAME_LINE:
                        raise study.StudyError(f"{name} at {corner}, trim {trim}: the settle run starts with the "
                                               f"bias line at {kicks['signal_read']['operating']:.4f} V, and its "
                                               f"operating point puts it at {line:.4f} V")
    except (runner.RunnerError, sizes.SizesError, bins.BinError) as error:
        raise study.StudyError(str(error)) from None

    print("\nBias line kick at schematic level, settle bench conditions (cload 2p, trim 0 and 1), no mismatch")
    for name, (overrides, source) in SIZINGS.items():
        changed = ", ".join(f"{key} {value}" for key, value in overrides.items()) or "sizes/pixel_tile.toml"
        taken = f", ibias of {source}" if source else ""
        print(f"  {name}: {changed}{taken}")
    rows = rows_of(operating, settling, searches, names)
    print(study.table(["corner", "trim", "figure", "unit"] + names + ["what it is"], rows))
    print(f"\nngspice CPU: {decks.child_seconds() - start:.0f} s")
    study.cleanup(work)


if __name__ == "__main__":
    study.run_study(main)
