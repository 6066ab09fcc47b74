# Cross-checks of the bench figures
import concurrent.futures
import math
import re
import time

import numpy as np
import pytest

from sweep_sizer import decks, measures, study, tolerance
from test_cross_pixel import MOS_CAPS, MOS_SMALL, NFET, PFET, DIODE, column_devices, load_conductance, op_print, op_read
from test_cross_pixel import sink as column_sink

CORNER = decks.corners()["tt"]
C_LOAD = 2e-12
T_ROW = 2.7e-6
TRIM_BITS = study.trim_bits()
MAX_RUNS = 4
SWEEP_STEP = 0.002
BENCH_RUNS = {"transfer": ("transfer", 0.5), "settle": ("settle", 0), "supply": ("supply", 1),
              "supply_off": ("supply", 0)}


# Deck helpers

def deck_text(build, bench, trim):
    return decks.deck_text(bench, CORNER, decks.schematic_cells(build), {"trim": trim}, build)


def with_control(text, control):
    """A bench deck with its control block replaced."""
    replaced, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: control.strip(), text)
    if count != 1:
        raise decks.RunError(f"{count} control blocks in the bench deck")
    return replaced


def tile_deck(build, trim, control, extra=""):
    """The tight reference transfer deck's tile, pd of every column on the forced node pdf, row selected."""
    text = deck_text(build, tolerance.REFERENCE["transfer"][0], trim)
    if extra:
        text = text.replace("\n.control", f"\n{extra.strip()}\n.control", 1)
    return with_control(text, control)


def print_lines(quantities):
    """Control lines printing each name = expression."""
    lines = "".join(f"let {name} = {expression}\n" for name, expression in quantities.items())
    return lines + "print " + " ".join(quantities) + "\n"


def run_text(folder, text, name, label):
    start = time.monotonic()
    output = decks.run(text, folder, name)
    print(f"  {label} done in {time.monotonic() - start:.1f} s", flush=True)
    return output


def run_bench(build, folder, bench, trim):
    start = time.monotonic()
    figures, _ = decks.run_bench(bench, CORNER, folder, decks.schematic_cells(build), {"trim": trim}, build)
    print(f"  {bench} bench at trim {trim} done in {time.monotonic() - start:.1f} s", flush=True)
    return figures


def tile_devices(c, with_caps=False):
    """Follower, reset, photodiode and column devices of column c in the bench tile."""
    devices = {"sf": (f"m.xtile.xp{c}.xsf.{NFET}", MOS_SMALL + (MOS_CAPS if with_caps else []))}
    if with_caps:
        devices["rst"] = (f"m.xtile.xp{c}.xrst.{PFET}", MOS_CAPS)
        devices["d0"] = (f"d.xtile.xp{c}.xd0.d{DIODE}", ["cd"])
    devices.update(column_devices(f"xtile.xc{c}"))
    return devices


def crossing(x, y, level):
    """First x where y falls through level, by linear interpolation."""
    below = np.nonzero(y <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise measures.MeasureError(f"the curve from {y[0]:.4g} to {y[-1]:.4g} does not fall through {level:.4g}")
    k = int(below[0])
    return float(x[k - 1] + (x[k] - x[k - 1]) * (y[k - 1] - level) / (y[k - 1] - y[k]))


# Runs shared by the tests

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("cross_benches")


@pytest.fixture(scope="module")
def build(work):
    print("rendering the committed sizes", flush=True)
    return study.render({}, work / "build").parent


@pytest.fixture(scope="module")
def pool():
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_RUNS) as executor:
        yield executor


@pytest.fixture(scope="module")
def benches(work, build, pool):
    # Start every bench at once so that the long transfer runs beside the others
    print("running the transfer bench at trim 0.5, the settle bench at trim 0 and the supply bench at "
          "trim 1 and 0 (tt, schematic)", flush=True)
    return {key: pool.submit(run_bench, build, work / key, bench, trim) for key, (bench, trim) in BENCH_RUNS.items()}


# Conditions

def test_trim_condition_reaches_the_deck(work, build, pool, benches):
    names = {f"t{c}_{b}": f"v(trim{c}_{b})" for c in range(4) for b in range(TRIM_BITS)}
    control = ".control\nop\n" + print_lines(names) + ".endc"

    # Print the trim sources of the supply deck at three conditions
    trims = (0, 0.5, 1)
    print(f"running the supply deck's op at trim {', '.join(map(str, trims))}", flush=True)
    jobs = {}
    for trim in trims:
        text = deck_text(build, "supply", trim)
        jobs[trim] = pool.submit(run_text, work / f"trim_op_{trim}", with_control(text, control), "op",
                                 f"op at trim {trim}")
    for trim in trims:
        found = measures.printed_figures(jobs[trim].result(), list(names))
        code = math.floor(trim * (2 ** TRIM_BITS - 1) + 0.5)
        expected = [CORNER.vdd * ((code >> b) & 1) for b in range(TRIM_BITS)]
        for c in range(4):
            bits = [found[f"t{c}_{b}"] for b in range(TRIM_BITS)]
            levels = " ".join(f"{v:.2f}" for v in bits)
            print(f"trim {trim}: code {code}, column {c} bits 0-{TRIM_BITS - 1} at {levels} V", flush=True)
            assert bits == pytest.approx(expected, abs=1e-6)

    # Compare the supply bench at full scale and at code 0
    high = benches["supply"].result()["column_current"]
    low = benches["supply_off"].result()["column_current"]
    print(f"column current: {high:.4f} uA at trim 1, {low:.4f} uA at trim 0", flush=True)
    assert high > low


# Gain

def test_least_gain_against_small_signal(work, build, pool, benches):
    benches["transfer"].result()
    folder = work / "transfer"
    sweep, curves, levels = measures.transfer_curves(folder)
    figures = measures.transfer_figures(sweep, curves, levels)

    # Find where the worst column's least gain lies inside its span
    c = int(figures["sf_gain_worst_col"])
    keep = sweep <= levels[c] + SWEEP_STEP / 2
    vpd = sweep[keep]
    measure = measures.transfer_measure(vpd, curves[c][keep])
    inside = np.nonzero((vpd >= measure["pd_lo"] - 1e-9) & (vpd <= measure["pd_hi"] + 1e-9))[0]
    k = int(inside[np.argmin(measure["gain"][inside])])
    assert measure["gain"][k] == pytest.approx(figures["sf_gain"], abs=1e-12)
    point = float(vpd[k])

    # Read the follower and the column's load at that pd from an op of the same deck
    lines, names = op_print("g", tile_devices(c))
    control = f".control\nset numdgt=12\nalter Vpd dc = {point:.6f}\nop\n{lines}.endc"
    print(f"running the op at pd = {point:.4f} V (tt, trim 0.5)", flush=True)
    op = op_read(pool.submit(run_text, work / "gain_op", tile_deck(build, 0.5, control), "op", "gain op").result(),
                 "g", names)
    sf = op["sf"]
    load = load_conductance(op)
    # The follower's body is its source, so gmbs carries no signal current
    hand = sf["gm"] / (sf["gm"] + sf["gds"] + load)
    print(f"least gain: bench {figures['sf_gain']:.4f} (col{c}, pd {point:.3f} V, span pd "
          f"{measure['pd_lo']:.3f}-{measure['pd_hi']:.3f} V), gm/(gm+gds+gload) {hand:.4f} "
          f"(gm {sf['gm'] * 1e6:.3f} uS, gmbs {sf['gmbs'] * 1e6:.3f} uS, gds {sf['gds'] * 1e6:.4f} uS, "
          f"load {load * 1e6:.4f} uS)", flush=True)
    # One small-signal model on both sides. The bench's gradient is a central difference over two
    # 2 mV steps, and the hand formula leaves out the select's degeneration of the drain, so 2% is
    # allowed; counting gmbs as if the body were on vss moves the gain by more than 10%.
    assert figures["sf_gain"] == pytest.approx(hand, rel=0.02)


# Settling

def worst_transition(table, figures):
    """The transition that the bench names as its worst, with its window and step."""
    c = int(figures["settle_worst_col"])
    start = figures["settle_worst_start_us"] * 1e-6
    found = [item for item in measures.transitions(table["time"], table) if abs(item[1] - start) < 1e-9]
    if len(found) != 1:
        raise measures.MeasureError(f"{len(found)} transitions start at the bench's worst, {start:.6g} s")
    kind, start, end = found[0]
    seconds, step, slope = measures.settle_transition(table["time"], table[f"v(col{c})"], start, end,
                                                      measures.least_step(kind))
    return {"seconds": seconds, "kind": kind, "col": c, "start": start, "end": end, "step": step, "slope": slope}


def forced_pd_deck(build, table, trim):
    """The settle bench with every pd held by a source at its floating level at the end of each read."""
    reads = [(kind, end) for kind, _, end in measures.transitions(table["time"], table) if kind.endswith("read")]
    kinds = [kind for kind, _ in reads]
    if kinds != ["signal_read", "reset_read"]:
        raise measures.MeasureError(f"the settle run holds the reads {kinds}, not a signal read and a reset read")
    (_, signal_end), (_, reset_end) = reads
    resets = [t for t, rising in measures.edges(table["time"], table["v(rst_n)"]) if not rising]
    change = [t for t in resets if signal_end < t < reset_end]
    if len(change) != 1:
        raise measures.MeasureError(f"{len(change)} falls of rst_n between the reads")
    sources, levels = [], []
    for c in range(4):
        pd = table[f"v(pd{c})"]
        signal = float(np.interp(signal_end, table["time"], pd))
        reset = float(np.interp(reset_end, table["time"], pd))
        levels.append((signal, reset))
        sources.append(f"Vforce{c} pd{c} 0 PWL(0 {signal:.6f} {change[0]:.9g} {signal:.6f} "
                       f"{change[0] + 1e-9:.9g} {reset:.6f})")
    text = deck_text(build, "settle", trim)
    return text.replace("\n.control", "\n" + "\n".join(sources) + "\n.control", 1), levels


def test_settling_against_slew_tail_and_forced_pd(work, build, pool, benches):
    floating = benches["settle"].result()
    trim = BENCH_RUNS["settle"][1]
    table = measures.read_table(work / "settle" / "settle.txt",
                                ["time"] + measures.TRANSFER_COLUMNS + [f"v(pd{c})" for c in range(4)]
                                + measures.CONTROLS)
    worst = worst_transition(table, floating)
    assert worst["seconds"] * 1e9 == pytest.approx(floating["settle_time"], rel=1e-9)
    if not worst["kind"].endswith("read") or worst["step"] <= 0:
        raise measures.MeasureError(f"the worst transition is a {worst['kind']} of step {worst['step']:.4g} V; "
                                    "the estimate is drawn for a rising read")
    c = worst["col"]
    time_axis, col, pd = table["time"], table[f"v(col{c})"], table[f"v(pd{c})"]
    v0 = float(np.interp(worst["start"], time_axis, col))
    done = worst["start"] + worst["seconds"]
    slope, offset, _ = measures.final_line(time_axis, col, worst["start"], worst["end"])
    final = slope * done + offset
    pd_final = float(np.interp(done, time_axis, pd))

    # Run the forced-pd twin of the bench beside the op
    forced_text, levels = forced_pd_deck(build, table, trim)
    forced_job = pool.submit(run_text, work / "settle_forced", forced_text, "settle", "forced-pd settle")

    # Read the follower, the pd-side capacitances and the column's load at the settled read
    lines, names = op_print("s", tile_devices(c, with_caps=True))
    control = (f".control\nset numdgt=12\nalter Vpd dc = {pd_final:.6f}\nop\n{lines}"
               f"let s_col = v(col{c})\nprint s_col\n.endc")
    print(f"running the op at pd = {pd_final:.4f} V (tt, trim {trim})", flush=True)
    out = pool.submit(run_text, work / "settle_op", tile_deck(build, trim, control), "op", "settle op").result()
    op = op_read(out, "s", names)
    vcol = measures.printed_figures(out, ["s_col"])["s_col"]
    assert vcol == pytest.approx(final, abs=2e-3)

    # k: the share of a column step that the follower's gate carries onto pd. Its gate-source and
    # gate-body capacitances both sit on col, because the body is tied to the source.
    # ngspice's cgs, cgd and cgb are dQg/dV without the overlaps, so the overlaps are added.
    sf, rst = op["sf"], op["rst"]
    gate_source = -sf["cgs"] + sf["cgso"] + (-sf["cgb"] + sf["cgbo"])
    c_pd = (op["d0"]["cd"] + gate_source + (-sf["cgd"] + sf["cgdo"])
            + rst["cdd"] + rst["cgdo"] + rst["capbd"])
    k = gate_source / c_pd
    load = load_conductance(op)
    g_tail = sf["gm"] * (1 - k) + sf["gds"] + load
    tau = C_LOAD / g_tail

    # Sweep the column by a source with pd dragged along it by k, for the large-signal part
    sweep = tile_deck(build, trim, ".control\nset wr_singlescale\nset wr_vecnames\n"
                      f"dc Vcol 0 {final + 0.05:.4f} 0.002\nlet inet = i(vcol)\nwrdata sweep.txt inet\n.endc",
                      extra=f"Vcol col{c} 0 0")
    sweep = sweep.replace("\nVpd pdf 0 0\n", f"\nBpd pdf 0 V = {pd_final:.6f} - {k:.6f}*({final:.6f} - v(col{c}))\n")
    if "Bpd pdf 0" not in sweep:
        raise decks.RunError("the transfer deck has no 'Vpd pdf 0 0' line to replace")
    print("running the column sweep with pd dragged", flush=True)
    pool.submit(run_text, work / "settle_sweep", sweep, "sweep", "column sweep").result()
    data = measures.read_table(work / "settle_sweep" / "sweep.txt", ["v-sweep", "inet"])
    v, inet = data["v-sweep"], data["inet"]
    settled = crossing(v, inet, 0.0)
    assert settled == pytest.approx(final, abs=3e-3)

    # Slew until the net current falls to the follower's settled current, then the linear tail
    v_tail = crossing(v, inet, sf["id"])
    grid = np.linspace(v0, v_tail, 4001)
    t_slew = float(np.trapezoid(C_LOAD / np.interp(grid, v, inet), grid))
    t_tail = tau * math.log((final - v_tail) / measures.BAND)
    estimate = t_slew + t_tail

    forced_out = forced_job.result()
    forced_table = measures.read_table(work / "settle_forced" / "settle.txt",
                                       ["time"] + measures.TRANSFER_COLUMNS + measures.CONTROLS)
    forced = measures.settle_figures(forced_table, measures.TRANSFER_COLUMNS)
    forced_same = forced[f"settle_{worst['kind']}_col{c}"]
    print(f"settling at trim {trim}: floating bench {worst['seconds'] * 1e9:.0f} ns ({worst['kind']}, col{c}, from "
          f"{v0 * 1e3:.1f} mV to {final:.4f} V); estimate {estimate * 1e9:.0f} ns = slew {t_slew * 1e9:.0f} ns to "
          f"{v_tail:.4f} V + tail {t_tail * 1e9:.0f} ns (tau {tau * 1e9:.1f} ns, k {k:.4f}, gm {sf['gm'] * 1e6:.3f} uS, "
          f"gmbs {sf['gmbs'] * 1e6:.3f} uS, C_pd {c_pd * 1e15:.2f} fF); forced pd {forced['settle_time']:.0f} ns "
          f"worst, {forced_same:.0f} ns on the same read and column (pd held at "
          + ", ".join(f"{s:.3f}/{r:.3f}" for s, r in levels) + " V)", flush=True)
    assert forced_out
    # Holding pd takes away the drag through Cgs, so the forced twin must settle sooner (DR-11)
    assert forced_same < worst["seconds"] * 1e9
    assert forced["settle_time"] < floating["settle_time"]
    # The slew is integrated on the quasi-static sweep and the tail is linear, which over-counts an
    # exponential approach in weak inversion, and device capacitance on col is left out, so 30% is
    # allowed; leaving out k or halving gm moves the estimate by far more.
    assert worst["seconds"] == pytest.approx(estimate, rel=0.30)


# Supply

def test_supply_against_recharge_and_bias(work, build, pool, benches):
    figures = benches["supply"].result()
    trim = BENCH_RUNS["supply"][1]
    table = measures.read_table(work / "supply" / "supply.txt",
                                ["time", "i(vdd)", "i(vbias)"] + measures.TRANSFER_COLUMNS + measures.CONTROLS)

    # Each row's column rises from its precharge twice: to the first read's last level and to the reset read's
    reads = measures.supply_reads(table)
    levels, on_time, rows = reads["levels"], reads["selected"], reads["rows"]
    assert rows == figures["supply_cycles"]
    start, stop = 0.0, reads["span"]
    row = (stop - start) / rows
    recharge = [C_LOAD * sum(column) / (stop - start) for column in levels]

    # Read the sink and the trim DAC's current with the columns held at the read level
    held = "\n".join(f"Vhold{c} col{c} 0 {np.mean(levels[c]):.6f}" for c in range(4))
    devices = column_devices("xtile.xc0")
    lines, names = op_print("i", devices)
    print(f"running the op with the columns held at their read levels (tt, trim {trim})", flush=True)
    out = pool.submit(run_text, work / "supply_op", tile_deck(build, trim, f".control\nset numdgt=12\nop\n{lines}.endc",
                                                                extra=held), "op", "supply op").result()
    op = op_read(out, "i", names)
    sink = column_sink(op, "id") + sum(op[f"sw{b}"]["id"] for b in range(TRIM_BITS))
    ibias = study.sizes_value("ibias") * 1e-6
    hand = (recharge[0] + sink * on_time / (stop - start) + ibias / 4) * 1e6
    print(f"column current at trim {trim}: bench {figures['column_current']:.4f} uA; hand {hand:.4f} uA = "
          f"recharge {recharge[0] * 1e6:.4f} uA (2 x {C_LOAD * 1e12:.0f} pF x "
          f"{np.mean(levels[0]):.4f} V a row of {row * 1e6:.2f} us) + sink and DAC {sink * 1e6:.4f} uA x "
          f"{on_time / (stop - start):.3f} of the time + reference {ibias / 4 * 1e6:.4f} uA", flush=True)
    # The hand sum takes the sink at its settled level during the whole select time, where it draws
    # less while the column is still low after a precharge, and leaves out the pd recharge; 5% allows
    # for that and still catches a lost read a row (about 35%) or a factor of 2 in the DAC.
    assert figures["column_current"] == pytest.approx(hand, rel=0.05)
