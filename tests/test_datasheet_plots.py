"""Datasheet curve readers"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import pulse  # noqa: E402
import wrdata  # noqa: E402


def run_tree(tmp_path, bench, case, folder="tt_idark_35n_npz_40.0"):
    target = tmp_path / f"gercap.sim.{bench}" / "spec" / bench / folder
    shutil.copytree(CASES / case, target)
    return target


# Known answers
def test_run_header_is_read():
    run = datasheet_plots.read_run(CASES / "datasheet_residual", "residual")
    assert run.corner == "tt"
    assert run.conditions == "1.2 V, 27 C"
    assert run.parameters == {"vdd": 1.2, "idark": pytest.approx(35e-9, abs=0), "npz": 40.0}
    assert run.netlist == "extracted core"
    assert run.label() == "tt, extracted core"


def test_open_loop_core_is_schematic():
    run = datasheet_plots.read_run(CASES / "datasheet_loop", "loop")
    assert run.netlist == "schematic core"
    assert run.parameters["cdet"] == pytest.approx(3.7e-12, abs=0)


def test_pulse_trace_known_answer():
    run = datasheet_plots.read_run(CASES / "datasheet_residual", "residual")
    time, level = datasheet_plots.read_trace(run, "pz.dat")
    assert time.size == 61
    result = pulse.residual(time, level, 20e-9, 1e-6)
    assert result["baseline"] == pytest.approx(2e-3, rel=1e-9, abs=0)
    assert result["amplitude"] == pytest.approx(10e-3, rel=1e-9, abs=0)
    assert result["signed"] == pytest.approx(1.0, rel=1e-2, abs=0)


def test_runs_are_found_and_ordered(tmp_path):
    run_tree(tmp_path, "residual", "datasheet_residual", "tt_idark_35n_npz_40.0")
    low = run_tree(tmp_path, "residual", "datasheet_residual", "tt_idark_35n_npz_10.0")
    deck = low / "run.sp"
    deck.write_text(deck.read_text().replace(".param npz=40.0", ".param npz=10.0"))
    runs = datasheet_plots.find_runs(tmp_path, "residual", "tt", order="npz")
    assert [run.parameters["npz"] for run in runs] == [10.0, 40.0]


def test_post_options_come_from_the_configuration():
    options = datasheet_plots.post_arguments("inl")
    assert len(options.t0) == len(options.charge) == 6
    assert options.full_scale == pytest.approx(100e-15, abs=0)
    settle = datasheet_plots.post_arguments("startup")
    assert settle.tol == pytest.approx(2e-3, abs=0)


def test_pulse_curve_names_its_generator(tmp_path):
    run_tree(tmp_path / "runs", "residual", "datasheet_residual")
    datasheet_plots.plot_pz_pulse(tmp_path / "runs", tmp_path)
    from PIL import Image
    with Image.open(tmp_path / "datasheet_pz_pulse.png") as picture:
        assert picture.size == (640, 400)
        assert "scripts/datasheet_plots.py" in picture.info["Description"]


# Files that must fail
def test_missing_data_file_fails(tmp_path):
    folder = run_tree(tmp_path, "residual", "datasheet_residual")
    (folder / "pz.dat").unlink()
    run = datasheet_plots.read_run(folder, "residual")
    with pytest.raises(wrdata.WrdataError, match="file not found"):
        datasheet_plots.read_trace(run, "pz.dat")


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="no run of bench residual"):
        datasheet_plots.find_runs(tmp_path, "residual", "tt")
    folder = run_tree(tmp_path, "residual", "datasheet_residual")
    (folder / "run.sp").unlink()
    with pytest.raises(datasheet_plots.PlotError, match="run the bench first"):
        datasheet_plots.find_runs(tmp_path, "residual", "tt")


def test_garbled_data_line_fails(tmp_path):
    folder = run_tree(tmp_path, "residual", "datasheet_residual")
    shutil.copy(CASES / "datasheet_pz_garbled.dat", folder / "pz.dat")
    run = datasheet_plots.read_run(folder, "residual")
    with pytest.raises(wrdata.WrdataError, match="line 31 is not numeric"):
        datasheet_plots.read_trace(run, "pz.dat")


def test_garbled_parameter_fails(tmp_path):
    folder = run_tree(tmp_path, "residual", "datasheet_residual")
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param npz=40.0", ".param npz=4o"))
    with pytest.raises(datasheet_plots.PlotError, match="not a number"):
        datasheet_plots.read_run(folder, "residual")


def test_failed_curve_sets_the_exit_code(tmp_path, capsys):
    assert datasheet_plots.main(["--runs", str(tmp_path), "--out", str(tmp_path), "loop_gain"]) == 1
    assert "no run of bench loop" in capsys.readouterr().err


def test_shaped_pulses_need_both_modes(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="no run of bench shaper"):
        datasheet_plots.plot_shaped_pulses(tmp_path, tmp_path)
