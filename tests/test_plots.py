# ============================================================================
# test_plots.py  Tests of the datasheet plot script's inputs
# ============================================================================

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def hbm_spec(tmp_path, logs):
    """Spec folder with one hbm run folder a corner, each holding a case log."""
    spec = tmp_path / "spec"
    for corner, log in logs.items():
        run = spec / "hbm" / corner
        run.mkdir(parents=True)
        if log is not None:
            shutil.copy(CASES / log, run / "run.log")
        (run / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n")
    return spec


# ----------------------------------------------------------------------------
# Worst HBM case
# ----------------------------------------------------------------------------

def test_worst_case_first_in_its_run(tmp_path):
    run, worst = plots.choose_hbm([hbm_spec(tmp_path, {"tt": "hbm_early.log"})])
    assert (worst["corner"], worst["raw"], worst["peak"]) == ("tt", "oxide_case1", 4.4)
    assert (worst["mode"], worst["inductance"]) == (1, "7.5u")


def test_worst_case_last_in_its_run(tmp_path):
    run, worst = plots.choose_hbm([hbm_spec(tmp_path, {"tt": "hbm_late.log"})])
    assert (worst["corner"], worst["raw"], worst["peak"]) == ("tt", "oxide_case4", 4.6)
    assert (worst["mode"], worst["inductance"]) == (3, "1p")


@pytest.mark.parametrize("logs, corner", [
    ({"tt": "hbm_early.log", "slow": "hbm_late.log"}, "slow"),
    ({"tt": "hbm_late.log", "slow": "hbm_early.log"}, "tt"),
])
def test_worst_corner_in_both_orders(tmp_path, logs, corner):
    run, worst = plots.choose_hbm([hbm_spec(tmp_path, logs)])
    assert worst["corner"] == corner
    assert run.name == corner
    assert (worst["raw"], worst["peak"]) == ("oxide_case4", 4.6)


def test_tie_keeps_the_first_corner():
    cases = [{"peak": 3.0, "raw": "oxide_case1"}]
    assert plots.worst_hbm([("tt", cases), ("slow", cases)])["corner"] == "tt"


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_run_log_fails(tmp_path):
    spec = hbm_spec(tmp_path, {"tt": "hbm_late.log", "slow": None})
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.choose_hbm([spec])


def test_missing_hbm_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="bench hbm"):
        plots.choose_hbm([tmp_path / "spec"])


def test_case_without_waveform_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="waveform files"):
        plots.choose_hbm([hbm_spec(tmp_path, {"tt": "hbm_no_raw.log"})])


def test_figure_that_disagrees_with_its_cases_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="node_peak_v"):
        plots.choose_hbm([hbm_spec(tmp_path, {"tt": "hbm_wrong_peak.log"})])


def test_missing_waveform_of_the_worst_case_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="oxide_case4"):
        plots.load_hbm([hbm_spec(tmp_path, {"tt": "hbm_late.log"})])


def test_cut_table_fails():
    with pytest.raises(plots.PlotError, match="ron_cut.txt:4"):
        plots.read_columns(CASES / "ron_cut.txt", ["pad_v", "ron_ohm"])


def test_missing_spec_folder_exits_with_one_line(tmp_path):
    out = tmp_path / "plots"
    out.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none"), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "none" in result.stderr
    assert not list(out.iterdir())


def test_empty_spec_folder_draws_nothing(tmp_path):
    spec = hbm_spec(tmp_path, {"tt": "hbm_late.log"})
    out = tmp_path / "plots"
    out.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(spec), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bench ron" in result.stderr
    assert not list(out.iterdir())
