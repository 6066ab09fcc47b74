"""Offset bench"""

import concurrent.futures
import math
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


def calibrated(schematic, folder, what, **noise):
    corner = decks.corners()["tt"]
    target, half = sizes.calibration(sizes.load(SIZES))
    print(f"calibrating tt sample 1 at schematic level{what} in {folder}")
    found = offset.run_sample(offset.header_lines(corner, 1), decks.schematic_cells(schematic), corner.vdd,
                              target, half, folder, build=schematic, **noise)
    print("\n".join(found.lines()))
    return found


@pytest.fixture(scope="module")
def sample(schematic, tmp_path_factory):
    return calibrated(schematic, tmp_path_factory.mktemp("offset_sample"), "")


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


# Read noise

def noise_output(garble=None, skip=None):
    values = {"reset_pd": 3.7e-4, "column": 2.0e-4, "node": 2.4e-14, "gain": 0.98}
    lines = []
    for column in range(4):
        for kind, value in values.items():
            name = f"set0_{kind}{column}"
            if name == skip:
                continue
            lines.append(f"{name} = {'nan' if name == garble else value}")
    return "\n".join(lines) + "\n"


def test_the_read_noise_is_read_by_column():
    noise = offset.parse_noise(noise_output(), 1, 300.0)
    assert len(noise) == 1 and len(noise[0]) == 4
    assert noise[0][2].gain == 0.98 and noise[0][3].column == 2.0e-4


@pytest.mark.parametrize("damage, message", [
    (dict(skip="set0_node2"), "set0_node2 is missing"),
    (dict(garble="set0_gain1"), "positive number"),
])
def test_a_missing_or_garbled_noise_figure_fails(damage, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.parse_noise(noise_output(**damage), 1, 300.0)
    with pytest.raises(offset.OffsetError, match="set1_reset_pd0 is missing"):
        offset.parse_noise(noise_output(), 2, 300.0)


def test_the_read_noise_follows_kt_over_c_by_hand():
    print("30 fF at 300 K with the reset on, 24 fF and a gain of 0.98 in the read, 0.2 mV of column noise")
    kelvin, reset_c, node, gain = 300.0, 30e-15, 24e-15, 0.98
    boltzmann, electron = 1.380649e-23, 1.602176634e-19
    item = offset.ReadNoise(math.sqrt(boltzmann * kelvin / reset_c), node, gain, 0.2e-3, kelvin)
    assert item.reset_capacitance == pytest.approx(30e-15, rel=1e-9)
    assert item.conversion_gain == pytest.approx(6.542e-6, rel=1e-3)

    # 30 fF holds 11.1 aC of kTC charge, 69.6 electrons, and 6.54 uV/e gives 455 uV at col
    electrons = math.sqrt(boltzmann * kelvin * reset_c) / electron
    assert electrons == pytest.approx(69.57, rel=1e-3)
    assert item.reset == pytest.approx(455.2e-6, rel=1e-3)
    assert item.reset == pytest.approx(electrons * 6.542e-6, rel=1e-3)
    assert item.read == pytest.approx(math.sqrt((electrons * 6.542e-6) ** 2 + 0.2e-3 ** 2), rel=1e-3)


def test_a_sample_draws_the_same_noise_every_time_and_averages_its_reads():
    first, again = offset.Draws(3, "tt", 1), offset.Draws(3, "tt", 1)
    assert [first.mean(1.0) for _ in range(5)] == [again.mean(1.0) for _ in range(5)]
    assert offset.Draws(3, "ss_cold", 1).mean(1.0) != offset.Draws(3, "tt", 1).mean(1.0)
    assert offset.Draws(4, "tt", 1).mean(1.0) != offset.Draws(3, "tt", 1).mean(1.0)

    # The mean of 16 reads has a quarter of one read's sigma
    for count, sigma in ((1, 1.0), (16, 0.25)):
        draws = offset.Draws(7, "tt", count)
        values = [draws.mean(1.0) for _ in range(4000)]
        found = math.sqrt(sum(value ** 2 for value in values) / len(values))
        print(f"{count} reads a code: sigma {found:.4f} of one read's 1.0")
        assert found == pytest.approx(sigma, rel=0.05)
    with pytest.raises(offset.OffsetError, match="whole number of at least 1"):
        offset.Draws(1, "tt", 0)


def test_the_operating_deck_runs_the_noise_at_each_code():
    text = offset.operating_text(BITS, [0, 32], 1.8)
    assert text.count("noise v(pd") == 8 and text.count("noise v(col") == 8 and text.count("ac lin") == 8
    assert "alter vcode dc=32" in text and "alter vrst dc=1.8" in text
    assert text.index("dc vcode") < text.index("noise v(pd0)") < text.index(".endc")
    with pytest.raises(offset.OffsetError, match="supply voltage"):
        offset.operating_text(BITS, [0])


# One sample with the tile's own read noise at schematic level, and the noise figures' cross-checks

@pytest.fixture(scope="module")
def noisy(schematic, tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_noisy")
    reads = sizes.reads_per_code(sizes.load(SIZES))
    corner = decks.corners()["tt"]
    found = calibrated(schematic, folder, f" on {reads} noisy reads a code", draws=offset.Draws(1, "tt", reads),
                       kelvin=corner.temp + 273.15)
    return found, folder


def test_a_noisy_sample_takes_its_offsets_from_the_noiseless_reads(noisy):
    sample, folder = noisy
    found = offset.window_reads(sample.plan, sample.reads, sample.windows)
    for choice in sample.choices:
        assert choice.level == found[choice.column][choice.code]
    assert sum(sample.offsets) == pytest.approx(0.0, abs=1e-9)
    for item in sample.noise:
        assert 20e-15 < item.reset_capacitance < 45e-15
        assert 4e-6 < item.conversion_gain < 9e-6
        assert 0.05e-3 < item.column < 0.5e-3
    assert "noise" in (folder / "sample.json").read_text()


def noise_deck(schematic, extra, folder, name):
    corner = decks.corners()["tt"]
    text = offset.operating_text(BITS).replace(".endc", "\n".join(extra) + "\n.endc")
    deck = offset.deck(offset.OPERATING_BENCH, offset.header_lines(corner, 1), decks.schematic_cells(schematic),
                       corner.vdd, text, "codes.spice", build=schematic)
    return decks.run(deck, folder, name)


def test_the_reset_capacitance_from_kt_over_c_agrees_with_an_ac_run(noisy, schematic, tmp_path):
    print("pd's capacitance with the reset on: kT/C from the noise run against the test charge's ac run at 100 MHz,")
    print("where the column no longer follows pd, as it does not follow the reset channel's noise")
    sample, _ = noisy
    extra = ["alter vrst dc=0", "alter vcode dc=32", "alter iq0 acmag=1", "ac lin 1 100meg 100meg",
             "let found = imag(1/v(pd0))/(2*pi*100e6)", 'echo "reset_node = $&found"']
    output = noise_deck(schematic, extra, tmp_path, "reset_node")
    found = float(re.search(r"(?m)^reset_node = (\S+)", output).group(1))
    print(f"kT/C {sample.noise[0].reset_capacitance * 1e15:.2f} fF, ac {found * 1e15:.2f} fF, "
          f"read {sample.noise[0].node * 1e15:.2f} fF at 50 kHz")

    # The kit's reset channel puts about 10% less than kT/C on pd (28.9 fF against 25.9 fF at tt), so the
    # check allows 15%, which still catches a factor of 2 or a wrong temperature scale
    assert sample.noise[0].reset_capacitance == pytest.approx(found, rel=0.15, abs=0)


def test_the_conversion_gain_agrees_with_a_charge_step_in_a_read(noisy, schematic, tmp_path):
    print("conversion gain of column 0: the ac test charge against 4 nA for 1 us in a read, less a dark read")
    sample, _ = noisy
    corner = decks.corners()["tt"]
    steps = []
    for charge in (0, 4e-9):
        text = offset.slot_text([(32, 32, 32, 32)], BITS)
        text = text.replace(".tran 0.5n {1*tslot} 0 {tmax}", ".tran 0.5n {1*tslot+3u} 0 {tmax}")
        text += (f"Iramp pd0 0 PWL(0 0 {{tslot+0.2u}} 0 {{tslot+0.21u}} {charge:g} {{tslot+1.2u}} {charge:g} "
                 f"{{tslot+1.21u}} 0)\n.meas tran before find v(col0) at={{tslot+0.2u}}\n"
                 f".meas tran after find v(col0) at={{tslot+3u}}\n")
        deck = offset.deck(offset.READ_BENCH, offset.header_lines(corner, 1), decks.schematic_cells(schematic),
                           corner.vdd, text, "slots.spice", build=schematic)
        output = decks.run(deck, tmp_path / f"charge_{charge:g}", "charge")
        before, after = (float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", output).group(1)) for name in ("before", "after"))
        steps.append(after - before)
    electrons = 4e-9 * 1e-6 / 1.602176634e-19
    found = (steps[0] - steps[1]) / electrons
    print(f"charge step {found * 1e6:.3f} uV/e, ac {sample.noise[0].conversion_gain * 1e6:.3f} uV/e")
    assert sample.noise[0].conversion_gain == pytest.approx(found, rel=0.03)


def test_the_column_noise_is_the_spectrum_over_its_band(noisy, schematic, tmp_path):
    print("column 0's noise: the run's integral against its own spectrum summed over the band")
    sample, _ = noisy
    low, high = offset.COLUMN_BAND_HZ
    extra = ["alter vrst dc=1.8", "alter vcode dc=32", f"noise v(col0) vdd dec 40 {low:g} {high:g}",
             "setplot noise1", "wrdata spectrum.txt onoise_spectrum"]
    noise_deck(schematic, extra, tmp_path, "spectrum")
    lines = (tmp_path / "spectrum.txt").read_text().split("\n")
    assert lines[0].split()[0] == "frequency"
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    total = sum((f2 - f1) * (s1 ** 2 + s2 ** 2) / 2 for (f1, s1), (f2, s2) in zip(rows, rows[1:]))
    print(f"summed {math.sqrt(total) * 1e3:.4f} mV, the run's {sample.noise[0].column * 1e3:.4f} mV")
    assert sample.noise[0].column == pytest.approx(math.sqrt(total), rel=0.05)


def test_a_record_is_calibrated_again_with_another_draw(noisy, tmp_path):
    sample, folder = noisy
    found = offset.load_record(folder / "sample.json")
    quiet = dict(found, noise=[dict(item, read=1e-12) for item in found["noise"]])
    offsets = offset.redraw(quiet, offset.Draws(5, "tt", 1))
    noiseless = calibrate.offsets(calibrate.reset_read_form(
        sample.reads[0], offset.window_reads(sample.plan, sample.reads, sample.windows), sample.windows,
        sizes.calibration(sizes.load(SIZES))[0], BITS))
    assert offsets == pytest.approx(noiseless, abs=1e-6)

    # A read noise far beyond the window puts some column on its edge
    loud = dict(found, noise=[dict(item, read=50e-3) for item in found["noise"]])
    assert any(offset.redraw(loud, offset.Draws(draw, "tt", 1)) is None for draw in range(20))

    damaged = {key: value for key, value in found.items() if key != "noise"}
    (tmp_path / "no_noise.json").write_text(offset.json.dumps(damaged))
    with pytest.raises(offset.OffsetError, match="has no noise"):
        offset.load_record(tmp_path / "no_noise.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(offset.OffsetError, match="no readable sample record"):
        offset.load_record(tmp_path / "garbled.json")


# Odd codes filled in from the even codes

def test_odd_codes_follow_bit_0_scaled_by_the_slope():
    print("a DAC whose steps shrink with the code: odd codes from the even ones and code 1")
    top = TOP

    def level(code, column):
        return 1.2 - (code * 1e-3 + column * 1e-4) * (1 - code / (4 * top))

    found = {code: [level(code, column) for column in range(4)] for code in [0, 1] + list(range(2, top, 2))}
    levels = offset.odd_levels(found, BITS)
    worst = max(abs(levels[code][column] - level(code, column)) for code in range(top + 1) for column in range(4))
    print(f"worst odd code error {worst * 1e6:.2f} uV of a {1e3 * 1e-3:.1f} mV step")
    assert worst < 0.02e-3
    assert levels[64] == found[64]
    del found[40]
    with pytest.raises(offset.OffsetError, match="no operating point at code 40"):
        offset.odd_levels(found, BITS)


def test_the_even_sweep_reads_two_tables(tmp_path):
    write_levels(tmp_path / "offset_op.txt", [[code, 1.0 - code * 1e-3, 1.1, 1.2, 1.3] for code in (0, 1, 2)])
    with pytest.raises(offset.OffsetError, match="offset_op_even.txt"):
        offset.parse_operating(tmp_path / "offset_op.txt", BITS, every=False)
    write_levels(tmp_path / "offset_op_even.txt", [[code, 1.0 - code * 1e-3, 1.1, 1.2, 1.3]
                                                   for code in range(4, TOP, 2)])
    levels = offset.parse_operating(tmp_path / "offset_op.txt", BITS, every=False)
    assert len(levels) == TOP + 1 and levels[37][0] == pytest.approx(0.963)
    text = offset.operating_text(BITS, every=False)
    assert "dc vcode 0 2 1" in text and f"dc vcode 4 {TOP - 1} 2" in text


def test_the_benchs_odd_codes_agree_with_a_sweep_of_every_code(sample, schematic, tmp_path):
    print("odd codes filled in by the bench against every code swept, tt sample 1 at schematic level")
    corner = decks.corners()["tt"]
    every = offset.run_operating(offset.header_lines(corner, 1), decks.schematic_cells(schematic), corner.vdd,
                                 tmp_path, BITS, build=schematic)[0]
    worst = max(abs(every[code][column] - sample.operating[code][column])
                for code in range(TOP + 1) for column in range(4))
    print(f"worst difference {worst * 1e3:.4f} mV")
    assert worst < 0.1e-3
