"""Offset bench"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sweep_sizer import calibrate, decks, offset, render, sizes

ROOT = Path(__file__).parent.parent
SIZES = ROOT / "sizes" / "pixel_tile.toml"
BITS = sizes.load(SIZES)["column"]["trim_bits"]
TOP = 2 ** BITS - 1


# Parsing

def test_the_trim_bits_come_from_the_tile_ports():
    ports = " ".join(f"trim{column}_{bit}" for column in range(4) for bit in range(5))
    text = f".subckt pixel_tile vdd vss ibias col0 col1 col2 col3\n+ {ports}\nX1 a b c d pixel\n.ends\n"
    assert offset.netlist_bits(text) == 5
    with pytest.raises(offset.OffsetError, match="no pixel_tile"):
        offset.netlist_bits(".subckt column vss ibias col\n.ends\n")
    broken = text.replace("trim3_4", "")
    with pytest.raises(offset.OffsetError, match="no complete set"):
        offset.netlist_bits(broken)


def write_levels(path, rows):
    lines = [" v-sweep v(col0) v(col1) v(col2) v(col3)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_the_operating_reads_are_read_by_code(tmp_path):
    rows = [[code, 1.0 - code * 1e-3, 1.1, 1.2, 1.3] for code in range(TOP + 1)]
    write_levels(tmp_path / "ok.txt", rows)
    levels = offset.parse_operating(tmp_path / "ok.txt", BITS)
    assert len(levels) == TOP + 1 and levels[5] == pytest.approx([0.995, 1.1, 1.2, 1.3])


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:-1], f"read {TOP} codes"),
    (lambda rows: [row if row[0] != 7 else [7.5, *row[1:]] for row in rows], f"read {TOP + 1} codes"),
    (lambda rows: [row if row[0] != 3 else [3, float("nan"), 1, 1, 1] for row in rows], "not a finite number"),
])
def test_missing_or_garbled_operating_reads_fail(tmp_path, damage, message):
    rows = [[code, 1.0, 1.1, 1.2, 1.3] for code in range(TOP + 1)]
    write_levels(tmp_path / "bad.txt", damage(rows))
    with pytest.raises(offset.OffsetError, match=message):
        offset.parse_operating(tmp_path / "bad.txt", BITS)
    with pytest.raises(offset.OffsetError, match="was not written"):
        offset.parse_operating(tmp_path / "none.txt", BITS)


def read_output(count, skip=None, garble=None):
    lines = [f"col{c}_start          =  1.000000e+00" for c in range(4)]
    for k in range(count):
        for c in range(4):
            name = f"col{c}_read{k}"
            if name == skip:
                continue
            value = "nan" if name == garble else f"{1.1 + k * 1e-3 + c * 1e-4:.6e}"
            lines.append(f"{name}          =  {value}")
    return "\n".join(lines)


def test_the_reset_reads_are_read_by_slot_and_column():
    start, reads = offset.parse_reads(read_output(3), 3)
    assert start == [1.0] * 4
    assert reads[2][1] == pytest.approx(1.1021)
    with pytest.raises(offset.OffsetError, match="col2_read1 is missing"):
        offset.parse_reads(read_output(3, skip="col2_read1"), 3)
    with pytest.raises(offset.OffsetError, match="col0_read2 is not a finite number"):
        offset.parse_reads(read_output(3, garble="col0_read2"), 3)


def test_each_slot_sets_its_codes_and_samples_its_read():
    plan = [(0, 0, 0, 0), (5, 30, 62, 1), (6, 31, 63, 2)]
    text = offset.slot_text(plan, BITS)
    assert len(re.findall(r"(?m)^\.meas tran col\d_read\d", text)) == 12
    assert ".tran 0.5n {3*tslot}" in text

    # Hold bit 5 of column 1 low, raise column 2's once and pulse bit 0 of column 3
    assert re.search(r"(?m)^Vt1_5 trim1_5 0 PWL\(0 \{vdd\*0\}\)$", text)
    source = re.search(r"(?m)^Vt2_5 trim2_5 0 PWL\((.*)\)$", text).group(1)
    assert source == "0 {vdd*0} {1*tslot} {vdd*0} {1*tslot+tedge} {vdd*1}"
    assert re.search(r"(?m)^Vt3_0 trim3_0 0 PWL\(0 \{vdd\*0\} \{1\*tslot\} \{vdd\*0\} \{1\*tslot\+tedge\} \{vdd\*1\} "
                     r"\{2\*tslot\} \{vdd\*1\} \{2\*tslot\+tedge\} \{vdd\*0\}\)$", text)


def test_window_reads_take_each_columns_codes_in_step():
    plan, windows = calibrate.read_plan([1, 10, TOP - 1, 20], 2, calibrate.Target("step", 20e-3), BITS)
    reads = [[k + column / 10 for column in range(4)] for k in range(len(plan))]
    found = offset.window_reads(plan, reads, windows)
    assert found[0] == {0: 1.0, 1: 2.0, 2: 3.0, 3: 4.0}
    assert found[2] == {TOP - 3: 1.2, TOP - 2: 2.2, TOP - 1: 3.2, TOP: 4.2}
    assert sorted(found[1]) == [8, 9, 10, 11, 12]


def test_the_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "sweep_sizer", "offset"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr


# One sample at schematic level, and its cross-checks

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    build = tmp_path_factory.mktemp("offset_build")
    render.render_values(sizes.flatten(sizes.load(SIZES)), ROOT / "cells", build, str(SIZES))
    return build


@pytest.fixture(scope="module")
def sample(schematic, tmp_path_factory):
    corner = decks.corners()["tt"]
    target, half = sizes.calibration(sizes.load(SIZES))
    folder = tmp_path_factory.mktemp("offset_sample")
    print(f"calibrating tt sample 1 at schematic level in {folder}")
    found = offset.run_sample(offset.header_lines(corner, 1), decks.schematic_cells(schematic), corner.vdd,
                              target, half, folder, build=schematic)
    print("\n".join(found.lines()))
    return found


def test_a_sample_calibrates_every_column_inside_its_window(sample):
    assert sample.bits == BITS
    for choice, codes in zip(sample.choices, sample.windows):
        assert codes[0] < choice.code < codes[-1]
        assert not choice.out_of_range
    assert sum(sample.offsets) == pytest.approx(0.0, abs=1e-9)
    assert max(abs(value) for value in sample.offsets) < 1.5


def test_the_lsb_follows_the_unit_current_over_the_follower_gm(schematic, tmp_path):
    print("LSB from code 0 to 1 against one unit's current over the follower's gm")
    corner = decks.corners()["tt"]
    follower = "@m.xtile.xp0.xsf.msky130_fd_pr__nfet_01v8"
    unit = "@m.xtile.xc0.xu0_0.msky130_fd_pr__nfet_01v8"
    sources = [f"Vt{pin[4:]} {pin} 0 0" for pin in offset.trim_pins(BITS)]
    control = [".control", "set numdgt=10", "op", f"print v(col0) {follower}[gm] {follower}[gds]",
               f"alter vt0_0 dc={corner.vdd}", "op", "echo code 1", f"print v(col0) {unit}[id] {follower}[gm]", ".endc"]
    text = offset.deck(offset.OPERATING_BENCH, offset.header_lines(corner), decks.schematic_cells(schematic),
                       corner.vdd, "\n".join(sources + control), "codes.spice", build=schematic)
    output = decks.run(text, tmp_path, "lsb")
    first, second = output.split("code 1")
    numbers = lambda part, name: [float(value) for value in re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", part)]
    lsb = numbers(first, "v(col0)")[0] - numbers(second, "v(col0)")[0]
    current = numbers(second, f"{unit}[id]")[0]
    gm = (numbers(first, f"{follower}[gm]")[0] + numbers(second, f"{follower}[gm]")[0]) / 2
    hand = current / gm
    print(f"LSB {lsb * 1e3:.4f} mV, unit current {current * 1e9:.3f} nA over gm {gm * 1e6:.3f} uS: {hand * 1e3:.4f} mV")
    assert lsb == pytest.approx(hand, rel=0.1)


def test_the_feedthrough_follows_the_photodiode_through_the_follower(sample):
    print("reset read less the forced-pd operating point against the follower's gain times pd's rise")
    vdd = decks.corners()["tt"].vdd
    for column in range(4):
        lift = sample.reads[0][column] - sample.operating[0][column]
        rise = sample.photodiodes[column] - vdd
        print(f"column {column}: col {lift * 1e3:.2f} mV for pd {rise * 1e3:.2f} mV, ratio {lift / rise:.3f}")
        assert 10e-3 < lift < 60e-3
        assert 0.85 < lift / rise < 1.0


def test_the_operating_point_form_agrees_with_the_reset_reads(sample):
    print("pre-trim offsets and codes of the operating-point form against the reset reads")
    target = sizes.calibration(sizes.load(SIZES))[0]
    operating = calibrate.operating_point_form(sample.operating, target, BITS)
    first, reads = sample.operating[0], sample.reads[0]
    for column in range(4):
        at_operating = first[column] - sum(first) / 4
        at_reset = reads[column] - sum(reads) / 4
        print(f"column {column}: {at_operating * 1e3:+.3f} mV at the operating point, {at_reset * 1e3:+.3f} mV on "
              f"the reset read; code {operating[column].code} against {sample.choices[column].code}")
        assert abs(at_operating - at_reset) < 0.6e-3
        assert abs(operating[column].code - sample.choices[column].code) <= 2
    for mine, theirs in zip(calibrate.offsets(operating), sample.offsets):
        assert abs(mine - theirs) < 1.0


def test_the_window_finds_the_nearest_of_every_code(sample, schematic, tmp_path):
    parts = [list(range(start, start + 16)) for start in range(0, TOP + 1, 16)]
    print(f"every code read after its own reset, in {len(parts)} transients, against the window's choice")
    corner = decks.corners()["tt"]
    target = sizes.calibration(sizes.load(SIZES))[0]
    header = offset.header_lines(corner, 1)

    def run(part):
        plan = [tuple([target.code(BITS)] * 4)] + [tuple([code] * 4) for code in part]
        start, reads, _, _ = offset.run_reads(header, decks.schematic_cells(schematic), corner.vdd, plan, BITS,
                                              tmp_path / f"codes_{part[0]}", build=schematic)
        return reads

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(4, decks.workers())) as pool:
        results = list(pool.map(run, parts))
    wanted = target.level(results[0][0])
    for part, reads in zip(parts[1:], results[1:]):
        assert reads[0] == pytest.approx(results[0][0], abs=0.05e-3)
    for column in range(4):
        levels = {code: reads[k + 1][column] for part, reads in zip(parts, results) for k, code in enumerate(part)}
        nearest = calibrate.nearest(levels, wanted)
        print(f"column {column}: every code gives {nearest}, the window {sample.choices[column].code}")
        assert nearest == sample.choices[column].code


def test_a_run_folder_is_read_by_corner_and_a_garbled_log_fails(tmp_path):
    for corner, sample, value in (("tt", 1, "0.1"), ("tt", 2, "-0.2"), ("ff_hot", 1, "0.3")):
        folder = tmp_path / f"{corner}_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text("\n".join(f"offset_col{c} = {value}" for c in range(4))
                                            + "\ncodes: 1 2 3 4\nngspice CPU seconds: 8.5\n")
    found = offset.read_runs(tmp_path)
    assert sorted(found) == ["ff_hot", "tt"]
    assert [values[0] for values, _ in found["tt"]] == [0.1, -0.2] and found["tt"][0][1] == 8.5
    (tmp_path / "tt_sample_2" / "command.log").write_text("offset_col0 = x\n")
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.read_runs(tmp_path)
    with pytest.raises(offset.OffsetError, match="no offset runs"):
        offset.read_runs(tmp_path / "none")
