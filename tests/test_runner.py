"""Batch runner tests"""

import os
import re
import signal
import threading
import time
from pathlib import Path

import pytest

from sweep_sizer import cli, decks, evaluate, measures, render, runner, sizes, spec

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "benches" / "follower_op.sp"
LIMITS_CASES = Path(__file__).parent / "cases" / "limits"
BASE = sizes.load(ROOT / "sizes" / "pixel_tile.toml")
TT = decks.corners()["tt"]

# reset_l values that make the test bench misbehave for one candidate
GARBLED, MISSING, ERROR, KILLED = 0.55, 0.6, 0.65, 0.7


def follower(width=0.84, current=0.8, reset_length=0.5, length=0.6):
    """A candidate whose follower length sits off the model bin edges, so its width is a parameter."""
    return runner.candidate(BASE, {"follower_w": width, "follower_l": length, "ibias": current,
                                   "reset_l": reset_length})


def entries(*tables):
    """(index, parameters) entries that skip the checks before rendering."""
    return [(index, render.parameters(sizes.flatten(table))) for index, table in enumerate(tables)]


def group(tmp_path, table=None):
    return runner.group_files(runner.prepare(table or follower(), check_bins=False), tmp_path / "group")


def level(outcome):
    assert outcome.ok, outcome.reason
    return outcome.figures["col_level"]


def single_run(table, folder, bench=BENCH, conditions=None):
    """One candidate alone: numeric cells and the bench deck run by decks.run."""
    build = Path(folder) / "build"
    render.render_values(sizes.flatten(table), ROOT / "cells", build)
    text = decks.deck_text(bench, TT, decks.schematic_cells(build), conditions, build)
    return decks.run(text, folder, "single")


# Batches against single runs

def test_batch_of_eight_against_a_single_run(tmp_path):
    print("eight candidates in one process against candidate 5 alone", flush=True)
    tables = [follower(width, current) for width in (0.42, 0.84) for current in (0.5, 0.7, 0.9, 1.2)]
    outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path / "batch", per_process=8)
    found = [level(outcome) for outcome in outcomes[runner.job(str(BENCH), TT)]]
    assert len(set(found)) == 8
    output = single_run(tables[5], tmp_path / "single")
    alone = measures.printed_figures(output, ["col_level"])["col_level"]
    print(f"batch {found[5]!r}, alone {alone!r}")
    assert f"{found[5]:.6e}" == f"{alone:.6e}"


def test_unbinnable_candidate_in_the_middle(tmp_path):
    print("a 0.2 um follower between two legal ones, checks before rendering skipped", flush=True)
    build = group(tmp_path)
    listed = entries(follower(0.84), follower(0.2), follower(0.96))
    outcomes = runner.run_chunk(runner.job(str(BENCH), TT), build, listed, listed[0][1], tmp_path / "run")
    assert not outcomes[1].ok and "valid modelname" in outcomes[1].reason
    assert (tmp_path / "run" / "process1").is_dir()
    alone = runner.run_chunk(runner.job(str(BENCH), TT), build, [listed[2]], listed[0][1], tmp_path / "alone")
    print(f"after the culprit {level(outcomes[2])!r}, alone {level(alone[2])!r}, before {level(outcomes[0])!r}")
    assert level(outcomes[2]) == level(alone[2])
    assert level(outcomes[2]) != level(outcomes[0])


def test_unbinnable_candidate_is_rejected_before_rendering(tmp_path):
    print("the sizes reader and the bins refuse a 0.2 um follower", flush=True)
    tables = [follower(0.84), follower(0.2), follower(0.96)]
    outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path, per_process=3)[
        runner.job(str(BENCH), TT)]
    assert "rejected before rendering" in outcomes[1].reason
    assert outcomes[0].ok and outcomes[2].ok


def test_one_candidate_at_two_positions_with_mismatch(tmp_path):
    print("one candidate first and third with mismatch drawn from a fixed seed", flush=True)
    tables = [follower(0.84), follower(0.42), follower(0.84)]
    mismatch = runner.job(str(BENCH), TT, mismatch_seed=11)
    nominal = runner.job(str(BENCH), TT)
    outcomes = runner.run_batch(tables, [mismatch, nominal], tmp_path, per_process=3)
    drawn = [level(outcome) for outcome in outcomes[mismatch]]
    print(f"with mismatch {drawn}, without {level(outcomes[nominal][0])!r}")
    assert drawn[0] == drawn[2]
    assert drawn[0] != level(outcomes[nominal][0])


# Failures of one candidate

@pytest.mark.parametrize("flag, reason", [
    (GARBLED, "is not a number"),
    (MISSING, "no figure was printed"),
    (ERROR, "no such plot"),
])
def test_a_bad_line_fails_that_candidate_only(tmp_path, flag, reason):
    print(f"reset_l {flag}: {reason}", flush=True)
    tables = [follower(0.84), follower(0.84, reset_length=flag), follower(0.96)]
    outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path, per_process=3)[
        runner.job(str(BENCH), TT)]
    assert not outcomes[1].ok and reason in outcomes[1].reason
    assert outcomes[0].ok and outcomes[2].ok
    assert level(outcomes[2]) != level(outcomes[0])


def kill_when_asked(folder, stop):
    """Kill the ngspice process whose working folder holds a file named kill_me."""
    while not stop.is_set():
        for entry in Path("/proc").iterdir():
            if not entry.name.isdigit():
                continue
            try:
                where = Path(os.readlink(entry / "cwd"))
                name = (entry / "comm").read_text().strip()
            except OSError:
                continue
            if name == "ngspice" and where.is_relative_to(folder) and (where / "kill_me").exists():
                os.kill(int(entry.name), signal.SIGKILL)
                return
        time.sleep(0.1)


def test_killed_process_fails_its_candidate_and_the_batch_goes_on(tmp_path):
    print("ngspice killed during the second of three candidates", flush=True)
    tables = [follower(0.84), follower(0.84, reset_length=KILLED), follower(0.96)]
    stop = threading.Event()
    watcher = threading.Thread(target=kill_when_asked, args=(tmp_path.resolve(), stop))
    watcher.start()
    try:
        outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path, per_process=3)[
            runner.job(str(BENCH), TT)]
    finally:
        stop.set()
        watcher.join()
    assert not outcomes[1].ok and "killed by signal 9" in outcomes[1].reason
    assert outcomes[0].ok and outcomes[2].ok


def moved(text):
    """The test bench's text for a copy outside its folder."""
    return text.replace("../../../build/benches/operating.spice", str(ROOT / "build" / "benches" / "operating.spice"))


def test_a_deck_that_fails_before_its_first_candidate_fails_them_all(tmp_path):
    print("a bench that names a subcircuit the cells lack", flush=True)
    bench = tmp_path / "broken.sp"
    bench.write_text(moved(BENCH.read_text()).replace("Xp vdd vss rst_n sel_n pd col pixel",
                                               "Xp vdd vss rst_n sel_n pd col nopixel"))
    outcomes = runner.run_batch([follower(), follower(0.96)], [runner.job(str(bench), TT)], tmp_path / "run",
                                per_process=2)[runner.job(str(bench), TT)]
    assert all(not outcome.ok and "before its first candidate" in outcome.reason for outcome in outcomes)


# Bench decks and limits

def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(runner.RunnerError, match="bench deck not found"):
        runner.run_batch([follower()], [runner.job(str(tmp_path / "none.sp"), TT)], tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".control\n", ""), "exactly one .control block"),
    (lambda text: text.replace(".endc\n", ".endc\n.control\nop\n.endc\n"), "exactly one .control block"),
    (lambda text: text.replace(".include /", ".include /nowhere/"), "included file"),
])
def test_garbled_bench_deck_fails(tmp_path, damage, message):
    bench = tmp_path / "garbled.sp"
    bench.write_text(damage(moved(BENCH.read_text())))
    with pytest.raises((runner.RunnerError, decks.RunError), match=message):
        runner.run_batch([follower()], [runner.job(str(bench), TT)], tmp_path / "run")


@pytest.mark.parametrize("case, message", [
    ("none.toml", "limits file not found"),
    ("garbled.toml", "not a readable TOML file"),
    ("no_corner.toml", "names no corner"),
    ("bad_vdd.toml", "vdd is not a number"),
    ("bad_figure.toml", "is not BENCH.NAME"),
    ("crossed_limits.toml", "min 1 is above max -1"),
    ("no_limit.toml", "needs a min or a max"),
    ("table_condition.toml", "condition trim is not a number"),
])
def test_missing_or_garbled_limits_fail(case, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.rows(LIMITS_CASES / case)


def test_the_locked_limits_give_seven_corners_and_the_rows():
    corners = spec.corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"]
    names = [row.name for row in spec.rows()]
    assert names[:3] == ["sf_gain", "swing", "settling"] and "supply_current" in names
    settling = next(row for row in spec.rows() if row.name == "settling")
    assert settling.conditions() == [{"cload": "2p", "trim": 0}, {"cload": "2p", "trim": 1}]


# Worst of corners and columns

def row(least=None, most=None):
    return spec.Row("test", "bench", "figure", least, most, "", (), None, None, False)


@pytest.mark.parametrize("figures, key", [
    ({"tt": 0.80, "ss_cold": 0.76}, "ss_cold"),
    ({"ss_cold": 0.76, "tt": 0.80}, "ss_cold"),
])
def test_worst_of_a_least_limit_in_either_order(figures, key):
    assert spec.worst(row(least=0.75), figures)[:2] == (key, 0.76)


@pytest.mark.parametrize("figures, key", [
    ({"ff_hot": 794.1, "ss_hot": 701.0}, "ff_hot"),
    ({"ss_hot": 701.0, "ff_hot": 794.1}, "ff_hot"),
])
def test_worst_of_a_greatest_limit_in_either_order(figures, key):
    worst = spec.worst(row(most=1000), figures)
    assert worst[:2] == (key, 794.1) and worst[2] == pytest.approx(205.9)


@pytest.mark.parametrize("figures, key", [
    ({"tt": -0.9, "ss_cold": 0.5}, "tt"),
    ({"ss_cold": 0.5, "tt": -0.9}, "tt"),
    ({"tt": 0.95, "ff_hot": -0.2}, "tt"),
])
def test_worst_of_a_two_sided_limit_in_either_order(figures, key):
    assert spec.worst(row(least=-1, most=1), figures)[0] == key


@pytest.mark.parametrize("value, met", [(0.7495, False), (0.7505, True)])
def test_margin_just_either_side_of_a_least_limit(value, met):
    assert (row(least=0.75).margin(value) >= 0) == met


def test_worst_of_nothing_fails():
    with pytest.raises(spec.SpecError, match="no figure"):
        spec.worst(row(least=0.75), {})


@pytest.mark.parametrize("figures", [{"tt": float("nan"), "ss_cold": 0.8}, {"ss_cold": 0.8, "tt": float("nan")}])
def test_worst_of_a_figure_that_is_not_a_number_fails(figures):
    with pytest.raises(spec.SpecError, match="not a finite number"):
        spec.worst(row(least=0.75), figures)


# Parameterised cells

def test_both_renderings_give_equal_figures_for_the_committed_sizes(tmp_path):
    print("supply bench at ff_cold: parameterised cells by alterparam against numeric cells", flush=True)
    corner = decks.corners()["ff_cold"]
    conditions = {"cload": "2p", "trim": 1}
    supply = runner.job("supply", corner, conditions)
    second = runner.candidate(BASE, {"photodiode_width": 4.0})
    batch = runner.run_batch([second, BASE], [supply], tmp_path / "batch", per_process=2)[supply][1]
    assert batch.ok, batch.reason
    build = tmp_path / "single" / "build"
    render.render_values(sizes.flatten(BASE), ROOT / "cells", build)
    alone, _ = decks.run_bench("supply", corner, tmp_path / "single", decks.schematic_cells(build), conditions, build)
    print(f"batch {batch.figures['column_current']!r} uA, numeric {alone['column_current']!r} uA")
    assert batch.figures["column_current"] == pytest.approx(alone["column_current"], rel=1e-6)


def test_parameterised_cells_name_every_parameter():
    values = sizes.flatten(runner.candidate(BASE, {"follower_l": 0.6}))
    names = {name.lower() for name in render.parameters(values)}
    known = {name.lower(): float(value) for name, value in render.parameters(values).items() if name != "ibias"}
    for cell, text in render.parameterised_texts(values, ROOT / "cells").items():
        used = {name.lower() for name in re.findall(r"\{(\w+)\}", text)}
        assert used <= names, f"{cell}: {sorted(used - names)}"
        for line in text.replace("\n+", " ").splitlines():
            sizes_given = dict(re.findall(r"\b([wl])=(\S+)", line))
            if not sizes_given:
                continue
            width, length = (float(known.get(sizes_given[key].strip("{}").lower(), sizes_given[key]))
                             if sizes_given[key].startswith("{") else float(sizes_given[key]) for key in "wl")
            braced = sizes_given["w"].startswith("{") or sizes_given["l"].startswith("{")
            assert braced != render.at_bin_edge(width, length), line
    assert "w={follower_w} l={follower_l}" in render.parameterised_texts(values, ROOT / "cells")["pixel"]


def test_structure_change_gives_a_deck_of_its_own():
    print("a sink of 16 um folds into more fingers than 12 um; a follower at a bin edge is written in numbers",
          flush=True)
    first = runner.prepare(runner.candidate(BASE, {"follower_l": 0.6}))
    assert runner.prepare(runner.candidate(BASE, {"follower_l": 0.6, "bias_w": 16.0})).cells != first.cells
    assert runner.prepare(runner.candidate(BASE, {"follower_l": 0.5})).cells != first.cells
    assert runner.prepare(runner.candidate(BASE, {"follower_l": 0.65, "follower_w": 0.9,
                                                  "photodiode_width": 4.0})).cells == first.cells


# Evaluate command

def test_evaluate_leaves_out_the_rows_with_samples_with_their_reason():
    rows, left = evaluate.binding_rows(spec.rows())
    assert [row.name for row in rows] == ["sf_gain", "swing", "settling", "supply_current"]
    assert [row.name for row, _ in left] == ["settling_mismatch"] + [f"offset_col{c}" for c in range(4)]
    assert all("mismatch samples" in reason for _, reason in left)


def test_evaluate_runs_each_bench_once_for_rows_that_share_it():
    rows, _ = evaluate.binding_rows(spec.rows())
    jobs = evaluate.row_jobs(rows, spec.corners())
    assert jobs["sf_gain"] == jobs["swing"] and len(jobs["sf_gain"]) == 7
    assert len(jobs["settling"]) == 14 and len(jobs["supply_current"]) == 7
    assert len({entry for entries in jobs.values() for entry in entries}) == 28


def test_evaluate_table_gives_the_worst_point_and_every_failure():
    settling = next(row for row in spec.rows() if row.name == "settling")
    met = evaluate.RowResult(settling, worst=("ff_hot cload=2p trim=0", 794.1, 205.9))
    lost = evaluate.RowResult(settling, failures=[("ss_hot cload=2p trim=1", "ngspice: timestep too small")])
    lines = evaluate.table_lines([met, lost])
    assert "794.1" in lines[2] and "ff_hot cload=2p trim=0" in lines[2] and "+205.9" in lines[2]
    assert "+20.6" in lines[2]
    assert "not measured" in lines[3]
    assert lines[-1] == "settling at ss_hot cload=2p trim=1 not measured: ngspice: timestep too small"


@pytest.mark.parametrize("arguments, message", [
    (["--limits", str(LIMITS_CASES / "garbled.toml")], "not a readable TOML file"),
    (["--sizes", str(ROOT / "tests" / "cases" / "sizes" / "garbled.toml")], "sizes"),
    (["--sizes", "nowhere.toml"], "sizes file not found"),
    (["--corners", "nokit"], "unknown corner nokit"),
])
def test_evaluate_command_fails_on_bad_input(arguments, message, capsys):
    assert cli.main(["evaluate"] + arguments) == 1
    assert message in capsys.readouterr().err


# Findings of the runner's review

def test_time_limit_fails_the_candidate_that_overruns_it(tmp_path):
    print("a candidate that waits 30 s under a limit of 8 s a candidate", flush=True)
    tables = [follower(0.84), follower(0.84, reset_length=KILLED), follower(0.96)]
    outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path, per_process=3, timeout=8)[
        runner.job(str(BENCH), TT)]
    assert not outcomes[1].ok and "within 8 s a candidate" in outcomes[1].reason
    assert outcomes[0].ok and outcomes[2].ok


def test_condition_that_is_a_size_is_refused(tmp_path):
    with pytest.raises(runner.RunnerError, match="condition ibias is a size"):
        runner.run_batch([follower()], [runner.job(str(BENCH), TT, {"ibias": "2u"})], tmp_path)


@pytest.mark.parametrize("command", ["quit", "exit", "alterparam ibias = 1u", "source other.sp"])
def test_bench_that_ends_the_process_or_sets_a_size_is_refused(tmp_path, command):
    bench = tmp_path / "quits.sp"
    bench.write_text(moved(BENCH.read_text()).replace("let col_level = v(col)\n", f"let col_level = v(col)\n{command}\n"))
    with pytest.raises(runner.RunnerError, match="may not hold"):
        runner.run_batch([follower()], [runner.job(str(bench), TT)], tmp_path / "run")


def test_a_process_lost_before_its_first_candidate_runs_once_more(tmp_path, monkeypatch):
    print("the first process is reported killed before it printed anything", flush=True)
    real = runner.run_process
    calls = []

    def lost_once(text, folder, timeout=None):
        calls.append(folder)
        return ("", -9) if len(calls) == 1 else real(text, folder, timeout)

    monkeypatch.setattr(runner, "run_process", lost_once)
    outcomes = runner.run_batch([follower(), follower(0.96)], [runner.job(str(BENCH), TT)], tmp_path,
                                per_process=2)[runner.job(str(BENCH), TT)]
    assert len(calls) == 2 and all(outcome.ok for outcome in outcomes)


def test_a_process_lost_twice_before_its_first_candidate_fails_them(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "run_process", lambda text, folder, timeout=None: ("", -9))
    outcomes = runner.run_batch([follower(), follower(0.96)], [runner.job(str(BENCH), TT)], tmp_path,
                                per_process=2)[runner.job(str(BENCH), TT)]
    assert all(not outcome.ok and "killed by signal 9" in outcome.reason for outcome in outcomes)


def test_figures_of_finished_candidates_stand_after_a_late_exit_code(tmp_path, monkeypatch):
    print("ngspice reports exit code 1 after both candidates ended", flush=True)
    real = runner.run_process
    monkeypatch.setattr(runner, "run_process", lambda text, folder, timeout=None: (real(text, folder, timeout)[0], 1))
    outcomes = runner.run_batch([follower(), follower(0.96)], [runner.job(str(BENCH), TT)], tmp_path,
                                per_process=2)[runner.job(str(BENCH), TT)]
    assert all(outcome.ok for outcome in outcomes)


def test_printed_and_measured_figures_agree_to_the_printed_digits(tmp_path, monkeypatch):
    monkeypatch.setitem(measures.BENCHES, "twice", lambda folder: {"Level": 1.2345678912345})
    job = runner.job("twice.sp", TT)
    assert runner.measure(job, ["level = 1.234567891"], tmp_path) == {"level": 1.2345678912345}
    with pytest.raises(measures.MeasureError, match="printed as"):
        runner.measure(job, ["level = 1.2345"], tmp_path)
    monkeypatch.setitem(measures.BENCHES, "twice", lambda folder: {"level": float("inf")})
    with pytest.raises(measures.MeasureError, match="not a finite number"):
        runner.measure(job, [], tmp_path)


def test_jobs_whose_labels_match_keep_their_own_folders(tmp_path):
    print("vpd given as 1.2 and as the text 1.2", flush=True)
    jobs = [runner.job(str(BENCH), TT, {"vpd": 1.2}), runner.job(str(BENCH), TT, {"vpd": "1.2"})]
    outcomes = runner.run_batch([follower()], jobs, tmp_path)
    assert jobs[0].label == jobs[1].label
    assert level(outcomes[jobs[0]][0]) == level(outcomes[jobs[1]][0])
    assert len(list(tmp_path.glob("*_follower_op_tt_vpd_1.2"))) == 2


def test_a_bench_that_prints_a_marker_keeps_its_figures(tmp_path):
    print("the bench echoes the runner's marker words", flush=True)
    bench = tmp_path / "spoof.sp"
    bench.write_text(moved(BENCH.read_text()).replace(
        "if flag < 0.545\n", "echo sweep-sizer candidate 0 ends\nif flag < 0.545\n"))
    outcomes = runner.run_batch([follower()], [runner.job(str(bench), TT)], tmp_path / "run")[
        runner.job(str(bench), TT)]
    assert outcomes[0].ok, outcomes[0].reason


def test_candidate_folders_are_removed_when_asked(tmp_path):
    outcomes = runner.run_batch([follower(), follower(0.96)], [runner.job(str(BENCH), TT)], tmp_path,
                                per_process=2, keep_files=False)[runner.job(str(BENCH), TT)]
    assert all(outcome.ok for outcome in outcomes)
    assert not list(tmp_path.glob("*/*/process*/c*"))


def test_trim_unit_too_long_for_the_column_is_rejected_alone(tmp_path):
    tables = [follower(), runner.candidate(follower(), {"trim_unit_l": 8.0})]
    outcomes = runner.run_batch(tables, [runner.job(str(BENCH), TT)], tmp_path)[runner.job(str(BENCH), TT)]
    assert outcomes[0].ok
    assert "longer than a row of the column holds" in outcomes[1].reason


def test_a_job_runs_only_for_the_candidates_that_its_subset_names(tmp_path):
    print("two jobs, each asked for one of three candidates, against the batch of all", flush=True)
    tables = [follower(0.84, 0.5), follower(0.84, 0.7), follower(0.84, 0.9)]
    jobs = [runner.job(str(BENCH), TT, {"vpd": 1.2}), runner.job(str(BENCH), TT, {"vpd": 1.1})]
    whole = runner.run_batch(tables, jobs, tmp_path / "whole")
    part = runner.run_batch(tables, jobs, tmp_path / "part", subsets={jobs[0]: {2}, jobs[1]: {0, 1}})
    assert level(part[jobs[0]][2]) == level(whole[jobs[0]][2])
    assert [level(part[jobs[1]][index]) for index in (0, 1)] == [level(whole[jobs[1]][index]) for index in (0, 1)]
    for entry, index in ((jobs[0], 0), (jobs[0], 1), (jobs[1], 2)):
        assert not part[entry][index].ok and part[entry][index].reason.startswith("not asked to run")
