# ============================================================================
# test_oxide.py  Tests of the thin-oxide device list and peak measurement
# ============================================================================

import json
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROBES = ROOT / "scripts" / "oxide_probes.py"
PEAK = ROOT / "scripts" / "oxide_peak.py"
NETLIST = ROOT / "tests" / "cases" / "oxide_macro.sp"


# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------

def probes(tmp_path, netlist=NETLIST, nets="p q vdd 0", exceptions="xsw"):
    output = tmp_path / "probes.sp"
    devices = tmp_path / "devices.json"
    result = subprocess.run(
        [sys.executable, str(PROBES), str(netlist), "--top", "macro", "--instance", "x1",
         "--nets", nets, "--blocks", "inner,outer", "--except", exceptions,
         "-o", str(output), "--json", str(devices)],
        capture_output=True, text=True)
    return result, output, devices


def test_device_list_is_flattened(tmp_path):
    result, output, devices = probes(tmp_path)
    assert result.returncode == 0, result.stderr
    listed = {entry["device"]: entry for entry in json.loads(devices.read_text())["devices"]}
    assert sorted(listed) == ["x1.xa.xm1", "x1.xb.xdeep.xm2", "x1.xb.xdeep.xsw"]
    assert listed["x1.xa.xm1"] == {
        "block": "outer", "device": "x1.xa.xm1",
        "drain": "q", "gate": "x1.mid", "source": "0", "bulk": "0"}
    assert listed["x1.xb.xdeep.xm2"]["block"] == "inner"
    assert listed["x1.xb.xdeep.xm2"]["gate"] == "x1.xb.xdeep.g"
    assert listed["x1.xb.xdeep.xsw"]["block"] == "exception"
    saved = output.read_text()
    assert "v(x1.xb.xdeep.g)" in saved and "v(0)" not in saved


def test_missing_netlist_fails(tmp_path):
    result, _, devices = probes(tmp_path, netlist=tmp_path / "none.sp")
    assert result.returncode != 0
    assert not devices.exists()


def test_unknown_master_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(NETLIST.read_text().replace("sg13_hv_nmos", "sg13_xx_nmos"))
    result, _, _ = probes(tmp_path, netlist=garbled)
    assert result.returncode != 0
    assert "unknown master" in result.stderr


def test_wrong_port_count_fails(tmp_path):
    result, _, _ = probes(tmp_path, nets="p q vdd")
    assert result.returncode != 0


def test_unmatched_exception_fails(tmp_path):
    result, _, _ = probes(tmp_path, exceptions="xsw,xnone")
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Peak measurement
# ----------------------------------------------------------------------------

DEVICES = [
    {"block": "first", "device": "x1.xa", "drain": "d", "gate": "g", "source": "s", "bulk": "0"},
    {"block": "second", "device": "x1.xb", "drain": "g", "gate": "h", "source": "s", "bulk": "0"},
    {"block": "exception", "device": "x1.xsw", "drain": "d", "gate": "h", "source": "s", "bulk": "0"},
]


def write_raw(path, vectors, points=None):
    names = list(vectors)
    data = numpy.column_stack([vectors[name] for name in names]).astype("<f8")
    declared = data.shape[0] if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {declared}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def waveforms(gate_peak=3.0, other_gate=-2.0):
    time = numpy.linspace(0, 1e-6, 101)
    ramp = numpy.linspace(0, 1, 101)
    return {
        "time": time,
        "v(g)": gate_peak*ramp,
        "v(h)": other_gate*ramp,
        "v(d)": numpy.zeros(101),
        "v(s)": numpy.full(101, 1.0),
    }


def peak(tmp_path, devices=DEVICES):
    listing = tmp_path / "devices.json"
    listing.write_text(json.dumps({"devices": devices}))
    result = subprocess.run([sys.executable, str(PEAK), str(listing), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_known_peaks(tmp_path):
    # first: g rises to 3 V over d at 0 V. second: h falls to -2 V, 5 V below
    # g at its top. exception: h against s at 1 V, 3 V.
    write_raw(tmp_path / "oxide_case1", waveforms())
    result, figures = peak(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["oxide_peak_v"] == pytest.approx(5.0, abs=1e-9)
    assert figures["oxide_switch_v"] == pytest.approx(3.0, abs=1e-9)
    assert "first worst 3 V at x1.xa" in result.stdout


def test_worst_of_cases_in_both_orders(tmp_path):
    write_raw(tmp_path / "oxide_case1", waveforms(gate_peak=1.5, other_gate=-0.5))
    write_raw(tmp_path / "oxide_case2", waveforms(gate_peak=2.5, other_gate=-0.5))
    _, forward = peak(tmp_path)
    write_raw(tmp_path / "oxide_case1", waveforms(gate_peak=2.5, other_gate=-0.5))
    write_raw(tmp_path / "oxide_case2", waveforms(gate_peak=1.5, other_gate=-0.5))
    _, backward = peak(tmp_path)
    assert forward["oxide_peak_v"] == pytest.approx(3.0, abs=1e-9)
    assert backward["oxide_peak_v"] == pytest.approx(3.0, abs=1e-9)


def test_gate_below_its_terminals_counts(tmp_path):
    write_raw(tmp_path / "oxide_case1", waveforms(gate_peak=-2.0, other_gate=0.0))
    _, figures = peak(tmp_path, devices=DEVICES[:1])
    assert figures["oxide_peak_v"] == pytest.approx(3.0, abs=1e-9)


def test_missing_node_fails(tmp_path):
    vectors = waveforms()
    del vectors["v(s)"]
    write_raw(tmp_path / "oxide_case1", vectors)
    result, figures = peak(tmp_path)
    assert result.returncode != 0
    assert "oxide_peak_v" not in figures


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "oxide_case1", waveforms(), points=102)
    result, figures = peak(tmp_path)
    assert result.returncode != 0
    assert "oxide_peak_v" not in figures


def test_no_raw_file_fails(tmp_path):
    result, figures = peak(tmp_path)
    assert result.returncode != 0
    assert "oxide_peak_v" not in figures
