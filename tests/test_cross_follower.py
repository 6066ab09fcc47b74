"""Cross-checks of the follower figures"""

import math
import re
import time

import numpy as np
import pytest

import first_point as fp
import follower_window as fw
from sweep_sizer import decks, geometry, measures, sizes, study
from test_cross_pixel import BIAS_FINGERS, MID, TRIM_BITS, TRIM_INSTANCES

CORNER = study.CORNERS["tt"]
VDD = CORNER[1]
C_LOAD = 2e-12
NFET = "msky130_fd_pr__nfet_01v8"
GAIN_PD = VDD - 0.3
SMALL_CHUNK_EVERY = 12
FORCED_STEP = 0.004
SETTLE_BAND = 1e-3

# The top trim bit, which mid code switches on alone, and its units
TOP_BIT = TRIM_BITS - 1
TOP_UNITS = geometry.bit_units(TOP_BIT, TRIM_INSTANCES)


def sink_gds():
    """The bias sink's output conductance, summed over its fingers."""
    return " + ".join(f"@{column_device(f'xbias{f}')}[gds]" for f in range(BIAS_FINGERS))


def column_device(instance, col=0):
    return f"m.x1.xc{col}.{instance}.{NFET}"


def follower(col):
    return f"m.x1.xp{col}.xsf.{NFET}"


def tile_bench(cells, ibias, code, pd_source, title):
    """The tile on a forced pd, selected, precharge off, one trim code on every column."""
    deck = fw.common(cells, CORNER, ibias, title, [code] * 4)
    return deck + f"Vsel sel_n 0 0\nVpre pre 0 0\nVpd pdf 0 {pd_source}\n"


def op_control(quantities):
    """An op that prints each name = expression with 12 digits."""
    text = ".control\nset numdgt=12\nop\n"
    text += "".join(f"let {name} = {expr}\n" for name, expr in quantities.items())
    text += "print " + " ".join(quantities) + "\n.endc\n.end\n"
    return text


def follower_quantities():
    return {f"sf_{key}": f"@{fw.FOLLOWER}[{key}]" for key in ("gm", "gmbs", "gds", "id")}


def time_job(label, start):
    print(f"  {label} done in {time.monotonic() - start:.1f} s", flush=True)


def test_least_gain_against_small_signal(tmp_path):
    cells = study.render({}, tmp_path / "build")
    ibias = study.sizes_value("ibias")
    start = time.monotonic()

    # Run the study's dc transfer at mid code
    study_run = (tmp_path / "transfer", fp.transfer_deck(cells, CORNER, ibias, VDD))

    # Read the follower and the sinking devices of column 0 from an op at the same pd
    units = [column_device(f"xu{TOP_BIT}_{u}") for u in range(TOP_UNITS)]
    quantities = follower_quantities()
    quantities.update({"sink_gds": sink_gds(),
                       "sw_gm": f"@{column_device(f'xsw{TOP_BIT}')}[gm]",
                       "sw_gmbs": f"@{column_device(f'xsw{TOP_BIT}')}[gmbs]",
                       "sw_gds": f"@{column_device(f'xsw{TOP_BIT}')}[gds]",
                       "vcol": "v(col0)"})
    quantities.update({f"unit{u}_gds": f"@{name}[gds]" for u, name in enumerate(units)})
    second = (tmp_path / "op", tile_bench(cells, ibias, MID, f"{GAIN_PD:.4f}", "gain op")
              + op_control(quantities))
    print(f"running the transfer and the op at pd = {GAIN_PD:.3f} V", flush=True)
    _, out = decks.run_many([(deck, folder, "deck") for folder, deck in [study_run, second]])
    time_job("transfer and op", start)

    # Take the study's gradient at the point
    data = measures.read_table(study_run[0] / "transfer.txt", ["v-sweep", "v(col0)"])
    measure = measures.transfer_measure(data["v-sweep"], data["v(col0)"])
    gain_study = float(np.interp(GAIN_PD, data["v-sweep"], measure["gain"]))

    # Sum the conductances at col0
    q = measures.printed_figures(out, list(quantities))
    r_units = 1 / sum(q[f"unit{u}_gds"] for u in range(TOP_UNITS))
    r_switch = 1 / q["sw_gds"]
    # The on switch cascodes the units of the top bit with its gm + gmbs
    g_trim = 1 / (r_switch + r_units + (q["sw_gm"] + q["sw_gmbs"]) * r_switch * r_units)
    g_load = q["sink_gds"] + g_trim
    # The follower's body is its source, so gmbs carries no signal current
    gain_hand = q["sf_gm"] / (q["sf_gm"] + q["sf_gds"] + g_load)

    print(f"gain at pd {GAIN_PD:.3f} V: transfer gradient {gain_study:.4f}, "
          f"gm/(gm+gds+gload) {gain_hand:.4f} (gm {q['sf_gm'] * 1e6:.2f} uS, gmbs "
          f"{q['sf_gmbs'] * 1e6:.2f} uS, gds {q['sf_gds'] * 1e6:.3f} uS, sink {q['sink_gds'] * 1e6:.3f} uS, "
          f"trim {g_trim * 1e6:.3f} uS)", flush=True)
    # Both sides use one small-signal model. The hand formula leaves out the select's
    # degeneration and the gradient is a central difference over 4 mV, so 2% is allowed;
    # that still catches gmbs counted as if the body were on vss, which moves the gain by more than 10%.
    assert gain_study == pytest.approx(gain_hand, rel=0.02)


def ac_gain_deck(cells, ibias, points):
    deck = tile_bench(cells, ibias, MID, "0 ac 1", "ac gain per dc point")
    deck += ".control\n"
    for vpd in points:
        deck += f"alter Vpd dc = {vpd:.4f}\nac lin 1 1 1\n"
        deck += "".join(f"let g{c} = real(v(col{c}))\nlet s{c} = @{follower(c)}[vgs]\n" for c in range(4))
        deck += f"echo point {vpd:.4f} " + " ".join(f"$&g{c}" for c in range(4))
        deck += " " + " ".join(f"$&s{c}" for c in range(4)) + "\ndestroy\n"
    deck += ".endc\n.end\n"
    return deck


def test_swing_against_ac_gain(tmp_path):
    cells = study.render({}, tmp_path / "build")
    ibias = study.sizes_value("ibias")
    start = time.monotonic()

    # Split the ac points so that two large runs go beside the dc transfer and a small one follows it
    count = round(VDD / fw.STEP) + 1
    points = [k * fw.STEP for k in range(count)]
    small = points[::SMALL_CHUNK_EVERY]
    rest = [point for k, point in enumerate(points) if k % SMALL_CHUNK_EVERY]
    chunks = [rest[0::2], rest[1::2], small]
    jobs = [(tmp_path / "transfer", fp.transfer_deck(cells, CORNER, ibias, VDD))]
    jobs += [(tmp_path / f"ac{k}", ac_gain_deck(cells, ibias, chunk)) for k, chunk in enumerate(chunks)]
    print(f"running the dc transfer and {count} ac points in {len(chunks)} runs", flush=True)
    outs = decks.run_many([(deck, folder, "deck") for folder, deck in jobs])
    time_job("transfer and ac points", start)

    # Read the first point's swing, worst column, and column 0's edges
    swing_study = fp.transfer_result(jobs[0][0] / "transfer.txt")["swing"]
    data = measures.read_table(jobs[0][0] / "transfer.txt", ["v-sweep", "v(col0)"])
    edges_study = measures.transfer_measure(data["v-sweep"], data["v(col0)"])

    # Parse the ac gain and the column level (vpd - vgs) of every point
    number = r"([-+0-9.eE]+)"
    rows = []
    for out in outs[1:]:
        rows += [[float(x) for x in row]
                 for row in re.findall(rf"^point {number}" + rf" {number}" * 8 + r"\s*$", out, re.M)]
    if len(rows) != count:
        raise study.StudyError(f"{len(rows)} ac points parsed, {count} run")
    rows = np.array(sorted(rows))
    vpd = rows[:, 0]

    # Apply the widest-span rule to the ac gains of each column
    spans = []
    for c in range(4):
        gain = rows[:, 1 + c]
        vcol = vpd - rows[:, 5 + c]
        spans.append(measures.widest_span(vcol, gain >= 0.95 * np.max(gain)))
    swing_ac = min(span for span, _, _ in spans)
    _, lo, hi = spans[0]

    print(f"swing: dc transfer {swing_study:.4f} V (col0 pd {edges_study['pd_lo']:.3f}-"
          f"{edges_study['pd_hi']:.3f} V), ac gains {swing_ac:.4f} V (col0 pd {vpd[lo]:.3f}-{vpd[hi]:.3f} V)",
          flush=True)
    # An edge found on the gradient and on the exact gain may differ by a step or two
    # at each end; three dc steps of pd (about 5 mV of column) is far below a factor of 2.
    step = 3 * fw.STEP
    assert swing_study == pytest.approx(swing_ac, abs=step * edges_study["peak"])
    assert edges_study["pd_lo"] == pytest.approx(vpd[lo], abs=step)
    assert edges_study["pd_hi"] == pytest.approx(vpd[hi], abs=step)


def test_settling_against_slew_and_tail(tmp_path):
    cells = study.render({}, tmp_path / "build")
    ibias = study.sizes_value("ibias")
    start = time.monotonic()

    # Run the study's rising read edge at trim code 0
    study_run = (tmp_path / "settle", fw.settle_deck(cells, CORNER, ibias))

    # Run an op at the read level and a sweep of col0 forced by a source
    quantities = follower_quantities()
    quantities.update({"sink_gds": sink_gds(), "vcol": "v(col0)"})
    op = (tmp_path / "op", tile_bench(cells, ibias, 0, f"{VDD}", "read level op") + op_control(quantities))
    forced = tile_bench(cells, ibias, 0, f"{VDD}", "forced column") + "Vforce col0 0 0\n"
    forced += f".control\nset wr_singlescale\nset wr_vecnames\ndc Vforce 0 1.2 {FORCED_STEP}\n"
    forced += "let inet = i(vforce)\nwrdata forced.txt inet\n.endc\n.end\n"
    sweep = (tmp_path / "forced", forced)
    print("running the settling transient, the read level op and the forced column", flush=True)
    _, out, _ = decks.run_many([(deck, folder, "deck") for folder, deck in [study_run, op, sweep]])
    time_job("settling runs", start)

    settle_study = fw.settle_time(study_run[0] / "settle.txt")

    # Check that the precharge leaves col0 at vss, where the slew starts
    wave = measures.read_table(study_run[0] / "settle.txt", ["time", "v(col0)"])
    v_edge = float(np.interp(fw.T_EDGE, wave["time"], wave["v(col0)"]))
    assert abs(v_edge) < 10e-3

    # Take the tail time constant from the op
    q = measures.printed_figures(out, list(quantities))
    g_total = q["sf_gm"] + q["sf_gds"] + q["sink_gds"]
    tau = C_LOAD / g_total

    # Find the read level on the forced sweep; i(vforce) is the net current into col0 and C_load
    data = measures.read_table(sweep[0] / "forced.txt", ["v-sweep", "inet"])
    vcol, inet = data["v-sweep"], data["inet"]
    if not inet[0] > 0 or not inet[-1] < 0:
        raise study.StudyError(f"forced column current {inet[0]:.3g} .. {inet[-1]:.3g} A does not cross zero")
    k = int(np.nonzero(inet <= 0)[0][0])
    final = vcol[k - 1] + (vcol[k] - vcol[k - 1]) * inet[k - 1] / (inet[k - 1] - inet[k])
    assert final == pytest.approx(q["vcol"], abs=2e-3)

    # Take the tail to start where the net current has fallen to the follower's final current
    n = int(np.nonzero(inet <= q["sf_id"])[0][0])
    if n == 0:
        raise study.StudyError(f"forced column current at vss {inet[0]:.3g} A is below the final current")
    v_start = vcol[n - 1] + (vcol[n] - vcol[n - 1]) * (inet[n - 1] - q["sf_id"]) / (inet[n - 1] - inet[n])

    # Integrate C dV / I up to the start on a grid finer than the sweep
    grid = np.linspace(0, v_start, 4001)
    t_slew = float(np.trapezoid(C_LOAD / np.interp(grid, vcol, inet), grid))

    # Add the linear tail from the start to the 1 mV band
    step = q["vcol"] - v_start
    t_tail = tau * math.log(step / SETTLE_BAND)
    estimate = (t_slew + t_tail) * 1e9

    print(f"settling at code 0: transient {settle_study:.0f} ns, estimate {estimate:.0f} ns "
          f"(col0 {v_edge * 1e3:.2f} mV at the edge, slew 0 to {v_start:.3f} V {t_slew * 1e9:.0f} ns "
          f"from {inet[0] * 1e6:.1f} uA at col 0 V, "
          f"tail {t_tail * 1e9:.0f} ns = tau {tau * 1e9:.1f} ns x ln({step * 1e3:.1f} mV / 1 mV); "
          f"read level {q['vcol']:.4f} V, Id {q['sf_id'] * 1e6:.3f} uA)", flush=True)
    # In weak inversion a linear tail from that start over-counts the exponential approach
    # by about 10%, and device capacitance on col is left out, so the estimate is held to 30%.
    assert settle_study == pytest.approx(estimate, rel=0.30)


def test_read_current_against_lone_devices(tmp_path):
    cells = study.render({}, tmp_path / "build")
    ibias = study.sizes_value("ibias")
    start = time.monotonic()

    # Run the study's read current at the top code with pd at vdd
    print("running the read current", flush=True)
    out = decks.run(fp.supply_deck(cells, CORNER, ibias), tmp_path / "supply")
    read = measures.printed_figures(out, ["itotal", "vread"])
    column_study = (read["itotal"] - ibias * 1e-6) / 4
    time_job("read current", start)

    # Mirror a lone reference quarter into one sink, one unit and one half unit, each with its switch
    size = {key: study.sizes_value(key) for key in (
        "reference_w", "reference_l", "bias_w", "bias_l", "trim_unit_w", "trim_unit_l", "trim_lsb_l",
        "trim_switch_w", "trim_switch_l")}
    deck = study.header(cells, CORNER, "lone mirror devices")
    deck += f"Iref vdd gate {ibias / 4}u\n"
    # Give the reference and the sink in fingers, as the layout draws them and the models bin them
    folds = geometry.folds(sizes.flatten(sizes.load(study.SIZES)))
    fingers, width = folds["reference"]
    deck += "".join(f"XREF{f} gate gate 0 0 sky130_fd_pr__nfet_01v8 w={width:.4g} l={size['reference_l']}\n"
                    for f in range(fingers))
    deck += f"Vsink dsink 0 {read['vread']}\n"
    fingers, width = folds["bias"]
    deck += "".join(f"XBIAS{f} dsink gate 0 0 sky130_fd_pr__nfet_01v8 w={width:.4g} l={size['bias_l']}\n"
                    for f in range(fingers))
    for name, length in (("unit", "trim_unit_l"), ("lsb", "trim_lsb_l")):
        deck += f"V{name} d{name} 0 {read['vread']}\n"
        deck += (f"XSW{name} d{name} vdd tail{name} 0 sky130_fd_pr__nfet_01v8 "
                 f"w={size['trim_switch_w']} l={size['trim_switch_l']}\n")
        deck += f"X{name} tail{name} gate 0 0 sky130_fd_pr__nfet_01v8 w={size['trim_unit_w']} l={size[length]}\n"
    deck += op_control({"isink": "-i(vsink)", "iunit": "-i(vunit)", "ilsb": "-i(vlsb)"})
    start = time.monotonic()
    print(f"running the lone devices at drain {read['vread']:.4f} V", flush=True)
    q = measures.printed_figures(decks.run(deck, tmp_path / "lone"), ["isink", "iunit", "ilsb"])
    time_job("lone devices", start)
    units = sum(geometry.bit_units(bit, TRIM_INSTANCES) for bit in range(1, TRIM_BITS))
    column_lone = q["isink"] + units * q["iunit"] + TRIM_INSTANCES * q["ilsb"]

    ratio = (size["trim_unit_w"] / size["trim_unit_l"]) / (size["bias_w"] / size["bias_l"])
    print(f"read current: tile {column_study * 1e6:.4f} uA, lone devices {column_lone * 1e6:.4f} uA "
          f"(sink {q['isink'] * 1e9:.1f} nA, {units} units of {q['iunit'] * 1e9:.2f} nA, half unit "
          f"{q['ilsb'] * 1e9:.2f} nA, a unit {q['iunit'] / q['isink']:.3f} of the sink against {ratio:.3f} by W/L)",
          flush=True)
    # One model on both sides. The lone switch carries one unit's current, where the switch of
    # the top bit carries half the units, so the tile's wider bits sit lower and carry a little less; 3% allows
    # for that and still catches a factor of 2 or a wrong mirror ratio.
    assert column_study == pytest.approx(column_lone, rel=0.03)


def test_gm_id_against_lone_follower(tmp_path):
    cells = study.render({}, tmp_path / "build")
    ibias = study.sizes_value("ibias")
    start = time.monotonic()

    # Run the study's transfer for gm/Id of pixel 0's follower at mid swing
    study_deck = fw.transfer_deck(cells, CORNER, ibias, False)
    print("running the follower window transfer", flush=True)
    decks.run(study_deck, tmp_path / "transfer")
    result = fw.transfer_result(tmp_path / "transfer" / "transfer.txt", VDD)
    time_job("transfer", start)

    # Rerun the study's deck as an op at the mid-swing pd for the terminal voltages
    op_deck = study_deck[:study_deck.index(".control")]
    quantities = {"vg": "v(pdf)", "vd": "v(x1.xp0.dr)", "vs": "v(col0)"}
    quantities.update(follower_quantities())
    op_deck += f".control\nset numdgt=12\nalter Vpd dc = {result['pd_mid']:.6f}\nop\n"
    op_deck += "".join(f"let {name} = {expr}\n" for name, expr in quantities.items())
    op_deck += "print " + " ".join(quantities) + "\n.endc\n.end\n"
    start = time.monotonic()
    print(f"running the op at pd {result['pd_mid']:.3f} V", flush=True)
    q = measures.printed_figures(decks.run(op_deck, tmp_path / "op"), list(quantities))
    time_job("op", start)
    assert q["sf_id"] == pytest.approx(result["id_mid"], rel=1e-3)

    # Step the gate of a lone follower by 1 mV either side
    lines = [x for x in (cells / "pixel.spice").read_text().splitlines() if x.startswith("XSF ")]
    if len(lines) != 1:
        raise study.StudyError(f"{len(lines)} XSF lines in the rendered pixel")
    size = " ".join(lines[0].split()[6:])
    delta = 1e-3
    deck = study.header(cells, CORNER, "lone follower")
    deck += f"Vd d 0 {q['vd']}\nVg g 0 {q['vg']}\nVs s 0 {q['vs']}\n"
    deck += f"XM d g s s sky130_fd_pr__nfet_01v8 {size}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"dc Vg {q['vg'] - delta:.9f} {q['vg'] + delta * 1.5:.9f} {delta:.9f}\n"
    deck += "let idrain = -i(vd)\nwrdata lone.txt idrain\n.endc\n.end\n"
    start = time.monotonic()
    print(f"running the lone follower ({size}) at vg {q['vg']:.4f} vd {q['vd']:.4f} vs {q['vs']:.4f} V",
          flush=True)
    decks.run(deck, tmp_path / "lone")
    time_job("lone follower", start)

    # Take gm/Id from the central difference
    data = measures.read_table(tmp_path / "lone" / "lone.txt", ["v-sweep", "idrain"])
    if len(data["idrain"]) < 3:
        raise study.StudyError(f"lone follower sweep has {len(data['idrain'])} points")
    i_minus, i_mid, i_plus = data["idrain"][:3]
    v_minus, _, v_plus = data["v-sweep"][:3]
    gm_id_lone = (i_plus - i_minus) / (v_plus - v_minus) / i_mid

    print(f"gm/Id at pd {result['pd_mid']:.3f} V: study {result['gm_id']:.3f} 1/V, lone follower "
          f"{gm_id_lone:.3f} 1/V (Id study {result['id_mid'] * 1e6:.4f} uA, lone {i_mid * 1e6:.4f} uA)",
          flush=True)
    # One model at one bias point; the central difference over 2 mV errs by well under
    # 0.1%, so 2% catches a wrong device, a wrong terminal or a factor of 2.
    assert result["gm_id"] == pytest.approx(gm_id_lone, rel=0.02)
