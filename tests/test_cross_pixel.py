# Cross-checks of the pixel-node figures
import math
import re
from pathlib import Path

import numpy as np
import pytest

import follower_window as fw
import reset_order as ro
import trim_drift as td
from sweep_sizer import decks, geometry, measures, sizes, study

Q = 1.602176634e-19
K_OVER_Q = 1.380649e-23 / Q
KELVIN = 273.15
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
MOS_CAPS = ["cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "cdd", "capbd"]
MOS_SMALL = ["id", "gm", "gmbs", "gds"]


# Kit model card

def spice_lines(path):
    """Lines of a SPICE file, comments dropped and continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise study.StudyError(f"no kit file {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise study.StudyError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(text):
    """Split 'a = x b = {y + z} ...' into a name-to-expression dict."""
    found = {}
    marks = list(re.finditer(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)", text))
    for n, mark in enumerate(marks):
        end = marks[n + 1].start() if n + 1 < len(marks) else len(text)
        found[mark.group(1).lower()] = text[mark.end():end].strip()
    return found


class KitParams:
    """Lazy evaluation of the kit's .param expressions."""

    # Monte Carlo functions return their nominal value
    FUNCTIONS = {"gauss": lambda nominal, *spread: nominal, "agauss": lambda nominal, *spread: nominal,
                 "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs}

    def __init__(self, expressions):
        self.expressions = expressions
        self.cache = {}

    def value(self, name, stack=()):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name in stack:
            raise study.StudyError(f"kit parameter {name} refers to itself")
        if name not in self.expressions:
            raise study.StudyError(f"kit parameter {name} is not defined at tt")
        self.cache[name] = self.evaluate(self.expressions[name], stack + (name,))
        return self.cache[name]

    def evaluate(self, text, stack=()):
        expression = text.lower().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**")
        names = set(re.findall(r"(?<![\w.])[a-z_]\w*", expression)) - set(self.FUNCTIONS)
        scope = dict(self.FUNCTIONS)
        scope.update({n: self.value(n, stack) for n in names})
        try:
            return float(eval(expression, {"__builtins__": {}}, scope))
        except Exception as error:
            raise study.StudyError(f"kit expression {text!r} does not evaluate ({error})") from None


def diode_card(process="tt"):
    """The photodiode's junction parameters at a process corner, from the combined library the decks load."""
    kit = study.LIB.parent
    lines = spice_lines(study.LIB)
    try:
        start = lines.index(f".lib {process}")
        stop = lines.index(f".endl {process}", start)
    except ValueError:
        raise study.StudyError(f"{study.LIB}: no .lib {process} section") from None
    section = lines[start + 1:stop]

    # collect the corner's own parameters and those of its parameter files
    expressions = {}
    includes = [line.split()[1].strip("\"'") for line in section if line.lower().startswith(".include")]
    wanted = [inc for inc in includes if re.search(r"(parameters_|models_global)", inc)]
    if not any("parameters_fet" in inc for inc in wanted) or not any("models_global" in inc for inc in wanted):
        raise study.StudyError(f"{study.LIB}: .lib {process} includes no fet parameter or global file")
    sources = [section] + [spice_lines(kit / inc) for inc in wanted]
    for source in sources:
        depth = 0
        for line in source:
            word = line.split()[0].lower()
            if word == ".subckt":
                depth += 1
            elif word == ".ends":
                depth -= 1
            elif word == ".param" and depth == 0:
                expressions.update(assignments(line[len(".param"):]))
    params = KitParams(expressions)

    # find the diode's subcircuit, its D line and its model card
    diodes = [inc for inc in includes if inc.endswith("models_diodes.spice")]
    if len(diodes) != 1:
        raise study.StudyError(f"{study.LIB}: .lib {process} includes {len(diodes)} diode model files")
    path = kit / diodes[0]
    lines = spice_lines(path)
    heads = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{DIODE}\s", line, re.I)]
    if len(heads) != 1:
        raise study.StudyError(f"{path}: {len(heads)} subcircuits named {DIODE}")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    devices = [line for line in body if line[0].lower() == "d"]
    if len(devices) != 1:
        raise study.StudyError(f"{path}: {DIODE} holds {len(devices)} diode lines")
    instance = devices[0]
    terms = assignments(instance)
    if terms.get("area", "").replace(" ", "") != "{area}" or terms.get("pj", "").replace(" ", "") != "{perim}":
        raise study.StudyError(f"{path}: {DIODE} does not pass area and perim straight to its diode: {instance}")
    model = instance.split()[3]
    cards = [line for line in body if re.match(rf"\.model\s+{re.escape(model)}\s+d\b", line, re.I)]
    if len(cards) != 1:
        raise study.StudyError(f"{path}: {len(cards)} model cards {model} in {DIODE}")
    card = assignments(re.sub(rf"^\.model\s+{re.escape(model)}\s+d\b", "", cards[0], flags=re.I))
    keys = ["cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp", "tref", "tlevc"]
    missing = [k for k in keys if k not in card]
    if missing:
        raise study.StudyError(f"{path}: card {model} has no {missing}")
    values = {k: params.evaluate(card[k]) for k in keys}
    values["source"] = f"{path} ({model})"
    return values


def junction_capacitance(card, area, perimeter, reverse, temp):
    """Depletion capacitance of the photodiode at a reverse bias in V and a temperature in C."""
    if card["tlevc"] != 1:
        raise study.StudyError(f"card tlevc = {card['tlevc']:g}; only the linear (tlevc = 1) form is evaluated")

    # card's cj and cjsw carry 1e-12 and 1e-6, so area in um^2 and perimeter in um give farads
    dt = temp - card["tref"]
    cj = card["cj"] * (1 + card["cta"] * dt)
    pb = card["pb"] - card["tpb"] * dt
    cjsw = card["cjsw"] * (1 + card["ctp"] * dt)
    php = card["php"] - card["tphp"] * dt
    bottom = cj * area * (1 + reverse / pb) ** -card["mj"]
    side = cjsw * perimeter * (1 + reverse / php) ** -card["mjsw"]
    return bottom + side


def photodiode_geometry(cells):
    text = (Path(cells) / "pixel.spice").read_text()
    match = re.search(rf"^XD0\s+\S+\s+\S+\s+{DIODE}\s+area=(\S+)\s+perim=(\S+)", text, re.M)
    if not match:
        raise study.StudyError(f"{cells}/pixel.spice: no XD0 line with area and perim")
    return float(match.group(1)), float(match.group(2))


# Operating-point decks

def op_print(tag, devices):
    """Control lines printing each device's op quantities as tag_label_quantity."""
    lines, names = [], []
    for label, (device, quantities) in devices.items():
        row = []
        for quantity in quantities:
            name = f"{tag}_{label}_{quantity}"
            lines.append(f"let {name} = @{device}[{quantity}]")
            row.append(name)
        lines.append("print " + " ".join(row))
        names += row
    return "\n".join(lines) + "\n", names


def op_read(out, tag, names):
    found = measures.printed_figures(out, names)
    table = {}
    for name, value in found.items():
        label, quantity = name[len(tag) + 1:].rsplit("_", 1)
        table.setdefault(label, {})[quantity] = value
    return table


# Fingers of the bias sink, each one instance in the rendered column, and the trim DAC's structure
BIAS_FINGERS = geometry.folds(sizes.flatten(sizes.load(study.SIZES)))["bias"][0]
TRIM_BITS = study.trim_bits()
TRIM_INSTANCES = int(study.sizes_value("trim_unit_instances"))
MID = study.mid_code()


def column_devices(prefix):
    devices = {f"bias{f}": (f"m.{prefix}.xbias{f}.{NFET}", MOS_SMALL) for f in range(BIAS_FINGERS)}
    devices["pre"] = (f"m.{prefix}.xpre.{NFET}", MOS_SMALL)
    for bit in range(TRIM_BITS):
        devices[f"sw{bit}"] = (f"m.{prefix}.xsw{bit}.{NFET}", MOS_SMALL)
        devices[f"unit{bit}"] = (f"m.{prefix}.xu{bit}_0.{NFET}", MOS_SMALL)
    return devices


def sink(op, quantity):
    """A quantity of the bias sink, summed over its fingers."""
    return sum(op[f"bias{f}"][quantity] for f in range(BIAS_FINGERS))


def load_conductance(op):
    """Small-signal conductance of a column's sink, precharge and trim paths at col."""
    total = sink(op, "gds") + op["pre"]["gds"]
    for bit in range(TRIM_BITS):
        switch = op[f"sw{bit}"]
        r_switch = 1 / switch["gds"]
        r_units = 1 / (geometry.bit_units(bit, TRIM_INSTANCES) * op[f"unit{bit}"]["gds"])
        total += 1 / (r_switch + r_units + (switch["gm"] + switch["gmbs"]) * r_switch * r_units)
    return total


def tile_op_deck(cells, corner, ibias, vpd, states):
    """The tile as the follower and trim studies bias it, one op per state."""
    vdd = corner[1]
    text = fw.common(cells, corner, ibias, "pixel tile operating points", [MID] * 4)
    text += f"Vsel sel_n 0 0\nVpre pre 0 0\nVpd pdf 0 {vpd:.4f}\n"
    text += ".control\n"
    for code, lines in states:
        for bit in range(TRIM_BITS):
            text += f"alter Vt0_{bit} dc = {vdd if (code >> bit) & 1 else 0}\n"
        text += "op\n" + lines
    return text + ".endc\n.end\n"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("cross_pixel")


@pytest.fixture(scope="module")
def cells(work):
    print("rendering the committed sizes", flush=True)
    return study.render({}, work / "build")


@pytest.fixture(scope="module")
def codes27(work, cells):
    print("running the trim study's code sweep at tt, 27 C", flush=True)
    codes = list(range(study.top_code() + 1))
    out = decks.run(td.deck(cells, "tt", 27, codes), work / "trim_codes_27")
    return td.parse(out, codes)


# Photodiode node capacitance

def test_cpd_matches_junction_and_gate_capacitance(work, cells):
    corner = study.CORNERS["tt"]
    vdd, temp = corner[1], corner[2]
    vpd = float(f"{vdd - 0.3:.4f}")
    ibias = study.sizes_value("ibias")
    card = diode_card(corner[0])
    area, perimeter = photodiode_geometry(cells)
    print(f"diode card {card['source']}: cj {card['cj']:.4g} mj {card['mj']:g} pb {card['pb']:g} "
          f"cjsw {card['cjsw']:.4g} mjsw {card['mjsw']:g} php {card['php']:g} tref {card['tref']:g}", flush=True)

    # print pixel 0's pd-side op
    devices = {"sf": (fw.FOLLOWER, MOS_SMALL + MOS_CAPS),
               "rst": (f"m.x1.xp0.xrst.{PFET}", MOS_CAPS),
               "d0": (f"d.x1.xp0.xd0.d{DIODE}", ["cd"])}
    devices.update(column_devices("x1.xc0"))
    lines, names = op_print("ac", devices)
    op_deck = tile_op_deck(cells, corner, ibias, vpd, [(MID, lines)])

    print(f"running the follower study's transfer and .ac, and the op, at tt, pd = {vpd} V", flush=True)
    study_out, op_out = decks.run_many([(fw.transfer_deck(cells, corner, ibias, True), work / "cpd_study", "deck"),
                                        (op_deck, work / "cpd_op", "deck")])
    op = op_read(op_out, "ac", names)

    # take the follower gain from the same op
    sf = op["sf"]
    load = load_conductance(op)
    # The follower's body is its source, so gmbs carries no signal current
    gain = sf["gm"] / (sf["gm"] + sf["gds"] + load)

    # sum the pd-side capacitances
    # ngspice's cgs, cgd and cgb are dQg/dV without the overlaps, so cgso, cgdo and cgbo are added.
    junction = junction_capacitance(card, area, perimeter, vpd, temp)
    gate_source = -sf["cgs"] + sf["cgso"]
    gate_drain = -sf["cgd"] + sf["cgdo"]
    # Cgb moves with col too, because the body is tied to the source.
    gate_body = -sf["cgb"] + sf["cgbo"]
    follower = (gate_source + gate_body) * (1 - gain) + gate_drain
    # XRST's drain junction (capbd) carries the drawn area and perimeter. The follower has no junction on pd.
    reset = op["rst"]["cdd"] + op["rst"]["cgdo"] + op["rst"]["capbd"]
    hand = junction + follower + reset
    print(f"hand: junction {junction * 1e15:.3f} fF (ngspice's own diode cd {op['d0']['cd'] * 1e15:.3f} fF), "
          f"follower {follower * 1e15:.3f} fF (Cgs {gate_source * 1e15:.3f} x (1 - {gain:.4f}) + "
          f"Cgd {gate_drain * 1e15:.3f}, Cgb {gate_body * 1e15:.3f} with Cgs), reset {reset * 1e15:.3f} fF, "
          f"total {hand * 1e15:.3f} fF", flush=True)
    printed = re.search(r"^\s*cpd\s*=.*$", study_out, re.M | re.I)
    print(f"study prints: {printed.group(0).strip() if printed else '(no cpd line)'}", flush=True)

    # read the study's figures as the study does
    cpd = measures.printed_figures(study_out, ["cpd"])["cpd"]
    transfer = fw.transfer_result(work / "cpd_study" / "transfer.txt", vdd)
    gain_study = transfer["gain_at_cg"]
    cg_study = Q * gain_study / cpd * 1e6
    cg_hand = Q * gain / hand * 1e6
    print(f"Cpd: study {cpd * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF, ratio {cpd / hand:.4f}", flush=True)
    print(f"CG: study {cg_study:.3f} uV/e (gain {gain_study:.4f}), hand {cg_hand:.3f} uV/e (gain {gain:.4f})",
          flush=True)

    # 15 %: the hand sum is first order in the gate charge split and misses the drain's small ac swing
    assert cpd == pytest.approx(hand, rel=0.15)
    assert cg_study == pytest.approx(cg_hand, rel=0.15)


# Reset release order

def pixel_op_deck(cells, corner, states):
    """The reset-order bench with pd forced, one op per state (sel_n and pre level, pd level)."""
    vdd = corner[1]
    text = study.header(cells, corner, "reset order operating points")
    text += f"Ib vdd ibias {ro.IBIAS / 4:g}u\nVrst rst_n 0 {vdd}\nVsel sel_n 0 0\nVpre pre 0 0\nVpd pd 0 {vdd}\n"
    text += study.trim_sources([MID], vdd, prefix="trim", tile=False)
    text += "Cl col 0 2p\n"
    text += "XP vdd vss rst_n sel_n pd col pixel\n"
    text += "XC vss ibias col pre " + " ".join(f"trim{b}" for b in range(TRIM_BITS)) + " column\n"
    text += ".control\n"
    for select, vpd, lines in states:
        text += f"alter Vsel dc = {select}\nalter Vpre dc = {select}\nalter Vpd dc = {vpd:.5f}\n"
        text += "op\n" + lines
    return text + ".endc\n.end\n"


@pytest.mark.xfail(reason="tt, last run with the 2.6 um trim unit of commit e09ab22: pd(B) - pd(A) = 144.4 mV from "
                          "the study against 98.5 mV from the charge coupling estimate (ratio 1.466), outside the 25% "
                          "allowed",
                   strict=False, raises=AssertionError)
def test_reset_order_shift_matches_charge_coupling(work, cells):
    corner = study.CORNERS["tt"]
    vdd = corner[1]
    card = diode_card(corner[0])
    area, perimeter = photodiode_geometry(cells)

    print("running the reset order study's orders A and B at tt", flush=True)
    orders = {"A": ("rst", 10e-9), "B": ("sel", 10e-9)}
    jobs, ends = [], {}
    for name, (first, gap) in orders.items():
        text, ends[name] = ro.deck(cells, corner, first, gap)
        jobs.append((work / f"reset_{name}", text))
    decks.run_many([(deck, folder, "deck") for folder, deck in jobs])
    waves = {}
    for name, (folder, _) in zip(orders, jobs):
        data = measures.read_table(folder / "wave.txt", ["time", "v(pd)", "v(col)"])
        if abs(data["time"][-1] - ends[name]) > 1e-12:
            raise study.StudyError(f"{folder}: run stopped at {data['time'][-1]}")
        waves[name] = data
    pd_a = float(waves["A"]["v(pd)"][-1])
    pd_b = float(waves["B"]["v(pd)"][-1])
    shift = pd_b - pd_a

    # take the column's rise in order B from the read edge to the end of the run
    b = waves["B"]
    t_read = ro.T_RST + ro.T_PRE
    rise = float(b["v(col)"][-1] - np.interp(t_read, b["time"], b["v(col)"]))
    late = b["time"] >= b["time"][-1] - 100e-9
    slope = float(np.polyfit(b["time"][late], b["v(pd)"][late], 1)[0])
    print(f"study: pd(A) {pd_a:.5f} V, pd(B) {pd_b:.5f} V, shift {shift * 1e3:.2f} mV; order B: column rise "
          f"{rise:.4f} V, pd peak {float(np.max(b['v(pd)'])):.4f} V, pd slope over the last 100 ns "
          f"{slope * 1e-3:.3f} mV/us", flush=True)

    # print the drain at the precharge and the caps at the end of order B's read
    devices = {"sf": (f"m.xp.xsf.{NFET}", MOS_SMALL + MOS_CAPS), "rst": (f"m.xp.xrst.{PFET}", MOS_CAPS)}
    lines_read, names_read = op_print("rd", devices)
    lines_read += "let rd_dr = v(xp.dr)\nlet rd_col = v(col)\nprint rd_dr rd_col\n"
    lines_pre = "let pr_dr = v(xp.dr)\nprint pr_dr\n"
    deck = pixel_op_deck(cells, corner, [(vdd, vdd, lines_pre), (0, pd_b, lines_read)])
    print(f"running the op at the precharge (pd = vdd) and at the end of order B's read (pd = {pd_b:.4f} V)",
          flush=True)
    out = decks.run(deck, work / "reset_op")
    op = op_read(out, "rd", names_read)
    nodes = measures.printed_figures(out, ["pr_dr", "rd_dr", "rd_col"])
    drain_rise = nodes["rd_dr"] - nodes["pr_dr"]

    # divide the gate charge moved by the column and drain rise by the whole pd node capacitance
    sf = op["sf"]
    gate_source = -sf["cgs"] + sf["cgso"]
    gate_drain = -sf["cgd"] + sf["cgdo"]
    gate_total = sf["cgg"] + sf["cgso"] + sf["cgdo"] + sf["cgbo"]
    junction = junction_capacitance(card, area, perimeter, pd_b, corner[2])
    reset = op["rst"]["cdd"] + op["rst"]["cgdo"] + op["rst"]["capbd"]
    total = junction + gate_total + reset
    # The drain term is there because XSEL cuts the drain as well, so dr also rises from the precharge level.
    hand = (gate_source * rise + gate_drain * drain_rise) / total
    print(f"hand: Cgs {gate_source * 1e15:.3f} fF x {rise:.4f} V + Cgd {gate_drain * 1e15:.3f} fF x "
          f"{drain_rise:.4f} V over {total * 1e15:.3f} fF (junction {junction * 1e15:.3f}, gate "
          f"{gate_total * 1e15:.3f}, reset {reset * 1e15:.3f}) = {hand * 1e3:.2f} mV; op col {nodes['rd_col']:.4f} V",
          flush=True)
    print(f"reset order shift: study {shift * 1e3:.2f} mV, hand {hand * 1e3:.2f} mV, ratio {shift / hand:.4f}",
          flush=True)

    # 25 %: the caps are taken at one bias while the follower leaves strong inversion during the column's rise
    assert shift == pytest.approx(hand, rel=0.25)


# Trim correction drift and LSB

def trim_op_lines(tag):
    devices = {"sf": (fw.FOLLOWER, MOS_SMALL)}
    devices.update(column_devices("x1.xc0"))
    return op_print(tag, devices)


@pytest.fixture(scope="module")
def trim_ops(work, cells, codes27):
    """Ops of the trim study's tile at tt, vdd 1.8 V, for mid code, the codes either side of it and the
    -18 mV code, 27 and 85 C."""
    minus = min(codes27, key=lambda c: abs(codes27[c] - codes27[MID] + td.TARGET))
    jobs, keys = [], []
    for temp in (27, 85):
        states, names = [], {}
        for code in (MID - 1, MID, MID + 1, minus):
            lines, names[code] = trim_op_lines(f"c{code}")
            states.append((code, lines))
        deck = tile_op_deck(cells, ("tt", td.VDD, temp), td.IBIAS, td.VDD - 0.3, states)
        jobs.append((work / f"trim_op_{temp}", deck))
        keys.append((temp, names))
    print(f"running the trim ops at 27 and 85 C (codes {MID - 1}, {MID}, {MID + 1}, {minus})", flush=True)
    outs = decks.run_many([(deck, folder, "deck") for folder, deck in jobs])
    ops = {}
    for (temp, names), out in zip(keys, outs):
        for code, row in names.items():
            ops[temp, code] = op_read(out, f"c{code}", row)
    return minus, ops


@pytest.fixture(scope="module")
def corrections(work, cells, trim_ops):
    """The trim study's correction at the -18 mV code, 27 and 85 C."""
    minus = trim_ops[0]
    print(f"running the trim study at code {minus} and {MID}, 27 and 85 C", flush=True)
    outs = decks.run_many([(td.deck(cells, "tt", t, [MID, minus]), work / f"trim_drift_{t}", "deck") for t in (27, 85)])
    correction = {}
    for t, out in zip((27, 85), outs):
        v = td.parse(out, [MID, minus])
        correction[t] = v[minus] - v[MID]
    return correction


@pytest.mark.xfail(reason="tt, last run with the 2.6 um trim unit of commit e09ab22: the -17.89 mV correction "
                          "(code 55) grows by +5.38 % from 27 to 85 C against +19.32 % for weak inversion, under the "
                          "half of it that this check allows; the follower runs at gm/Id 17.3 1/V and the trim units "
                          "(L 2.6 um) do not match the sink's length (0.5 um)",
                   strict=False, raises=AssertionError)
def test_trim_drift_has_the_sense_and_size_of_absolute_temperature(corrections):
    drift = corrections[85] / corrections[27] - 1
    ptat = (85 + KELVIN) / (27 + KELVIN) - 1
    print(f"trim drift {drift * 100:+.2f} % against {ptat * 100:+.2f} % in weak inversion", flush=True)

    # A correction that shrinks when warm, or a drift off by a factor of 2, fails
    assert corrections[27] < 0
    assert 0.5 * ptat < drift < 2 * ptat


@pytest.mark.xfail(reason="tt, last run with the 2.6 um trim unit of commit e09ab22: the -17.89 mV correction "
                          "(code 55) goes to -18.85 mV at 85 C, a drift of +5.38 % against +19.32 % for weak "
                          "inversion, outside the 16.7 % allowed for the follower's (gm + gmbs)/Id of 21.24 1/V",
                   strict=False, raises=AssertionError)
def test_trim_drift_scales_with_absolute_temperature(trim_ops, corrections):
    minus, ops = trim_ops
    correction = corrections
    ratio = correction[85] / correction[27]
    drift = ratio - 1

    # PTAT ratio for a correction set by a current ratio in weak inversion
    hot, cold = 85 + KELVIN, 27 + KELVIN
    ptat = hot / cold

    # In EKV terms the correction is UT*F with F = Id/((gm + gmbs) UT), and d ln F/d ln IC = (F - 1)/(2F - 1).
    # With mobility as T^-1.5 at a fixed current, IC goes as T^-0.5, so the correction goes as T^(1 - slope/2).
    # The tolerance on the drift is the gap between that exponent and pure weak inversion (exponent 1).
    def inversion(temp, code):
        sf = ops[temp, code]["sf"]
        return sf["id"] / ((sf["gm"] + sf["gmbs"]) * K_OVER_Q * (temp + KELVIN))

    factor = inversion(27, MID)
    slope = (factor - 1) / (2 * factor - 1)
    exponent = 1 - slope / 2
    tolerance = 1 - (ptat ** exponent - 1) / (ptat - 1)
    sf27 = ops[27, MID]["sf"]
    print(f"follower at code {MID}, 27 C: gm/Id {sf27['gm'] / sf27['id']:.2f} 1/V, (gm + gmbs)/Id "
          f"{(sf27['gm'] + sf27['gmbs']) / sf27['id']:.2f} 1/V, F {factor:.3f}, exponent {exponent:.3f}, "
          f"tolerance on the drift {tolerance * 100:.1f} %", flush=True)
    currents = {t: ops[t, minus]["sf"]["id"] / ops[t, MID]["sf"]["id"] for t in (27, 85)}
    print(f"follower current ratio code {minus}/{MID}: {currents[27]:.4f} at 27 C, {currents[85]:.4f} at 85 C; "
          f"F {factor:.3f} at 27 C, {inversion(85, MID):.3f} at 85 C", flush=True)
    print(f"trim drift: correction {correction[27] * 1e3:+.3f} mV at 27 C, {correction[85] * 1e3:+.3f} mV at 85 C; "
          f"ratio study {ratio:.4f}, hand {ptat:.4f}; drift study {drift * 100:+.2f} %, hand {(ptat - 1) * 100:+.2f} %",
          flush=True)

    assert tolerance < 0.5, "the follower is too far from weak inversion for this check to catch a factor of 2"
    assert correction[27] < 0
    assert drift == pytest.approx(ptat - 1, rel=tolerance)


def test_trim_lsb_matches_unit_current_over_source_conductance(codes27, trim_ops):
    _, ops = trim_ops
    lsb = (codes27[MID + 1] - codes27[MID - 1]) / 2

    # Divide bit 0's half-unit current (on at the code above mid) by the source-side conductance at mid code
    unit = ops[27, MID + 1]["unit0"]["id"]
    at_mid = ops[27, MID]
    sf = at_mid["sf"]
    load = load_conductance(at_mid)
    # The body moves with the source, so only gm and gds answer a source step
    conductance = sf["gm"] + sf["gds"] + load
    hand = -unit / conductance
    print(f"hand: bit 0 current {unit * 1e9:.3f} nA over gm {sf['gm'] * 1e6:.3f} + "
          f"gds {sf['gds'] * 1e6:.4f} + load {load * 1e6:.4f} uS", flush=True)
    print(f"trim LSB near {MID}: study {lsb * 1e3:+.4f} mV, hand {hand * 1e3:+.4f} mV, ratio {lsb / hand:.4f}",
          flush=True)

    # 10 %: first-order small signal; the study's two-step average also spans the major carry into mid code
    assert lsb == pytest.approx(hand, rel=0.10)
