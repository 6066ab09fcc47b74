"""Bench deck tests"""

import re
import tomllib
from pathlib import Path

import pytest

from sweep_sizer import decks, render, sizes

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def cell_ports(tmp_path, cell="pixel_tile"):
    render.render_all(ROOT / "sizes" / "pixel_tile.toml", ROOT / "cells", tmp_path)
    text = (tmp_path / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()


def instances(path, cell="pixel_tile"):
    text = path.read_text().replace("\n+", " ")
    return [line.split()[1:-1] for line in text.split("\n") if re.match(rf"(?i)^x\S*\s.*\s{cell}\s*$", line)]


def test_every_signoff_bench_has_a_deck_and_a_measure():
    print("benches named in signoff/pixel_tile.toml", flush=True)
    config = tomllib.loads((ROOT / "signoff" / "pixel_tile.toml").read_text())
    named = {entry["name"]: entry for entry in config["bench"] if "deck" in entry}
    assert sorted(named) == ["settle", "supply", "transfer"]
    commands = {entry["name"]: entry for entry in config["bench"] if "deck" not in entry}
    assert commands == {"offset": {"name": "offset", "cell": "pixel_tile",
                                   "command": "build/venv/bin/python -m sweep_sizer offset"}}
    assert (ROOT / "benches" / "offset.sp").is_file() and (ROOT / "benches" / "offset_op.sp").is_file()
    for bench, entry in named.items():
        assert entry["deck"] == f"benches/{bench}.sp"
        assert (ROOT / entry["deck"]).is_file()
        assert entry["post"] == f'build/venv/bin/python -m sweep_sizer measure {bench} "$SIGNOFF_DIR"'


@pytest.mark.parametrize("path", BENCHES, ids=[path.stem for path in BENCHES])
def test_deck_shape(path, tmp_path):
    print(f"{path.name}: title, operating point and tile ports", flush=True)
    lines = path.read_text().split("\n")
    assert lines[0].startswith(f"* {path.stem}: ")
    assert ".include ../build/benches/operating.spice" in lines
    assert not any(re.match(r"(?i)^\.param\s.*\bibias\s*=", line) for line in lines)
    assert not any(re.match(r"(?i)^\.lib\b", line) for line in lines)
    # A deck of the pixel and column cells alone must give each its whole port list
    found = instances(path)
    if not found:
        lone = {cell: instances(path, cell) for cell in ("pixel", "column", "column_bias")}
        assert any(lone.values()), f"{path.name} instantiates no cell of the tile"
        for cell, nodes_list in lone.items():
            for nodes in nodes_list:
                assert len(nodes) == len(cell_ports(tmp_path / cell, cell))
        return
    ports = cell_ports(tmp_path)
    for nodes in found:
        assert len(nodes) == len(ports)
        assert nodes[:6] == ["vdd", "vss", nodes[2], nodes[3], nodes[4], nodes[5]]
        assert nodes[-len([p for p in ports if p.startswith("trim")]):] == [p for p in ports if p.startswith("trim")]


def test_trim_sources_cover_every_bit():
    print("trim.spice against the sizes file", flush=True)
    bits = sizes.load(ROOT / "sizes" / "pixel_tile.toml")["column"]["trim_bits"]
    text = (ROOT / "benches" / "trim.spice").read_text()
    nodes = re.findall(r"(?m)^Vt\S+ (trim\d+_\d+) 0 ", text)
    assert sorted(nodes) == sorted(f"trim{c}_{b}" for c in range(4) for b in range(bits))


@pytest.mark.parametrize("trim, code", [(0, 0), (0.5, 64), (1, 127), (0.25, 32), (0.004, 1)])
def test_trim_fraction_sets_the_code(trim, code, tmp_path):
    bits = sizes.load(ROOT / "sizes" / "pixel_tile.toml")["column"]["trim_bits"]
    print(f"trim {trim} gives code {code} of {bits} bits", flush=True)
    deck = "\n".join([
        "* trim code",
        f".include {ROOT / 'benches' / 'trim.spice'}",
        ".param vdd=1.8 trim=0",
        f".param trim={trim}",
        "R0 trim0_0 0 1k",
        ".control",
        "op",
        "print " + " ".join(f"v(trim{c}_{b})" for c in range(4) for b in range(bits)),
        ".endc",
        ".end",
    ]) + "\n"
    output = decks.run(deck, tmp_path, "trim")
    for c in range(4):
        levels = [float(re.search(rf"(?m)^v\(trim{c}_{b}\) = (\S+)", output).group(1)) for b in range(bits)]
        assert all(level in (0.0, 1.8) for level in levels)
        assert sum(2**b for b, level in enumerate(levels) if level > 0.9) == code
