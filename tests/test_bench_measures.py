# ============================================================================
# test_bench_measures.py  Known answers for the benches' own measurements
# ============================================================================
#
# Each test runs a bench deck unchanged except for its circuit: the macro and
# the converter are replaced by ideal stand-ins from tests/cases/measures,
# whose figure is known in closed form.

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "measures"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CIRCUIT_INCLUDES = re.compile(r"^\.include\s+(\.\./cells/lavis\.sp|converter\.sp|\.\./build/\S+)\s*$",
                              re.IGNORECASE | re.MULTILINE)
BENCH_INCLUDES = re.compile(r"^\.include\s+(?!converter\.sp)(\w+\.sp)\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

def run_deck(tmp_path, bench, stub, vdd=1.2, params=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not STDCELLS.is_file():
        pytest.fail(f"kit standard cells missing: {STDCELLS}")

    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    body = BENCH_INCLUDES.sub(lambda match: (BENCHES / match.group(1)).read_text(), body)
    count = len(CIRCUIT_INCLUDES.findall(body))
    assert count >= 1, f"{bench}.sp includes no circuit to replace"
    body = CIRCUIT_INCLUDES.sub("", body, count=count)

    # As in signoff, the parameters come again at the end, past any default
    # that the deck sets itself.
    settings = [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in (params or {}).items()]
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".include {STDCELLS}",
        f".include {STUBS / stub}",
        ".option method=gear reltol=1e-4",
        ".temp 27",
    ] + settings)
    body = re.sub(r"^\.end\s*\Z", "\n".join(settings) + "\n.end\n", body, flags=re.MULTILINE | re.IGNORECASE)
    (tmp_path / "run.sp").write_text(f"{title}\n{header}\n{body}")
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
        + "set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return result, figures


def figure(tmp_path, bench, stub, name, **keywords):
    result, figures = run_deck(tmp_path, bench, stub, **keywords)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert name in figures, f"{bench} printed no {name}"
    return figures


# ----------------------------------------------------------------------------
# ron: dV/dI over the sweep
# ----------------------------------------------------------------------------

def test_ron_of_a_500_ohm_resistor(tmp_path):
    figures = figure(tmp_path, "ron", "ron_flat.sp", "ron_max_ohm")
    assert figures["ron_max_ohm"] == pytest.approx(500, rel=0.01)


def test_ron_worst_at_the_top(tmp_path):
    figures = figure(tmp_path, "ron", "ron_rising.sp", "ron_max_ohm")
    assert figures["ron_max_ohm"] == pytest.approx(900, rel=0.02)
    assert figures["ron_max_at_v"] > 1.1


def test_ron_worst_at_the_bottom(tmp_path):
    figures = figure(tmp_path, "ron", "ron_falling.sp", "ron_max_ohm")
    assert figures["ron_max_ohm"] == pytest.approx(900, rel=0.02)
    assert figures["ron_max_at_v"] < 0.05


# ----------------------------------------------------------------------------
# settle: error at the CDAC 100 ns after the step
# ----------------------------------------------------------------------------

def settle_error_lsb(vdd=1.2, resistance=1e3 + 3.7e3, capacitance=4e-12):
    """1 ns source ramp into one RC, error 100.5 ns after the ramp starts."""
    tau = resistance*capacitance
    ramp = 1e-9
    residue = (tau/ramp)*(math.exp(ramp/tau) - 1)*math.exp(-100.5e-9/tau)
    return residue*1024


def test_settle_error_of_an_rc(tmp_path):
    expected = settle_error_lsb()
    assert 4 < expected < 6
    figures = figure(tmp_path, "settle", "settle_rc.sp", "error_lsb")
    assert figures["error_lsb"] == pytest.approx(expected, rel=0.03)


def test_settle_fails_with_the_switch_unfinished(tmp_path):
    result, figures = run_deck(tmp_path, "settle", "settle_off.sp")
    assert result.returncode != 0
    assert "error_lsb" not in figures


# ----------------------------------------------------------------------------
# kickback: largest junction-to-well forward bias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stub", ["kickback_gate.sp", "kickback_nx.sp"])
def test_kickback_takes_the_largest_term(tmp_path, stub):
    figures = figure(tmp_path, "kickback", stub, "well_forward_v")
    assert figures["well_forward_v"] == pytest.approx(0.3, abs=0.005)


def test_kickback_reverse_bias_is_negative(tmp_path):
    figures = figure(tmp_path, "kickback", "kickback_reverse.sp", "well_forward_v")
    assert figures["well_forward_v"] == pytest.approx(-0.25, abs=0.005)


def test_kickback_fails_without_a_probed_node(tmp_path):
    result, figures = run_deck(tmp_path, "kickback", "kickback_no_nx.sp")
    assert result.returncode != 0
    assert "well_forward_v" not in figures


# ----------------------------------------------------------------------------
# system: worst sampled error over the conversions
# ----------------------------------------------------------------------------

def test_system_worst_sampled_error(tmp_path):
    # The full-scale steps (0.57 to 1.0 VDD onto a CDAC cleared to 0 V, and
    # 1.0 to 0 VDD onto one cleared to VDD) settle for the 125 ns sampling
    # window through 1 kOhm + 5.25 kOhm into 4 pF.
    expected = 1024*math.exp(-125e-9/25e-9)
    figures = figure(tmp_path, "system", "system_rc.sp", "error_lsb")
    assert figures["error_lsb"] == pytest.approx(expected, rel=0.05)


def test_system_fails_when_ready_never_rises(tmp_path):
    result, figures = run_deck(tmp_path, "system", "system_late.sp")
    assert result.returncode != 0
    assert "error_lsb" not in figures


# ----------------------------------------------------------------------------
# wake: time to ready and Ron with the gates frozen at ready
# ----------------------------------------------------------------------------

def test_wake_freezes_the_gates_at_ready(tmp_path):
    figures = figure(tmp_path, "wake", "wake_ramp.sp", "ron_at_ready_ohm")
    assert figures["ready_ns"] == pytest.approx(400, abs=2)
    assert figures["ron_at_ready_ohm"] == pytest.approx(1000, rel=0.02)
    assert figures["header_on_ns"] == pytest.approx(28.5, abs=1)
    assert figures["clear_release_ns"] == pytest.approx(40, abs=1)


def test_wake_fails_when_ready_never_rises(tmp_path):
    result, figures = run_deck(tmp_path, "wake", "wake_never.sp")
    assert result.returncode != 0
    assert "ron_at_ready_ohm" not in figures


# ----------------------------------------------------------------------------
# wake_held: second wake-up with ain holding its first level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("held", [1, 0.5, 0])
def test_wake_held_times_the_second_release(tmp_path, held):
    figures = figure(tmp_path, "wake_held", "wake_held_ramp.sp", "ron_at_ready_ohm", params={"held": held})
    assert figures["ready_ns"] == pytest.approx(400, abs=2)
    assert figures["switch_on_ns"] == pytest.approx(200, abs=2)
    assert figures["clear_release_ns"] == pytest.approx(40, abs=1)
    assert figures["ron_at_ready_ohm"] == pytest.approx(1333, rel=0.02)


def test_wake_held_fails_when_ain_follows_the_pad(tmp_path):
    result, figures = run_deck(tmp_path, "wake_held", "wake_held_ramp.sp", params={"held": 1, "gn_off": 1.2})
    assert result.returncode != 0
    assert "ain did not hold" in result.stdout
    assert "ready_ns" not in figures


def test_wake_held_fails_when_ready_never_rises(tmp_path):
    result, figures = run_deck(tmp_path, "wake_held", "wake_held_ramp.sp", params={"held": 1, "ready_delay": "2u"})
    assert result.returncode != 0
    assert "ready_ns" not in figures


# ----------------------------------------------------------------------------
# pulses: worst time to ready and worst frozen Ron over three pulses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stub, ready_ns, ron_ohm", [
    ("pulses_first.sp", 500, 2000),
    ("pulses_last.sp", 500, 2000),
])
def test_pulses_takes_the_worst_of_three(tmp_path, stub, ready_ns, ron_ohm):
    figures = figure(tmp_path, "pulses", stub, "ron_at_ready_ohm", params={"pulse_input": 1})
    assert figures["ready_ns"] == pytest.approx(ready_ns, abs=2)
    assert figures["ron_at_ready_ohm"] == pytest.approx(ron_ohm, rel=0.02)


def test_pulses_fails_when_ready_never_rises(tmp_path):
    result, figures = run_deck(tmp_path, "pulses", "wake_never.sp", params={"pulse_input": 1})
    assert result.returncode != 0
    assert "ron_at_ready_ohm" not in figures


# ----------------------------------------------------------------------------
# hbm: protected node behind 7.5 uH and behind 1 pH, worst of two modes
# ----------------------------------------------------------------------------

# Each deck's two modes get the levels in the order given. Behind 1 pH ain
# steps to 4.6 V less the 7.5 uH level, so the worse mode behind one network
# is the better one behind the other.
HBM_LEVELS = {
    "hbm": ("level_awake", "level_mid_wake"),
    "hbm_idle": ("level_power_down", "level_unpowered"),
    "hbm_neg": ("level_awake", "level_mid_wake"),
    "hbm_neg_idle": ("level_power_down", "level_unpowered"),
}


def hbm_params(bench, first, second, **changes):
    names = ("level_awake", "level_mid_wake", "level_power_down", "level_unpowered")
    params = {name: min(first, second) for name in names}
    params.update(dict(zip(HBM_LEVELS[bench], (first, second))))
    params.update(step_sum=4.6, pad_load=100, stall_time=1)
    params.update(changes)
    return params


@pytest.mark.parametrize("bench", sorted(HBM_LEVELS))
@pytest.mark.parametrize("first, second", [(2.0, 1.6), (1.6, 2.0)])
def test_hbm_node_figures_of_each_network(tmp_path, bench, first, second):
    params = hbm_params(bench, first, second)
    if "neg" in bench:
        figures = figure(tmp_path, bench, "hbm_levels.sp", "node_min_step_v", params=params)
        assert figures["node_min_inductor_v"] == pytest.approx(-2.0, abs=0.005)
        assert figures["node_min_step_v"] == pytest.approx(-3.0, abs=0.005)
        assert figures["node_min_v"] == pytest.approx(-3.0, abs=0.005)
        assert figures["pad_min_v"] < -100
    else:
        figures = figure(tmp_path, bench, "hbm_levels.sp", "node_peak_step_v", params=params)
        assert figures["node_peak_inductor_v"] == pytest.approx(2.0, abs=0.005)
        assert figures["node_peak_step_v"] == pytest.approx(3.0, abs=0.005)
        assert figures["node_peak_v"] == pytest.approx(3.0, abs=0.005)
        assert figures["pad_peak_v"] > 100


@pytest.mark.parametrize("bench", ["hbm", "hbm_neg_idle"])
def test_hbm_fails_when_the_zap_misses_the_pad(tmp_path, bench):
    result, figures = run_deck(tmp_path, bench, "hbm_levels.sp",
                               params=hbm_params(bench, 2.0, 1.6, pad_load="1m"))
    assert result.returncode != 0
    assert "the zap did not reach the pad" in result.stdout
    assert not {"node_peak_inductor_v", "node_min_inductor_v"} & set(figures)


# The finer step control of `make convergence` comes in as parameters.
@pytest.mark.parametrize("bench", ["hbm_idle", "hbm_neg"])
def test_hbm_fails_when_the_transient_stops(tmp_path, bench):
    params = hbm_params(bench, 2.0, 1.6, stall_time="1.6u", truncation_tolerance=0.5, step_limit="1n")
    result, figures = run_deck(tmp_path, bench, "hbm_levels.sp", params=params)
    assert "step control: trtol 0.5, step limit 1E-09 s" in result.stdout
    assert result.returncode != 0
    assert "the transient stopped" in result.stdout
    assert not {"node_peak_step_v", "node_min_step_v"} & set(figures)


# ----------------------------------------------------------------------------
# startup and power_up: whole-run peaks of the clamp current and of trig
# ----------------------------------------------------------------------------

CLAMP_PULSES = {"trig_short": 1.2, "trig_long": 1.0, "clamp_short": "100u", "clamp_long": "40u", "stall_time": 1}


@pytest.mark.parametrize("short, long", [((100, 1.2), (40, 1.0)), ((40, 1.0), (100, 1.2))])
def test_startup_peaks_of_each_ramp(tmp_path, short, long):
    params = {"clamp_short": f"{short[0]}u", "trig_short": short[1],
              "clamp_long": f"{long[0]}u", "trig_long": long[1], "stall_time": 1}
    figures = figure(tmp_path, "startup", "startup_clamp.sp", "clamp_peak_long_ramp_ua", params=params)
    assert figures["clamp_peak_short_ramp_ua"] == pytest.approx(short[0], rel=0.01)
    assert figures["clamp_peak_long_ramp_ua"] == pytest.approx(long[0], rel=0.01)
    assert figures["trig_peak_short_ramp_v"] == pytest.approx(short[1], abs=0.005)
    assert figures["trig_peak_long_ramp_v"] == pytest.approx(long[1], abs=0.005)

    # Both pulses are over well before the end of the run.
    assert figures["trig_v"] == pytest.approx(0, abs=0.005)
    assert figures["clamp_ua"] < 0.1
    assert figures["ready_ns"] == pytest.approx(300, abs=2)


def test_startup_fails_when_the_long_ramp_stops(tmp_path):
    result, figures = run_deck(tmp_path, "startup", "startup_clamp.sp",
                               params={**CLAMP_PULSES, "stall_time": "5u"})
    assert result.returncode != 0
    assert "the transient stopped" in result.stdout
    assert "clamp_peak_short_ramp_ua" not in figures


@pytest.mark.parametrize("ramp, clamp_ua, trig_v, over_ns", [
    ("3n", 100, 1.2, 290),
    ("2u", 40, 1.0, 275),
])
def test_power_up_peaks(tmp_path, ramp, clamp_ua, trig_v, over_ns):
    # The forced current rises and falls over 50 ns, so it is over 10 uA
    # for 300 ns less 5 ns at each edge at 100 uA, and less 12.5 ns at 40 uA.
    figures = figure(tmp_path, "power_up", "startup_clamp.sp", "clamp_peak_ua",
                     params={**CLAMP_PULSES, "tramp": ramp})
    assert figures["clamp_peak_ua"] == pytest.approx(clamp_ua, rel=0.01)
    assert figures["trig_peak_v"] == pytest.approx(trig_v, abs=0.005)
    assert figures["clamp_on_ns"] == pytest.approx(over_ns, rel=0.02)
    assert figures["clamp_end_ua"] < 0.1


def test_power_up_fails_when_the_transient_stops(tmp_path):
    result, figures = run_deck(tmp_path, "power_up", "startup_clamp.sp",
                               params={**CLAMP_PULSES, "tramp": "3n", "stall_time": "300n"})
    assert result.returncode != 0
    assert "the transient stopped" in result.stdout
    assert "clamp_peak_ua" not in figures
