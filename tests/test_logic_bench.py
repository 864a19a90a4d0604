# ============================================================================
# test_logic_bench.py  Sequencer bench and reset test against broken copies
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILES = ["rtl/lavis_sequencer.sv", "flow/synth.tcl", "scripts/logic_bench.sh",
         "benches/logic/lavis_sequencer_tb.sv", "benches/logic/lavis_sequencer_reset_tb.sv"]
FAULT = ROOT / "tests" / "faults" / "ready_sync_clear.patch"
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} no longer holds {old!r}"
    path.write_text(text.replace(old, new))


def project(tmp_path, rtl_edit=None, patch=None):
    """Copy of the files the bench needs, with the sequencer synthesised."""
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    copy = tmp_path / "project"
    for name in FILES:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    if rtl_edit:
        edit(copy / "rtl" / "lavis_sequencer.sv", *rtl_edit)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl"], cwd=copy,
                            env={**os.environ, "TMPDIR": "/tmp"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return copy


def run_bench(copy, run_dir=None):
    env = {**os.environ}
    env.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        env["SIGNOFF_DIR"] = str(run_dir)
    result = subprocess.run(["bash", "scripts/logic_bench.sh"], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=600)
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def figures_of(tmp_path, **keywords):
    run_dir = tmp_path / "run"
    result, figures = run_bench(project(tmp_path, **keywords), run_dir)
    assert result.returncode == 0, result.stdout + result.stderr
    assert list(figures) == ["bench_failures", "reset_unknowns"]
    return figures, (run_dir / "bench.log").read_text()


# ----------------------------------------------------------------------------
# Clean and broken sequencers
# ----------------------------------------------------------------------------

def test_sequencer_as_drawn_passes(tmp_path):
    figures, _ = figures_of(tmp_path)
    assert figures == {"bench_failures": 0, "reset_unknowns": 0}


def test_one_flop_switch_synchroniser_is_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "wake_cycles == 2'd3 && switch_sync[1]", "wake_cycles == 2'd3 && switch_sync[0]"))
    assert figures["bench_failures"] > 0
    assert "ready rose before sw_ok passed its synchroniser" in log


def test_one_flop_release_synchroniser_is_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "assign released = release_sync[1];", "assign released = release_sync[0];"))
    assert figures["bench_failures"] > 0
    assert "en rose 2 edges after the clear was released" in log


def test_three_wake_cycles_are_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "wake_cycles == 2'd3 && switch_sync[1]", "wake_cycles >= 2'd2 && switch_sync[1]"))
    assert figures["bench_failures"] > 0
    assert "ready rose after 3 cycles in WAKE" in log


def test_clock_running_in_ready_is_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "assign clock_enable = clear_n & ~active;", "assign clock_enable = clear_n;"))
    assert figures["bench_failures"] > 0
    assert "gated clock edge in READY" in log


def test_clock_running_in_a_clear_is_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "assign clock_enable = clear_n & ~active;", "assign clock_enable = ~active;"))
    assert figures["bench_failures"] > 0
    assert "gated clock edge while the clear is asserted" in log


def test_trig_left_out_of_the_clear_is_caught(tmp_path):
    figures, log = figures_of(tmp_path, rtl_edit=(
        "assign clear_n = rst_n & ~pd & ~trig;", "assign clear_n = rst_n & ~pd;"))
    assert figures["bench_failures"] > 0
    assert re.search(r"en still 1 \S+ ns after trig", log)


def test_planted_fault_gives_unknowns(tmp_path):
    figures, _ = figures_of(tmp_path, patch=FAULT)
    assert figures["reset_unknowns"] > 0
    gates = (tmp_path / "run" / "reset_gates_rst_n.log").read_text()
    assert int(FIGURE.search(gates).group(2)) > 0


# ----------------------------------------------------------------------------
# Runs that cannot complete
# ----------------------------------------------------------------------------

def test_fails_without_a_run_folder(tmp_path):
    result, figures = run_bench(project(tmp_path))
    assert result.returncode != 0
    assert figures == {}


def test_fails_on_a_stale_netlist(tmp_path):
    copy = project(tmp_path)
    rtl = copy / "rtl" / "lavis_sequencer.sv"
    netlist = copy / "build" / "lavis_sequencer.json"
    stamp = netlist.stat().st_mtime
    os.utime(rtl, (stamp + 10, stamp + 10))
    result, figures = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert "older than" in result.stderr
    assert figures == {}


def test_fails_when_the_bench_does_not_compile(tmp_path):
    copy = project(tmp_path)
    edit(copy / "benches" / "logic" / "lavis_sequencer_tb.sv", "endmodule", "endmodul")
    result, figures = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert "compile of bench failed" in result.stderr
    assert figures == {}


def test_fails_when_the_bench_stops_at_its_limit(tmp_path):
    copy = project(tmp_path)
    edit(copy / "benches" / "logic" / "lavis_sequencer_tb.sv",
         "RUN_LIMIT    = 2.0e6", "RUN_LIMIT    = 2.0e3")
    result, figures = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert "did not reach its end" in result.stderr
    assert figures == {}


def test_fails_when_the_reset_test_stops_at_its_limit(tmp_path):
    copy = project(tmp_path)
    edit(copy / "benches" / "logic" / "lavis_sequencer_reset_tb.sv",
         "RUN_LIMIT    = 1.0e6", "RUN_LIMIT    = 2.0e3")
    result, figures = run_bench(copy, tmp_path / "run")
    assert result.returncode != 0
    assert "reset test did not reach its end" in result.stderr
    assert figures == {}
