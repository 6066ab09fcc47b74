"""Bias kick study tests"""

import math

import numpy as np
import pytest

import bias_kick as kick
from sweep_sizer import decks, measures, study


def sequence(kicks=(0.02, 0.05), line=0.45, points=4001, stop=8.2e-6):
    """A settle run's controls and a bias line that steps up by each read's kick at its edge and
    decays back with 200 ns."""
    time = np.linspace(0.0, stop, points)
    edges = {"t1": 0.5e-6, "t3": 1.6e-6, "t4": 4.6e-6, "t5": 5.1e-6, "t6": 5.2e-6}

    def level(points_high):
        wave = np.zeros_like(time)
        for start, end in points_high:
            wave[(time >= start) & (time < end)] = 1.8
        return wave

    table = {
        "time": time,
        "v(rst_n)": level([(edges["t1"], edges["t4"]), (edges["t5"], stop + 1)]),
        "v(sel_n)": level([(edges["t1"], edges["t3"]), (edges["t5"], edges["t6"])]),
        "v(pre)": level([(1.5e-6, edges["t3"]), (edges["t5"], edges["t6"])]),
    }
    wave = np.full_like(time, line)
    for start, size in zip((edges["t3"], edges["t6"]), kicks):
        after = time >= start
        wave[after] += size * np.exp(-(time[after] - start) / 200e-9)
    table[kick.BIAS_LINE] = wave
    return table


# Kicks

def test_bias_kicks_finds_each_read_kick_and_the_line_before_it():
    print("kicks of 20 mV on the signal read and 50 mV on the reset read", flush=True)
    found = kick.bias_kicks(sequence())
    assert set(found) == set(kick.READS)
    assert found["signal_read"]["operating"] == pytest.approx(0.45, abs=1e-12)
    assert found["signal_read"]["before"] == pytest.approx(0.45, abs=1e-9)
    assert found["signal_read"]["kick"] == pytest.approx(0.02, rel=0.02)
    assert found["reset_read"]["kick"] == pytest.approx(0.05, rel=0.02)


def test_bias_kicks_measures_rise_and_sample_from_the_operating_point():
    print("a line 10 mV low before the reset read, kicked 50 mV", flush=True)
    table = sequence()
    late = table["time"] >= 5.15e-6
    table[kick.BIAS_LINE] = np.where(late & (table["time"] < 5.2e-6), table[kick.BIAS_LINE] - 0.01,
                                     table[kick.BIAS_LINE])
    found = kick.bias_kicks(table)["reset_read"]
    assert found["before"] == pytest.approx(0.44, abs=1e-9)
    assert found["kick"] == pytest.approx(0.06, rel=0.02)
    assert found["rise"] == pytest.approx(0.05, rel=0.02)
    assert found["at_sample"] == pytest.approx(0.05 * math.exp(-1e-6 / 200e-9), rel=0.02)


def test_bias_kicks_keeps_the_sign_of_a_falling_kick():
    print("a kick of -30 mV on the reset read", flush=True)
    found = kick.bias_kicks(sequence(kicks=(0.01, -0.03)))
    assert found["reset_read"]["kick"] == pytest.approx(-0.03, rel=0.02)
    assert found["reset_read"]["rise"] == pytest.approx(0.0, abs=1e-4)


def test_bias_kicks_fails_without_a_reset_read():
    print("a run that ends before the reset", flush=True)
    table = sequence()
    early = table["time"] < 5.0e-6
    table = {name: wave[early] for name, wave in table.items()}
    with pytest.raises(study.StudyError, match="no reset_read"):
        kick.bias_kicks(table)


# Interpolation

def test_next_bias_lands_on_a_power_law():
    print("sink current 0.9 x ibias^1.05", flush=True)
    law = lambda bias: 0.9 * bias ** 1.05  # noqa: E731
    points = [(0.58, law(0.58)), (0.638, law(0.638))]
    assert kick.next_bias(points, 0.662) == pytest.approx((0.662 / 0.9) ** (1 / 1.05), rel=1e-9)


def test_next_bias_takes_the_two_points_nearest_the_target():
    print("three points, the farthest one off the law", flush=True)
    points = [(0.1, 5.0), (0.58, 0.6), (0.6, 0.62)]
    slope = math.log(0.62 / 0.6) / math.log(0.6 / 0.58)
    assert kick.next_bias(points, 0.61) == pytest.approx(0.58 * (0.61 / 0.6) ** (1 / slope), rel=1e-9)


@pytest.mark.parametrize("points, reason", [
    ([(0.58, 0.66)], "needs two"),
    ([(0.58, 0.66), (0.58, 0.70)], "do not span"),
    ([(0.58, 0.66), (0.64, 0.60)], "falls as ibias rises"),
    ([(0.58, 0.0), (0.64, 0.70)], "not positive"),
])
def test_next_bias_fails_on_points_that_give_no_ibias(points, reason):
    print(f"points {points}", flush=True)
    with pytest.raises(study.StudyError, match=reason):
        kick.next_bias(points, 0.66)


# Decks

def test_settle_copy_writes_the_bias_line_and_whole_includes(tmp_path):
    print("copy of benches/settle.sp", flush=True)
    text = kick.settle_copy(tmp_path).read_text()
    wrdata = [line for line in text.split("\n") if line.startswith("wrdata settle.txt")]
    assert len(wrdata) == 1 and wrdata[0].split()[-1] == kick.BIAS_LINE
    for line in text.split("\n"):
        if line.lower().startswith(".include"):
            assert line.split()[1].startswith("/")
    source = (decks.BENCHES / "settle.sp").read_text()
    assert len(text.split("\n")) == len(source.split("\n"))


def test_wrdata_vector_refuses_a_second_copy():
    print("a wrdata line that already writes the bias line", flush=True)
    with pytest.raises(study.StudyError, match="already writes"):
        kick.with_wrdata_vector("wrdata settle.txt v(col0) v(ibias)")


def test_read_settling_takes_the_slowest_column():
    print("signal reads of 900, 950, 880 and 910 ns", flush=True)
    figures = {f"settle_signal_read_col{c}": value for c, value in enumerate((900.0, 950.0, 880.0, 910.0))}
    assert kick.read_settling(figures, "signal_read") == 950.0
    del figures["settle_signal_read_col2"]
    with pytest.raises(study.StudyError, match="col2 is missing"):
        kick.read_settling(figures, "signal_read")


def test_transitions_of_the_synthetic_run_match_the_settle_measure():
    print("the synthetic run's transitions", flush=True)
    kinds = [kind for kind, _, _ in measures.transitions(sequence()["time"], sequence())]
    assert kinds == ["precharge", "signal_read", "precharge", "reset_read"]
