# Cross-checks of the isolated-body pixel
import re
import tomllib
from pathlib import Path

import pytest

from sweep_sizer import decks, geometry, magic, measures, render, sizes, study
from test_cross_pixel import DIODE, MOS_CAPS, NFET, PFET, Q, diode_card, junction_capacitance, op_print, op_read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizes"
NODE_BENCH = ROOT / "benches" / "pd_node.sp"
CORNER = decks.corners()["tt"]
VPD = 1.5
JUNCTION_KEYS = ["cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
                 "tnom", "tcj", "tpb", "tcjsw", "tpbsw", "tcjswg", "tpbswg"]
POINTS = {"committed": (ROOT / "sizes" / "pixel_tile.toml", "col"), "first": (CASES / "first_point.toml", "vss")}


def render_point(sizes_file, body, build):
    """Render a sizes file, with the follower's body moved to vss for the first point.

    The first point's follower is wider than the isolated p-well holds, so its values are
    rendered without the layout's bounds."""
    values = sizes.flatten(tomllib.loads(Path(sizes_file).read_text()))
    render.render_netlists(values, ROOT / "cells", build / "cells")
    render.write_atomic(build / "benches" / "operating.spice", render.operating_text(values, sizes_file))
    pixel = build / "cells" / "pixel.spice"
    text, count = re.subn(r"^XSF dr pd col col ", f"XSF dr pd col {body} ", pixel.read_text(), flags=re.M)
    if count != 1:
        raise study.StudyError(f"{pixel}: {count} follower lines")
    pixel.write_text(text)
    return values


def node_deck(build, control=None):
    text = decks.deck_text(NODE_BENCH, CORNER, decks.schematic_cells(build), {"vpd": VPD}, build)
    if control is None:
        return text
    replaced, count = re.subn(r"(?ms)^\.control$.*?^\.endc$", lambda _: control.strip(), text)
    if count != 1:
        raise decks.RunError(f"{count} control blocks in {NODE_BENCH}")
    return replaced


def showmod_values(out, keys):
    """Model parameters from ngspice's showmod listing."""
    found = {}
    for key in keys:
        match = re.search(rf"^\s*{key}\s+(\S+)\s*$", out, re.M)
        if not match:
            raise study.StudyError(f"showmod printed no {key}")
        found[key] = float(match.group(1))
    return found


def reset_junction(model, device, reverse, temp):
    """The reset PMOS's drain junction by BSIM4's formula (perimeter mode 1) from its model parameters."""
    dt = temp + 273.15 - model["tnom"]
    width, area, perimeter = device["w"], device["ad"], device["pd"]
    parts = [
        (model["cjs"] * (1 + model["tcj"] * dt), model["pbs"] - model["tpb"] * dt, model["mjs"], area),
        (model["cjsws"] * (1 + model["tcjsw"] * dt), model["pbsws"] - model["tpbsw"] * dt, model["mjsws"],
         perimeter - width),
        (model["cjswgs"] * (1 + model["tcjswg"] * dt), model["pbswgs"] - model["tpbswg"] * dt, model["mjswgs"],
         width),
    ]
    return sum(c * size * (1 + reverse / pb) ** -m for c, pb, m, size in parts)


@pytest.fixture(scope="module")
def nodes(tmp_path_factory):
    work = tmp_path_factory.mktemp("cross_isolated")
    found = {}
    for name, (sizes_file, body) in POINTS.items():
        build = work / name
        values = render_point(sizes_file, body, build)
        print(f"running the pd node bench and its op for the {name} point (body on {body})", flush=True)
        out = decks.run(node_deck(build), build / "node", "pd_node")
        bench = measures.printed_figures(out, ["pd_capacitance_ff", "pd_follower_gain", "pd_conversion_gain", "col_conversion_gain"])
        follower = f"m.xtile.xp0.xsf.{NFET}"
        reset = f"m.xtile.xp0.xrst.{PFET}"
        lines, names = op_print("n", {"sf": (follower, MOS_CAPS), "rst": (reset, ["cgdo", "capbd", "w", "ad", "pd"]),
                                      "d0": (f"d.xtile.xp0.xd0.d{DIODE}", ["cd"])})
        control = (f".control\nset numdgt=12\nop\n{lines}let node_pd = v(pd0)\nprint node_pd\nshowmod {reset} : {' '.join(JUNCTION_KEYS)}\n.endc")
        op_out = decks.run(node_deck(build, control), build / "op", "op")
        found[name] = {"body": body, "values": values, "bench": bench, "op": op_read(op_out, "n", names),
                       "reset_model": showmod_values(op_out, JUNCTION_KEYS),
                       "vpd": measures.printed_figures(op_out, ["node_pd"])["node_pd"]}
    return found


@pytest.mark.parametrize("name", list(POINTS))
def test_node_capacitance_against_junctions_and_gate(nodes, name):
    node = nodes[name]
    op, bench, values = node["op"], node["bench"], node["values"]
    temp, vdd, vpd = CORNER.temp, CORNER.vdd, node["vpd"]

    # Junctions of the photodiode and the reset drain by hand
    diode = junction_capacitance(diode_card(CORNER.process), values["photodiode_area"], values["photodiode_perim"],
                                 vpd, temp)
    reset = reset_junction(node["reset_model"], op["rst"], vdd - vpd, temp) + op["rst"]["cgdo"]

    # Follower gate: the part on col moves with it, so it counts by (1 - gain)
    sf = op["sf"]
    gate_source = -sf["cgs"] + sf["cgso"]
    gate_drain = -sf["cgd"] + sf["cgdo"]
    gate_body = -sf["cgb"] + sf["cgbo"]
    gain = bench["pd_follower_gain"]
    on_col = gate_source + (gate_body if node["body"] == "col" else 0.0)
    fixed = gate_drain + (gate_body if node["body"] == "vss" else 0.0)
    follower = on_col * (1 - gain) + fixed
    hand = diode + reset + follower
    simulated = bench["pd_capacitance_ff"] * 1e-15
    conversion_hand = Q / hand * 1e6
    assert vpd == pytest.approx(VPD, abs=0.02)
    print(f"{name} point at pd = {vpd:.4f} V: bench {simulated * 1e15:.3f} fF, {bench['pd_conversion_gain']:.3f} uV/e at pd, "
          f"{bench['col_conversion_gain']:.3f} uV/e at col (gain {gain:.4f}); hand {hand * 1e15:.3f} fF = diode "
          f"{diode * 1e15:.3f} (ngspice's cd {op['d0']['cd'] * 1e15:.3f}) + reset drain {reset * 1e15:.3f} "
          f"(capbd {op['rst']['capbd'] * 1e15:.3f} + cgdo) + follower {follower * 1e15:.3f} (on col "
          f"{on_col * 1e15:.3f} x (1 - gain) + fixed {fixed * 1e15:.3f}); {conversion_hand:.3f} uV/e", flush=True)

    # 5%: the hand sum takes the follower's gate charge split from BSIM4 and leaves out its drain's swing
    assert simulated == pytest.approx(hand, rel=0.05)
    assert bench["pd_conversion_gain"] == pytest.approx(conversion_hand, rel=0.05)
    assert bench["col_conversion_gain"] == pytest.approx(bench["pd_conversion_gain"] * gain, rel=1e-6)


def test_reset_junction_formula_against_capbd(nodes):
    node = nodes["committed"]
    hand = reset_junction(node["reset_model"], node["op"]["rst"], CORNER.vdd - node["vpd"], CORNER.temp)
    print(f"reset drain junction: hand {hand * 1e18:.2f} aF, BSIM4's capbd {node['op']['rst']['capbd'] * 1e18:.2f} aF")
    assert hand == pytest.approx(node["op"]["rst"]["capbd"], rel=0.02)


# Column line

COL_NODE_BENCH = ROOT / "benches" / "col_node.sp"
HOLE_KEYS = ["cj", "mj", "pb", "cjsw", "mjsw", "php", "tnom", "cta", "ctp", "tpb", "tphp"]
def spice_number(text):
    """A SPICE value with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.lower())
    if not match:
        raise study.StudyError(f"not a SPICE number: {text!r}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def magic_pixel(build):
    """The committed pixel drawn and extracted by Magic with its wiring capacitance, as the subcircuit pixel."""
    result, gds = magic.draw(build / "sizes.tcl", "pixel", build)
    if result.returncode != 0:
        raise study.StudyError(f"the pixel did not draw: {result.stdout[-500:]}")
    raw = build / "pixel_magic.spice"
    magic.extract(gds, "pixel", build, netlist=raw, capacitance=True)
    text = raw.read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+pixel\s+(.*)$", text, re.M)
    if not header:
        raise study.StudyError(f"{raw}: no .subckt pixel")
    ports = header.group(1).split()
    if sorted(ports) != sorted(["vdd", "vss", "rst_n", "sel_n", "pd", "col"]):
        raise study.StudyError(f"{raw}: ports {ports}")
    text = text.replace(header.group(0), f".subckt pixel_magic {' '.join(ports)}")
    text += f"\n.subckt pixel vdd vss rst_n sel_n pd col\nXmagic {' '.join(ports)} pixel_magic\n.ends pixel\n"
    wrapped = build / "cells" / "pixel_extracted.spice"
    wrapped.write_text(text)
    couplings = sum(spice_number(line.split()[3]) for line in text.splitlines()
                    if re.match(r"^C\S*\s", line) and "col" in line.split()[1:3])
    return wrapped, couplings


def col_node(build, cells, vpd):
    text = decks.deck_text(COL_NODE_BENCH, CORNER, cells, {"vpd": vpd}, build)
    out = decks.run(text, build / f"col_node_{Path(cells[0]).stem}_{vpd}", "col_node")
    return out, measures.printed_figures(out, ["col_capacitance_ff", "column_capacitance_ff", "hole_junction_ff"])


def test_col_capacitance_against_magic_couplings_and_hole_junction(tmp_path):
    build = tmp_path / "build"
    values = sizes.flatten(sizes.load(ROOT / "sizes" / "pixel_tile.toml"))
    render.render_all(ROOT / "sizes" / "pixel_tile.toml", ROOT / "cells", build)
    area, perimeter = geometry.hole(values["follower_l"])
    print("drawing and extracting the pixel with Magic", flush=True)
    extracted, couplings = magic_pixel(build)
    schematic_cells = decks.schematic_cells(build)
    extracted_cells = [extracted] + schematic_cells[1:]

    # Run the bench on the schematic pixel and on Magic's, at a dark pd
    print("running the col node bench on both pixels", flush=True)
    out, schematic = col_node(build, schematic_cells, 1.8)
    _, magic = col_node(build, extracted_cells, 1.8)
    hand = schematic["col_capacitance_ff"] + couplings * 1e15
    print(f"unselected pixel on col: Magic's pixel {magic['col_capacitance_ff']:.3f} fF, schematic pixel "
          f"{schematic['col_capacitance_ff']:.3f} fF + Magic's couplings on col {couplings * 1e15:.3f} fF = "
          f"{hand:.3f} fF", flush=True)
    assert magic["col_capacitance_ff"] == pytest.approx(hand, rel=0.05)

    # The hole's junction by the kit's diode model against the same model by hand
    model = showmod_values(out, HOLE_KEYS)
    reverse = CORNER.vdd - 1.0
    dt = CORNER.temp - model["tnom"]
    bottom = model["cj"] * (1 + model["cta"] * dt) * area * (1 + reverse / (model["pb"] - model["tpb"] * dt)) ** -model["mj"]
    side = (model["cjsw"] * (1 + model["ctp"] * dt) * perimeter
            * (1 + reverse / (model["php"] - model["tphp"] * dt)) ** -model["mjsw"])
    junction = (bottom + side) * 1e15
    print(f"hole {area:.3f} um2, {perimeter:.3f} um at {reverse:.2f} V reverse: kit model {schematic['hole_junction_ff']:.3f} "
          f"fF, hand {junction:.3f} fF (bottom {bottom * 1e15:.3f}, side {side * 1e15:.3f})", flush=True)
    assert schematic["hole_junction_ff"] == pytest.approx(junction, rel=0.02)
