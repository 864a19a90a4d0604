# ============================================================================
# test_model_bench.py  Known answers for the model bench's measurements
# ============================================================================

import importlib.util
import math
import os
import pathlib
import shutil

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


# ----------------------------------------------------------------------------
# Ron from the staircase
# ----------------------------------------------------------------------------

def staircase(ohms, levels=4, tstart=100e-9, thalf=30e-9, current=10e-6):
    """Ideal staircase record of a switch whose Ron is ohms(level)."""
    time = numpy.arange(0, tstart + 2*levels*thalf + 1e-9, 0.5e-9)
    index = numpy.clip(((time - tstart)//(2*thalf)).astype(int), 0, levels - 1)
    pad = 0.1 + 0.2*index
    sign = numpy.where(((time - tstart) % (2*thalf)) < thalf, 1.0, -1.0)
    ain = pad + sign*current*numpy.array([ohms(level) for level in pad])
    return time, pad, ain


def test_ron_of_a_500_ohm_resistor():
    time, pad, ain = staircase(lambda level: 500.0)
    volts, ohms = bench.staircase_ron(time, pad, ain, 100e-9, 30e-9, 4, 10e-6)
    assert ohms == pytest.approx([500.0]*4, rel=1e-6)
    assert volts == pytest.approx([0.1, 0.3, 0.5, 0.7], abs=1e-9)


def test_ron_follows_the_level_in_both_orders():
    rising = bench.staircase_ron(*staircase(lambda level: 1000*level), 100e-9, 30e-9, 4, 10e-6)[1]
    falling = bench.staircase_ron(*staircase(lambda level: 800 - 1000*level), 100e-9, 30e-9, 4, 10e-6)[1]
    assert rising == pytest.approx([100, 300, 500, 700], rel=1e-6)
    assert falling == pytest.approx([700, 500, 300, 100], rel=1e-6)


def test_ron_with_a_swapped_current_fails():
    time, pad, ain = staircase(lambda level: 500.0)
    with pytest.raises(bench.BenchError):
        bench.staircase_ron(time, pad, 2*pad - ain, 100e-9, 30e-9, 4, 10e-6)


def test_ron_past_the_record_fails():
    time, pad, ain = staircase(lambda level: 500.0)
    with pytest.raises(bench.BenchError):
        bench.staircase_ron(time, pad, ain, 100e-9, 30e-9, 5, 10e-6)


def test_ron_table_deck_on_a_500_ohm_resistor(tmp_path, monkeypatch):
    require("ngspice")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerMOShv.lib mos_tt\n"
                      ".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setattr(bench, "CIRCUIT", [CASES / "ron_flat.sp"])
    monkeypatch.setattr(bench, "TABLE_SUPPLIES", (1.2,))
    bench.write_spiceinit(tmp_path)
    levels, grid = bench.ron_table(tmp_path)
    assert len(grid) == 1 and len(grid[0]) == len(levels) == 67
    assert min(grid[0]) == pytest.approx(500, rel=0.01)
    assert max(grid[0]) == pytest.approx(500, rel=0.01)


# ----------------------------------------------------------------------------
# Settling error
# ----------------------------------------------------------------------------

def test_settle_error_of_an_rc():
    tau = 11e-9
    time = numpy.linspace(0, 200e-9, 4001)
    value = 1.2*(1 - numpy.exp(-numpy.clip(time - 0.5e-9, 0, None)/tau))
    expected = 1024*math.exp(-100e-9/tau)
    assert 0.1 < expected < 0.2
    assert bench.settle_error_lsb(time, value, 0.5e-9, 1.2) == pytest.approx(expected, rel=1e-3)


def test_settle_error_counts_overshoot():
    time = numpy.linspace(0, 200e-9, 401)
    value = numpy.full_like(time, 1.2 + 1.2/1024)
    assert bench.settle_error_lsb(time, value, 0.5e-9, 1.2) == pytest.approx(1.0, rel=1e-9)


def test_settle_error_past_the_record_fails():
    time = numpy.linspace(0, 50e-9, 101)
    with pytest.raises(bench.BenchError):
        bench.settle_error_lsb(time, numpy.ones_like(time), 0.5e-9, 1.2)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_rising_crossing_of_a_ramp():
    volts = numpy.linspace(0, 4, 401)
    amps = numpy.clip((volts - 2.0)*2e-3, 0, None)
    assert bench.crossing(volts, amps, 1e-3) == pytest.approx(2.5, abs=1e-9)


def test_falling_crossing_takes_the_first():
    volts = numpy.linspace(1.2, 4, 2801)
    ain = numpy.where((volts > 2.3645) & (volts < 3.0), 0.0, 0.6)
    assert bench.crossing(volts, ain, 0.3, rising=False) == pytest.approx(2.3645, abs=1e-3)


def test_crossing_from_a_start():
    time = numpy.linspace(0, 10, 11)
    value = numpy.array([0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1], dtype=float)
    assert bench.crossing(time, value, 0.5) == pytest.approx(0.5)
    assert bench.crossing(time, value, 0.5, start=3) == pytest.approx(5.5)


def test_missing_crossing_fails():
    volts = numpy.linspace(0, 4, 401)
    with pytest.raises(bench.BenchError):
        bench.crossing(volts, numpy.zeros_like(volts), 1e-3)


def test_crossing_of_garbled_data_fails():
    volts = numpy.linspace(0, 4, 5)
    with pytest.raises(bench.BenchError):
        bench.crossing(volts, numpy.array([0, 1, float("nan"), 2, 3]), 1.5)


# ----------------------------------------------------------------------------
# Capacitance, decay and error
# ----------------------------------------------------------------------------

def test_step_charge_of_an_rc():
    time = numpy.linspace(0, 200e-9, 20001)
    current = numpy.where(time > 50e-9, 20e-3/1e3*numpy.exp(-(time - 50e-9)/10e-9), 0.0) + 5e-9
    charge = bench.step_charge(time, current, 50e-9, 150e-9, 5e-9)
    assert charge/20e-3 == pytest.approx(10e-12*(1 - math.exp(-10)), rel=1e-4)


def test_ron_from_a_decay():
    farad, ohm, wait = 5e-12, 28.5, 0.05e-9
    after = 1 - math.exp(-wait/(ohm*farad))
    assert bench.ron_from_decay(0.0, 1.0, wait, 0.0, after, farad) == pytest.approx(ohm, rel=1e-9)
    assert bench.ron_from_decay(1.0, 0.0, wait, 1.0, 1 - after, farad) == pytest.approx(ohm, rel=1e-9)


def test_decay_that_grows_fails():
    with pytest.raises(bench.BenchError):
        bench.ron_from_decay(0.0, 1.0, 1e-9, 0.0, 1.2, 5e-12)


@pytest.mark.parametrize("model, reference, expected", [(110, 100, 10), (90, 100, 10), (100, 110, 9.0909)])
def test_error_pct(model, reference, expected):
    assert bench.error_pct(model, reference) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("model, reference", [(100, 0), (float("nan"), 100), (100, -5)])
def test_error_pct_of_garbage_fails(model, reference):
    with pytest.raises(bench.BenchError):
        bench.error_pct(model, reference)


# ----------------------------------------------------------------------------
# Worst wake-up
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delays, index", [([600.0, 654.3, 623.0], 1), ([623.0, 654.3, 600.0], 1),
                                            ([654.3, 600.0], 0), ([600.0, 654.3], 1)])
def test_worst_wake_in_both_orders(delays, index):
    assert bench.worst(delays) == (index, 654.3)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


# ----------------------------------------------------------------------------
# Model figures from the testbench's samples
# ----------------------------------------------------------------------------

def samples(ohms, delays, farad=5e-12, wait=0.05):
    """Samples as the testbench prints them, for Ron ohms[0] at mid-rail and
    ohms[1:] over the levels, and one wake-up delay for each phase."""
    probes = []
    for index, ohm in enumerate(ohms):
        level = 0.6 if index == 0 else 1.2*(index - 1)/(len(ohms) - 2)
        low, high = level - 5e-4, level + 5e-4
        after = high - (high - low)*math.exp(-wait*1e-9/(ohm*farad))
        probes.append([level, low, high, wait, low, after])
    settle = [[time, 1.2*(1 - math.exp(-(time - 0.5)/11.0)) if time > 0.5 else 0.0]
              for time in numpy.arange(0, 110.5, 0.5)]
    trigger = [[volt, 0.6 if volt < 2.4 else 0.0] for volt in numpy.arange(1.201, 4.0, 0.001)]
    wake = [[62.5*index/len(delays), delay] for index, delay in enumerate(delays)]
    return {"settle_ready": [[1.0]], "ron_ready": [[1.0]], "trigger_ready": [[1.0]],
            "settle": settle, "ron": probes, "trigger": trigger, "wake": wake}


@pytest.mark.parametrize("ohms", [[30, 10, 20, 55, 40, 12], [30, 12, 40, 55, 20, 10]])
def test_model_figures_take_the_highest_ron(ohms):
    figures = bench.model_figures(samples(ohms, [600.0]*64), 1.2, 1e-12, 4e-12)
    assert figures["ron_mid"] == pytest.approx(30, rel=1e-6)
    assert figures["ron_max"] == pytest.approx(55, rel=1e-6)
    assert figures["settle_error_lsb"] == pytest.approx(1024*math.exp(-100/11.0), rel=1e-3)
    assert figures["trigger_v"] == pytest.approx(2.4, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_model_figures_take_the_worst_wake(order):
    delays = [600.0 + index for index in range(64)][::order]
    figures = bench.model_figures(samples([30, 20, 30], delays), 1.2, 1e-12, 4e-12)
    assert figures["wake_ns"] == 663.0
    assert figures["wake_phase_ns"] == pytest.approx(62.5*(63 if order == 1 else 0)/64)


def test_model_figures_without_every_wake_fail():
    with pytest.raises(bench.BenchError):
        bench.model_figures(samples([30, 20, 30], [600.0]*63), 1.2, 1e-12, 4e-12)


def test_model_figures_of_a_model_not_ready_fail():
    broken = samples([30, 20, 30], [600.0]*64)
    broken["settle_ready"] = [[0.0]]
    with pytest.raises(bench.BenchError):
        bench.model_figures(broken, 1.2, 1e-12, 4e-12)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_garbled_simulator_data_fails():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "garbled.txt", ["v(pad)", "v(ain)"])


def test_missing_simulator_data_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "switch.txt", ["v(pad)"])


def test_wrong_columns_fail():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "garbled.txt", ["v(ain)", "v(pad)"])


def test_every_clamp_device_is_probed():
    probes = bench.clamp_probes(ROOT / "cells" / "lavis_clamp.sp")
    assert len(probes) == 15
    assert probes[0] == "@n.xmacro.xclamp.xm0.nsg13_hv_nmos[ids]"


def test_a_netlist_without_the_clamp_fails():
    with pytest.raises(bench.BenchError):
        bench.clamp_probes(ROOT / "cells" / "lavis_switch.sp")


def test_garbled_model_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_samples("settle 0.5 1.2\nsettle 1.0 one\ndone\n")


def test_unfinished_model_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_samples("settle 0.5 1.2\n")


# ----------------------------------------------------------------------------
# Model in Icarus on a hand-made table
# ----------------------------------------------------------------------------

def flat_wake_ns(clear=10.0, period=62.5, phases=64):
    """Worst pd release to ready of the flat table, from the sequencer's count.

    A clear released while clk is high gives an early first edge, or else
    the next clk edge is the first. en rises on the third edge, sw_ok (100 ns
    after en) is sampled on the fifth, and ready rises on the seventh.
    """
    delays = []
    for index in range(phases):
        phase = period*index/phases
        release = phase + clear
        following = math.floor(release/period + 1)*period
        if release % period < period/2:
            seventh = following + 5*period
        else:
            seventh = following + 6*period
        delays.append(seventh - phase)
    return max(delays)


def run_flat(tmp_path, table):
    require("iverilog")
    require("vvp")
    return bench.run_model(tmp_path, table, 1.2, 0.0, 4e-12)


def test_model_on_a_flat_500_ohm_table(tmp_path):
    samples = run_flat(tmp_path, CASES / "flat.table")
    figures = bench.model_figures(samples, 1.2, 1e-12, 4e-12)
    assert figures["ron_mid"] == pytest.approx(500, rel=0.01)
    assert figures["ron_max"] == pytest.approx(500, rel=0.01)

    # One pole of 1 kOhm into 10 pF and 500 ohm into 5 pF, behind a 1 ns ramp
    tau, ramp = 12.5e-9, 1e-9
    expected = 1024*(tau/ramp)*(math.exp(ramp/tau) - 1)*math.exp(-100.5e-9/tau)
    assert 0.3 < expected < 0.4
    assert figures["settle_error_lsb"] == pytest.approx(expected, rel=0.02)
    assert figures["trigger_v"] == pytest.approx(2.5, abs=2e-3)
    assert figures["wake_ns"] == pytest.approx(flat_wake_ns(), abs=0.01)


@pytest.mark.parametrize("table", ["truncated.table", "garbled.table", "missing.table"])
def test_model_on_a_bad_table_fails(tmp_path, table):
    with pytest.raises(bench.BenchError):
        run_flat(tmp_path, CASES / table)


def test_model_passes_verilator_lint(tmp_path):
    require("verilator")
    bench.lint_model(tmp_path)
