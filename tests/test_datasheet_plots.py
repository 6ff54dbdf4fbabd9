# ==============================================================================
# test_datasheet_plots.py : readers and figures of the datasheet plots
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLEEP = CASES / "datasheet_sleep"
BITFAIL = CASES / "datasheet_bitfail"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402


def inverter(x, supply, trip, gain=40.0):
    return supply * 0.5 * (1.0 - np.tanh(0.5 * gain * (x - trip)))


def write_butterfly(path, supply=1.2):
    x = np.linspace(-0.05, supply + 0.05, 60)
    np.savetxt(path, np.column_stack([x, inverter(x, supply, 0.55), x, inverter(x, supply, 0.65)]))


def write_read_wave(path):
    time = np.linspace(0, 28e-9, 200)
    columns = []
    for level in (1.0, 0.5, 1.2, 0.0):
        columns += [time, np.full_like(time, level)]
    np.savetxt(path, np.column_stack(columns))


def whole_run(tmp_path):
    """A spec folder with one run of each bench that the plots read."""
    run = tmp_path / "spec"
    shutil.copytree(SLEEP / "spec", run)
    for corner in ("tt_1p20V_27C", "ff_1p32V_70C"):
        hold = run / "hold" / corner
        hold.mkdir(parents=True)
        write_butterfly(hold / "butterfly.txt")
        (hold / "run.log").write_text("retention_errors = 0\nvvss_mv = 216.4\nsnm_mv = 400.0\n")
    read = run / "read" / "tt_1p20V_27C_temp_0"
    read.mkdir(parents=True)
    write_read_wave(read / "read_wave.txt")
    return run


def arguments(run, out, *extra):
    return [str(run), str(out), "--hold-corners", "tt_1p20V_27C,ff_1p32V_70C",
            "--read-folder", "tt_1p20V_27C_temp_0", "--sleep-corners", "tt_1p20V_27C,ff_1p32V_70C",
            "--bitfail", str(BITFAIL / "bitfail.csv"), *extra]


# ------------------------------------------------------------------------------
# Run log figures
# ------------------------------------------------------------------------------

def test_figures_of_a_run_log():
    figures = plots.read_figures(SLEEP / "spec" / "sleep" / "ff_1p32V_70C" / "run.log")
    assert figures["i_sleep_na"] == 79.0
    assert figures["vvss_mv"] == 227.1
    assert figures["vddp_mv"] == 12.0
    assert figures["retention_errors"] == 0
    # ngspice's own lines with an equals sign are not figures
    assert "TEMP" not in figures and "Doing" not in figures


def test_corners_are_not_swapped():
    tt = plots.read_figures(SLEEP / "spec" / "sleep" / "tt_1p20V_27C" / "run.log")
    ff = plots.read_figures(SLEEP / "spec" / "sleep" / "ff_1p32V_70C" / "run.log")
    assert tt["i_sleep_na"] == 2.66
    assert ff["i_sleep_na"] == 79.0


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plots.InputError, match="run.log"):
        plots.read_figures(tmp_path / "sleep" / "tt_1p20V_27C" / "run.log")


def test_garbled_figure_fails():
    with pytest.raises(plots.InputError, match=r"run.log:5: i_sleep_na"):
        plots.read_figures(SLEEP / "garbled" / "sleep" / "tt_1p20V_27C" / "run.log")


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vvss_mv = 216.4\nvvss_mv = 0\n")
    with pytest.raises(plots.InputError, match="twice"):
        plots.read_figures(log)


def test_figure_that_is_not_finite_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_sleep_na = nan\n")
    with pytest.raises(plots.InputError, match="not finite"):
        plots.read_figures(log)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_sleep_na = 2.66\nvvss_mv = 216.4\n")
    with pytest.raises(plots.InputError, match="vddp_mv"):
        plots.need(plots.read_figures(log), ["i_sleep_na", "vvss_mv", "vddp_mv"], log)


# ------------------------------------------------------------------------------
# Waveforms and butterflies
# ------------------------------------------------------------------------------

def test_read_wave_columns_in_order(tmp_path):
    path = tmp_path / "read_wave.txt"
    write_read_wave(path)
    time, traces = plots.read_columns(path, 4)
    assert time[-1] == pytest.approx(28e-9)
    assert [trace[0] for trace in traces] == [1.0, 0.5, 1.2, 0.0]


def test_read_wave_with_a_missing_vector_fails(tmp_path):
    path = tmp_path / "read_wave.txt"
    time = np.linspace(0, 28e-9, 20)
    np.savetxt(path, np.column_stack([time, time, time, time, time, time]))
    with pytest.raises(plots.InputError, match="8 columns"):
        plots.read_columns(path, 4)


def test_garbled_read_wave_fails(tmp_path):
    path = tmp_path / "read_wave.txt"
    write_read_wave(path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="read_wave.txt"):
        plots.read_columns(path, 4)


def test_missing_butterfly_fails(tmp_path):
    with pytest.raises(plots.InputError, match="butterfly.txt"):
        plots.read_butterfly(tmp_path / "butterfly.txt")


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------

def test_bitfail_rows_by_corner():
    corners = plots.read_bitfail(BITFAIL / "bitfail.csv")
    assert list(corners) == ["tt_1p20V_27C", "ff_1p32V_70C"]
    assert [row["cell_supply_mv"] for row in corners["ff_1p32V_70C"]] == [300, 600]
    assert corners["ff_1p32V_70C"][0]["p_512"] == 1.6e-02
    assert corners["tt_1p20V_27C"][1]["p_bit"] == 3.7e-51


def test_probabilities_are_clipped_at_the_floor():
    clipped = plots.clip_probability([3.7e-51, 1e-30, 2e-5])
    assert list(clipped) == [1e-30, 1e-30, 2e-5]


def test_corner_labels():
    assert plots.corner_label("tt_1p20V_27C") == "tt 1.20 V 27 C"
    assert plots.corner_label("ss_1p08V_0C") == "ss 1.08 V 0 C"


def test_garbled_bitfail_row_fails():
    with pytest.raises(plots.InputError, match="bitfail_garbled.csv:3"):
        plots.read_bitfail(BITFAIL / "bitfail_garbled.csv")


def test_bitfail_with_another_header_fails(tmp_path):
    path = tmp_path / "bitfail.csv"
    text = (BITFAIL / "bitfail.csv").read_text().replace("p_512", "p_256")
    path.write_text(text)
    with pytest.raises(plots.InputError, match="header"):
        plots.read_bitfail(path)


def test_probability_above_one_fails(tmp_path):
    path = tmp_path / "bitfail.csv"
    lines = (BITFAIL / "bitfail.csv").read_text().splitlines()
    lines[1] = lines[1].replace("6.5e-05", "6.5e+05")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.InputError, match="outside 0 to 1"):
        plots.read_bitfail(path)


def test_missing_bitfail_fails(tmp_path):
    with pytest.raises(plots.InputError, match="bitfail.csv"):
        plots.read_bitfail(tmp_path / "bitfail.csv")


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_every_plot_is_written(tmp_path):
    from PIL import Image

    out = tmp_path / "doc"
    plots.main(arguments(whole_run(tmp_path), out))
    for name in ("hold_butterfly", "read_waveforms", "retention_by_corner", "bitfail_vs_supply"):
        path = out / f"{name}.png"
        assert path.stat().st_size < 100_000
        assert Image.open(path).size[0] == 800


def test_skipped_plot_is_not_written(tmp_path):
    out = tmp_path / "doc"
    plots.main(arguments(whole_run(tmp_path), out, "--skip", "bitfail", "--skip", "hold"))
    assert sorted(path.name for path in out.iterdir()) == ["read_waveforms.png", "retention_by_corner.png"]


def test_hold_from_another_run(tmp_path):
    run = whole_run(tmp_path)
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (run / "hold").rename(nominal / "hold")
    out = tmp_path / "doc"
    with pytest.raises(plots.InputError, match="butterfly.txt"):
        plots.main(arguments(run, out, "--skip", "read", "--skip", "retention", "--skip", "bitfail"))
    plots.main(arguments(run, out, "--hold-run", str(nominal), "--skip", "read", "--skip", "retention",
                         "--skip", "bitfail"))
    assert (out / "hold_butterfly.png").exists()


def test_missing_corner_exits_with_its_path(tmp_path):
    run = whole_run(tmp_path)
    command = [sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"),
               *arguments(run, tmp_path / "doc", "--skip", "hold", "--skip", "read", "--skip", "bitfail")]
    command[command.index("--sleep-corners") + 1] = "tt_1p20V_27C,ss_1p08V_0C"
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sleep/ss_1p08V_0C/run.log" in result.stderr
    assert not (tmp_path / "doc" / "retention_by_corner.png").exists()
