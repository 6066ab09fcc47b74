# Cross-checks of the isolated-body pixel
import re
import tomllib
from pathlib import Path

import pytest

import spicebench as sb
from sweep_sizer import decks, render, sizes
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
        raise sb.StudyError(f"{pixel}: {count} follower lines")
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
            raise sb.StudyError(f"showmod printed no {key}")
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
        bench = sb.values(out, ["pd_capacitance_ff", "pd_follower_gain", "pd_conversion_gain", "col_conversion_gain"])
        follower = f"m.xtile.xp0.xsf.{NFET}"
        reset = f"m.xtile.xp0.xrst.{PFET}"
        lines, names = op_print("n", {"sf": (follower, MOS_CAPS), "rst": (reset, ["cgdo", "capbd", "w", "ad", "pd"]),
                                      "d0": (f"d.xtile.xp0.xd0.d{DIODE}", ["cd"])})
        control = (f".control\nset numdgt=12\nop\n{lines}let node_pd = v(pd0)\nprint node_pd\nshowmod {reset} : {' '.join(JUNCTION_KEYS)}\n.endc")
        op_out = decks.run(node_deck(build, control), build / "op", "op")
        found[name] = {"body": body, "values": values, "bench": bench, "op": op_read(op_out, "n", names),
                       "reset_model": showmod_values(op_out, JUNCTION_KEYS),
                       "vpd": sb.values(op_out, ["node_pd"])["node_pd"]}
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
