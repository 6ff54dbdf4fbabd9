# =============================================================================
# test_run_times.py : run-time table of a sign-off out folder
# =============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import run_times  # noqa: E402

USAGE = """Total elapsed time (seconds) = {elapsed}
Subckt and Param expansion time = 2.0
Netlist parsing time = 1.0
Total iterations = {iterations}
Circuit Equations = {equations}
Transient timepoints = {points}
Accepted timepoints = 0
Rejected timepoints = {rejected}
Total analysis time (seconds) = 30.0
Matrix load time = {load}
Matrix factor time = 2.0
Matrix solve time = 0.5
"""


def usage(elapsed, iterations, points=0, rejected=0, load=25.0, equations=4630):
    return USAGE.format(elapsed=elapsed, iterations=iterations, points=points, rejected=rejected, load=load,
                        equations=equations)


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


def make_run(folder, end, rusage=(), log="run.log"):
    """A run folder whose rusage files are written in the order given."""
    for number, text in enumerate(rusage):
        write(folder / f"rusage_{'zyx'[number]}.txt", text, end - 10 + number)
    write(folder / log, "log\n", end)


def test_last_rusage_file_of_a_circuit_holds_its_totals(tmp_path):
    run = tmp_path / "spec" / "read" / "ff_sample_1"
    # a transient, then a DC sweep of the same circuit: the totals grow
    make_run(run, 1100, [usage(33, 4000, 1200, 250, load=25), usage(40, 5000, 1200, 250, load=31)])
    total = run_times.run_usage(run)
    assert total["iterations"] == 5000
    assert total["load_s"] == 31
    assert total["points"] == 1200
    assert total["elapsed_s"] == 40


def test_reset_starts_a_new_circuit(tmp_path):
    run = tmp_path / "spec" / "hold" / "sf_sample_1"
    # the array's retention point, then the butterfly cells alone after a reset
    make_run(run, 1100, [usage(2.5, 28, load=0.35, equations=3684), usage(3.0, 544, load=0.04, equations=86)])
    total = run_times.run_usage(run)
    assert total["iterations"] == 572
    assert total["load_s"] == pytest.approx(0.39)
    assert total["elapsed_s"] == 3.0
    # fewer iterations than the file before also start a new circuit
    make_run(tmp_path / "b", 1100, [usage(2.5, 600, equations=86), usage(3.0, 100, equations=86)])
    assert run_times.run_usage(tmp_path / "b")["iterations"] == 700


def test_nested_decks_add_up(tmp_path):
    run = tmp_path / "spec" / "model" / "ff"
    make_run(run / "read_extracted", 1040, [usage(40, 4000, 1200, 250)])
    make_run(run / "access", 1060, [usage(20, 1500, 450, 10)])
    write(run / "command.log", "log\n", 1200)
    total = run_times.run_usage(run)
    assert total["iterations"] == 5500
    assert total["points"] == 1650
    assert total["elapsed_s"] == 60
    runs = run_times.bench_runs(tmp_path)["model"]
    assert runs[0][1:3] == (1140, 1200)


def test_summary_orders_by_start_and_times_runs(tmp_path):
    make_run(tmp_path / "spec" / "hold" / "tt_sample_1", 1126, [usage(6, 60)])
    make_run(tmp_path / "spec" / "hold" / "tt_sample_2", 1136, [usage(10, 270)])
    make_run(tmp_path / "spec" / "macro" / "tt", 2200, [usage(1200, 80000, 24000, 3000)])
    rows = run_times.summary(run_times.bench_runs(tmp_path))
    assert [row["bench"] for row in rows] == ["macro", "hold"]
    hold = rows[1]
    assert hold["runs"] == 2
    assert hold["start_min"] == pytest.approx(2.0)
    assert hold["end_min"] == pytest.approx((1136 - 1000) / 60)
    assert hold["median_s"] == pytest.approx(8.0)
    assert (hold["least_s"], hold["greatest_s"]) == (6, 10)
    assert hold["total_min"] == pytest.approx(16 / 60)
    assert hold["usage"]["iterations"] == 330
    assert "macro" in run_times.table(rows)


def test_run_without_rusage_is_listed_as_such(tmp_path):
    make_run(tmp_path / "spec" / "sequencer" / "tt", 1000, log="command.log")
    rows = run_times.summary(run_times.bench_runs(tmp_path))
    assert rows[0]["usage"] is None
    assert "no rusage files" in run_times.table(rows)


def test_missing_field_fails(tmp_path):
    path = tmp_path / "rusage_tran.txt"
    path.write_text(usage(10, 5).replace("Matrix load time", "Matrix lode time"))
    with pytest.raises(run_times.RunTimesError, match="Matrix load time"):
        run_times.read_rusage(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "rusage_tran.txt"
    path.write_text(usage(10, 5).replace("Total iterations = 5", "Total iterations = five"))
    with pytest.raises(run_times.RunTimesError, match="five"):
        run_times.read_rusage(path)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "read" / "ff").mkdir(parents=True)
    with pytest.raises(run_times.RunTimesError, match="no log"):
        run_times.bench_runs(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    assert run_times.main([str(tmp_path)]) == 1
    (tmp_path / "spec").mkdir()
    assert run_times.main([str(tmp_path)]) == 1
