"""Model bin check tests"""

from pathlib import Path

import pytest

from sweep_sizer import bins, render, sizes

ROOT = Path(__file__).parent.parent
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DEVICES = (NFET, PFET)

# Made-up bins in um with a length gap (0.5 to 1.0) and, at l 1 to 4, a width gap (1 to 2)
GAPPED_BINS = [
    (0.15, 0.5, 0.42, 1.0),
    (0.15, 0.5, 1.0, 5.0),
    (1.0, 4.0, 0.42, 1.0),
    (1.0, 4.0, 2.0, 5.0),
]


@pytest.fixture(autouse=True)
def fresh_cache():
    bins.clear_cache()
    yield
    bins.clear_cache()


def model_block(name, polarity, edges):
    lmin, lmax, wmin, wmax = (edge * 1e-6 for edge in edges)
    return [
        f".model {name} {polarity}",
        f"+ level = 54 lmin = {lmin:.6g} lmax = {lmax:.6g} wmin = {wmin:.6g}",
        f"+ wmax = {wmax:.6g} version = 4.5",
        "+ toxe = 4.148E-9 rdswmin = 0",
    ]


def subcircuit(device, model, polarity, edges_list):
    lines = [
        f".subckt  {device}  d g s b  mult=1",
        "+ ",
        ".param  l = 1 w = 1 nf = 1",
        f"M{device}  d g s b {model} l = {{l}} w = {{w}} nf = {{nf}}",
        "* + deltox = 0",
        "+ delvto = 0",
    ]
    for index, edges in enumerate(edges_list, start=1):
        lines += model_block(f"{model}.{index}", polarity, edges)
    lines.append(f".ends {device}")
    return lines


def write_models(root, nfet_bins, pfet_bins=None, extra=()):
    """A made-up models file under root in the kit's layout."""
    lines = ["* made-up models for the bin check tests"]
    lines += subcircuit(NFET, "nshort_model", "nmos", nfet_bins)
    if pfet_bins is not None:
        lines += subcircuit(PFET, "pshort_model", "pmos", pfet_bins)
    lines += list(extra)
    path = Path(root) / bins.MODELS_FILE
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def limits(device):
    found = bins.bins(device)
    return (
        min(edges[0] for edges in found),
        max(edges[1] for edges in found),
        min(edges[2] for edges in found),
        max(edges[3] for edges in found),
    )


def instance(device, w, l):
    return f"XM1 d g s b {device} w={w} l={l}\n"


# Kit bins

def test_rendered_cells_pass(tmp_path):
    print("rendering sizes/pixel_tile.toml and checking every transistor")
    values = sizes.flatten(sizes.load(ROOT / "sizes" / "pixel_tile.toml"))
    written = render.render_netlists(values, ROOT / "cells", tmp_path)
    expected = 0
    checked = 0
    for path in written:
        text = path.read_text()
        expected += sum(
            1 for line in text.splitlines() if line[:1] in "xX" and any(device in line.split() for device in DEVICES)
        )
        checked += bins.check_netlist(text, path.name)
    print(f"  {checked} transistors checked in {len(written)} cells")
    assert expected > 0
    assert checked == expected


@pytest.mark.parametrize("device", DEVICES)
def test_kit_limits(device):
    print(f"reading the kit's bins of {device}")
    found = bins.bins(device)
    print(f"  {len(found)} bins, (lmin, lmax, wmin, wmax) = {limits(device)} um")
    assert len(found) == 48
    assert limits(device) == (0.15, 20.2, 0.42, 1010.0)


@pytest.mark.parametrize("device", DEVICES)
def test_kit_bins_have_no_gaps(device):
    print(f"holding every cell of the {device} bin grid against the bins")
    found = bins.bins(device)
    lengths = sorted({edge for edges in found for edge in edges[:2]})
    widths = sorted({edge for edges in found for edge in edges[2:]})
    for l_low, l_high in zip(lengths, lengths[1:]):
        for w_low, w_high in zip(widths, widths[1:]):
            l = (l_low + l_high) / 2
            w = (w_low + w_high) / 2
            assert any(lmin <= l <= lmax and wmin <= w <= wmax for lmin, lmax, wmin, wmax in found), (l, w)
            bins.check_instance(device, w, l)

    # Check each inner edge too, where two bins meet
    for l in lengths:
        for w in widths:
            bins.check_instance(device, w, l)
    print(f"  {len(lengths) - 1} x {len(widths) - 1} cells covered, no gaps")


@pytest.mark.parametrize("device", DEVICES)
def test_width_edges(device):
    least_l, most_l, least_w, most_w = limits(device)
    print(f"{device} widths at and past {least_w} and {most_w} um")
    bins.check_instance(device, least_w, least_l)
    bins.check_instance(device, most_w, least_l)

    # Accept ngspice's 1 nm margin
    bins.check_instance(device, least_w - 0.0005, least_l)
    bins.check_instance(device, most_w + 0.0005, least_l)

    with pytest.raises(bins.BinError, match=rf"{device} w=0.418 l=0.15 um .*least w 0.42 um"):
        bins.check_instance(device, least_w - 0.002, least_l)
    with pytest.raises(bins.BinError, match=r"greatest w 1010 um"):
        bins.check_instance(device, most_w + 0.002, least_l)


@pytest.mark.parametrize("device", DEVICES)
def test_length_edges(device):
    least_l, most_l, least_w, most_w = limits(device)
    print(f"{device} lengths at and past {least_l} and {most_l} um")
    bins.check_instance(device, least_w, least_l)
    bins.check_instance(device, least_w, most_l)
    bins.check_instance(device, least_w, least_l - 0.0005)
    bins.check_instance(device, least_w, most_l + 0.0005)
    with pytest.raises(bins.BinError, match=r"least l 0.15 um"):
        bins.check_instance(device, least_w, least_l - 0.002)
    with pytest.raises(bins.BinError, match=r"greatest l 20.2 um"):
        bins.check_instance(device, least_w, most_l + 0.002)


def test_both_edges_named():
    print("a transistor past the least width and the greatest length")
    with pytest.raises(bins.BinError, match=r"greatest l 20.2 um, least w 0.42 um"):
        bins.check_instance(NFET, 0.3, 25)


def test_unknown_device():
    print("an unknown device name")
    with pytest.raises(bins.BinError, match="unknown device nokit"):
        bins.bins("nokit")
    with pytest.raises(bins.BinError, match="unknown device nokit"):
        bins.check_instance("nokit", 1.0, 0.5)


# Made-up bins

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_gaps_and_extremes_in_either_order(tmp_path, monkeypatch, order):
    print(f"made-up bins with gaps, listed in {order} order")
    listed = GAPPED_BINS if order == "ascending" else GAPPED_BINS[::-1]
    write_models(tmp_path, listed, listed)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bins.bins(NFET) == listed
    assert bins.bins(PFET) == listed

    # Pass inside the bins and at the edges of the gaps
    bins.check_instance(NFET, 0.84, 0.5)
    bins.check_instance(NFET, 0.84, 1.0)
    bins.check_instance(PFET, 1.0, 2.0)
    bins.check_instance(PFET, 2.0, 2.0)

    with pytest.raises(bins.BinError, match=r"l=0.7 um .*gap between bin edges 0.5 and 1 um"):
        bins.check_instance(NFET, 0.84, 0.7)
    with pytest.raises(bins.BinError, match=r"w=1.5 l=2 um .*nearest edges 1 and 2 um"):
        bins.check_instance(PFET, 1.5, 2.0)
    with pytest.raises(bins.BinError, match=r"least l 0.15 um, least w 0.42 um"):
        bins.check_instance(NFET, 0.4, 0.1)
    with pytest.raises(bins.BinError, match=r"greatest l 4 um, greatest w 5 um"):
        bins.check_instance(NFET, 5.1, 4.1)


def test_bins_are_cached(tmp_path, monkeypatch):
    print("reading the bins once per process")
    kit = bins.bins(NFET)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bins.bins(NFET) == kit
    bins.clear_cache()
    with pytest.raises(bins.BinError):
        bins.bins(NFET)


# Models file faults

def test_missing_models_file(tmp_path, monkeypatch):
    print("PDK_ROOT without a models file")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / bins.MODELS_FILE
    with pytest.raises(bins.BinError, match=f"models file {path} not found"):
        bins.bins(NFET)
    with pytest.raises(bins.BinError, match="not found"):
        bins.check_netlist(instance(PFET, 0.84, 0.5))


def test_pdk_root_unset(monkeypatch):
    print("no PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bins.BinError, match=r"PDK_ROOT is not set.*models_fet.spice"):
        bins.bins(PFET)


def test_models_file_without_device(tmp_path, monkeypatch):
    print("a models file without the pfet")
    write_models(tmp_path, GAPPED_BINS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert len(bins.bins(NFET)) == 4
    with pytest.raises(bins.BinError, match=f"no .subckt {PFET}"):
        bins.bins(PFET)


def test_models_file_with_unreadable_limits(tmp_path, monkeypatch):
    print("a bin without wmax, and one with a garbled lmin")
    path = write_models(tmp_path, GAPPED_BINS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path.write_text(path.read_text().replace("+ wmax = 5e-06 version = 4.5", "+ version = 4.5", 1))
    with pytest.raises(bins.BinError, match=r"can't read the limits of .model nshort_model.2"):
        bins.bins(NFET)
    bins.clear_cache()
    path.write_text(path.read_text().replace("lmin = 1.5e-07", "lmin = 1.5x-07", 1))
    with pytest.raises(bins.BinError, match=r"can't read the limits of .model nshort_model.1"):
        bins.bins(NFET)


def test_models_file_with_wrong_polarity(tmp_path, monkeypatch):
    print("an nfet bin written as pmos")
    path = write_models(tmp_path, GAPPED_BINS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path.write_text(path.read_text().replace(".model nshort_model.3 nmos", ".model nshort_model.3 pmos"))
    with pytest.raises(bins.BinError, match="is pmos, not nmos"):
        bins.bins(NFET)


# Netlist reading

def test_netlist_counts_only_transistors():
    print("a netlist with a diode, a cell instance and two transistors")
    text = (
        "* cell\n"
        ".subckt cell a b c\n"
        "XD0 a b sky130_fd_pr__diode_pw2nd_05v5 area=30.366 perim=22.24\n"
        "XP0 a b c pixel\n"
        "XSF dr pd col col sky130_fd_pr__nfet_01v8 w=0.84 l=0.5\n"
        "+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
        "xsel dr sel_n vdd vdd SKY130_FD_PR__PFET_01V8 W = 0.84 L = 0.15 nf=1\n"
        ".ends cell\n"
    )
    assert bins.check_netlist(text) == 2


def test_netlist_with_continuation_lines():
    print("w and l on continuation lines")
    text = "XSF dr pd col col sky130_fd_pr__nfet_01v8\n* sizes below\n+ w=0.84\n+ l=0.5 ad=0.2436\n"
    assert bins.check_netlist(text) == 1
    with pytest.raises(bins.BinError, match=r"cell.spice: XSF: .*w=0.2 l=0.5 um falls in no model bin"):
        bins.check_netlist(text.replace("w=0.84", "w=0.2"), "cell.spice")


def test_netlist_with_garbled_width():
    print("a garbled w")
    text = "XSF dr pd col col sky130_fd_pr__nfet_01v8 w=0.8x4 l=0.5\n"
    with pytest.raises(bins.BinError, match=r"pixel.spice: XSF: w=0.8x4 is not a plain number in um, in: XSF dr"):
        bins.check_netlist(text, "pixel.spice")


def test_netlist_with_suffixed_width():
    print("a w with a unit suffix, wrong under the kit's scale")
    with pytest.raises(bins.BinError, match=r"XSF: w=0.84u is not a plain number"):
        bins.check_netlist("XSF dr pd col col sky130_fd_pr__nfet_01v8 w=0.84u l=0.5\n")


def test_netlist_with_missing_width_or_length():
    print("a missing w, then a missing l")
    with pytest.raises(bins.BinError, match=r"pixel.spice: XSF: no w= in: XSF dr"):
        bins.check_netlist("XSF dr pd col col sky130_fd_pr__nfet_01v8 l=0.5\n", "pixel.spice")
    with pytest.raises(bins.BinError, match=r"XRST: no l= in"):
        bins.check_netlist("XRST pd rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42\n")


def test_netlist_with_unreadable_instance():
    print("sizes given without names, a repeated w and fingers")
    with pytest.raises(bins.BinError, match=r"XSF: can't find the device after the nodes"):
        bins.check_netlist("XSF dr pd col col sky130_fd_pr__nfet_01v8 0.84 0.5\n")
    with pytest.raises(bins.BinError, match=r"XSF: w= is given twice"):
        bins.check_netlist("XSF dr pd col col sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 w=0.2\n")
    with pytest.raises(bins.BinError, match=r"XSF: nf=2 is not checked"):
        bins.check_netlist("XSF dr pd col col sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2\n")


def test_netlist_names_first_bad_instance():
    print("two bad transistors, the first one named")
    text = instance(NFET, 0.84, 0.5).replace("XM1", "XGOOD")
    text += instance(NFET, 0.2, 0.5).replace("XM1", "XFIRST")
    text += instance(PFET, 0.84, 0.1).replace("XM1", "XSECOND")
    with pytest.raises(bins.BinError, match=r"^tile: XFIRST: "):
        bins.check_netlist(text, "tile")


def test_edges_between_bins_of_the_kit():
    print("edges between two bins of the kit's nfet and pfet", flush=True)
    lengths, widths = bins.edges()
    assert lengths == [0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
    assert widths == [0.55, 1.0, 3.0, 5.0, 7.0]
