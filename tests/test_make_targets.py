# ============================================================================
# test_make_targets.py  Bench targets build what they simulate
# ============================================================================

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = ("lavis_detector", "lavis_gating", "lavis_switch")


# ----------------------------------------------------------------------------
# Fresh copy of the tracked files
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    for tool in ("git", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    folder = tmp_path_factory.mktemp("clone")
    for name in listing.stdout.decode().split("\0"):
        source = ROOT / name
        if not name or not source.exists():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    assert (folder / "Makefile").is_file()
    assert not (folder / "build").exists()
    return folder


# ----------------------------------------------------------------------------
# Dry runs
# ----------------------------------------------------------------------------

# A bench must reach the sequencer netlist, the drawn blocks and their LVS
# netlists before its simulation, as `make` does on a fresh clone.
@pytest.mark.parametrize("arguments, command", [
    ([], "signoff sim signoff/lavis.toml system"),
    (["hbm", "CORNER=slow"], "signoff sim signoff/lavis.toml hbm --corner slow"),
    (["model"], "signoff sim signoff/lavis.toml model"),
    (["crossings"], "signoff sim crossings/lavis.toml"),
    (["convergence"], "signoff sim convergence/lavis.toml"),
    (["ramps"], "signoff sim ramps/lavis.toml power_up"),
])
def test_bench_target_builds_its_netlists(fresh, arguments, command):
    result = subprocess.run(["make", "-n"] + arguments, cwd=fresh, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    simulation = next((number for number, line in enumerate(lines) if command in line), None)
    assert simulation is not None, f"make -n {' '.join(arguments)} never runs {command}"

    needed = ["build/lavis_sequencer.sp", "build/lavis_oxide.sp"]
    needed += [f"cells={cell} " for cell in DRAWN]
    needed += [f"> build/lvs/{cell}.sp" for cell in DRAWN]
    for text in needed:
        builds = [number for number, line in enumerate(lines) if text in line]
        assert builds and builds[0] < simulation, f"make -n {' '.join(arguments)} runs {command} without {text}"
