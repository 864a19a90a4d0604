#!/usr/bin/env python3
# ============================================================================
# model_bench.py  Block runs, model parameter table and model figures
# ============================================================================

import math
import os
import pathlib
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import columns  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "lavis_model.sv"
TESTBENCH = DECKS / "lavis_model_tb.sv"
CIRCUIT = [ROOT / "cells" / "lavis.sp", ROOT / "benches" / "converter.sp"]

TABLE_SUPPLIES = (1.08, 1.2, 1.32)
RON_ROW_SUPPLY = 1.08
CLAMP_STEP = 0.05
TRIGGER_AMP = 1.0e-3
LSB_COUNT = 1024

# The pad levels sit midway between 20 mV steps, so that no level of the
# table falls on the mid-rail point of the independent run at 1.08, 1.2 or
# 1.32 V.
RON_TABLE = {"level_first": 0.01, "level_step": 0.02, "levels": 67,
             "tstart": 600e-9, "thalf": 10e-9, "itest": 10e-6}

SWITCH = {"trelease": 1.0e-6, "ton": 1.15e-6, "treturn": 1.8e-6, "tsample": 2.0e-6, "tload": 2.2e-6,
          "topen": 2.5e-6, "tmid": 2.7e-6, "thalf": 100e-9, "tpd": 3.0e-6, "tpad": 3.15e-6,
          "itest": 10e-6, "step": 20e-3}



class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def series(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise BenchError(f"{name}: fewer than two samples")
    if not numpy.all(numpy.isfinite(array)):
        raise BenchError(f"{name}: a sample is not a number")
    return array


def value_at(time, value, instant):
    """Linear interpolation of value at one instant inside the record."""
    time = series(time, "time")
    value = series(value, "value")
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(instant, time, value))


def crossing(abscissa, value, level, rising=True, start=None):
    """Abscissa of the first crossing of level, interpolated, from start on."""
    abscissa = series(abscissa, "abscissa")
    value = series(value, "value")
    if abscissa.size != value.size:
        raise BenchError("abscissa and value differ in length")
    first = 0 if start is None else int(numpy.searchsorted(abscissa, start))
    above = value >= level if rising else value <= level
    for index in range(max(first, 1), value.size):
        if above[index] and not above[index - 1]:
            low, high = value[index - 1], value[index]
            share = (level - low)/(high - low)
            return float(abscissa[index - 1] + share*(abscissa[index] - abscissa[index - 1]))
    sense = "rise" if rising else "fall"
    raise BenchError(f"no {sense} through {level:.4g} was found")


def staircase_ron(time, pad, ain, tstart, thalf, levels, current):
    """Pad level and dV/dI of each period of the staircase.

    Each period holds one level with +current into ain in its first half and
    -current in its second, each half read 1 ns before its end.
    """
    across = series(ain, "ain") - series(pad, "pad")
    volts, ohms = [], []
    for level in range(levels):
        high = tstart + (2*level + 1)*thalf - 1e-9
        low = tstart + (2*level + 2)*thalf - 1e-9
        volts.append((value_at(time, pad, high) + value_at(time, pad, low))/2)
        ohms.append((value_at(time, across, high) - value_at(time, across, low))/(2*current))
    if min(ohms) <= 0:
        raise BenchError(f"a non-positive on-resistance ({min(ohms):.4g} ohm) in the staircase")
    return volts, ohms


def step_charge(time, current, start, stop, baseline=0.0):
    """Charge of current less baseline from start to stop."""
    time = series(time, "time")
    current = series(current, "current")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError("the charge window lies outside the record")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, current) - baseline
    return float(numpy.sum((values[1:] + values[:-1])*numpy.diff(points))/2)


def window_mean(time, value, start, stop):
    """Mean of value over a window, sampled evenly."""
    time = series(time, "time")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError("the averaging window lies outside the record")
    return float(numpy.mean(numpy.interp(numpy.linspace(start, stop, 101), time, series(value, "value"))))


def settle_error_lsb(time, value, midpoint, supply, after=100e-9):
    """Distance from supply, in LSB of supply/1024, after the step's midpoint."""
    if supply <= 0:
        raise BenchError(f"supply of {supply} V")
    return abs(supply - value_at(time, value, midpoint + after))/(supply/LSB_COUNT)


def ron_from_decay(low, high, wait, before, after, farad):
    """Ron of a pole with no source resistance, from the residue of a step."""
    if farad <= 0 or wait <= 0 or high == low:
        raise BenchError("a decay needs a step, a wait and a capacitance")
    residue = (high - after)/(high - before)
    if not 0 < residue < 1:
        raise BenchError(f"step residue {residue:.4g} is not a decay")
    return -wait/math.log(residue)/farad


def worst(values):
    """Index and value of the largest entry."""
    values = list(values)
    if not values:
        raise BenchError("no values to take the worst of")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def error_pct(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0:
        raise BenchError(f"cannot compare {model} with {reference}")
    return 100*abs(model - reference)/reference


# ----------------------------------------------------------------------------
# Files and tools
# ----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with one scale and names."""
    try:
        return columns.read_columns(path, ["time"] + list(names))
    except columns.ColumnError as error:
        raise BenchError(str(error))


def run(command, folder, log):
    with open(folder / log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def write_spiceinit(folder):
    osdi = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise BenchError(f"no OSDI models in {osdi}")
    lines = ["* generated by scripts/model_bench.py"] + [f"osdi {model}" for model in models]
    lines += ["set num_threads=1", "set ng_nomodcheck"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(folder, template, name, parameters, extra=(), replace=None):
    """Writes a run deck: the template's title, includes, parameters, body."""
    stdcells = (pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
                / "spice" / "sg13g2_stdcell.spice")
    try:
        title, body = (DECKS / template).read_text().split("\n", 1)
    except OSError as error:
        raise BenchError(f"cannot read {DECKS / template}: {error.strerror}")
    for marker, text in (replace or {}).items():
        if marker not in body:
            raise BenchError(f"{template} holds no {marker}")
        body = body.replace(marker, text)
    setup = [f"* generated by scripts/model_bench.py from benches/model/{template}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {stdcells}"]
    setup += [f".include {path}" for path in CIRCUIT]
    setup += [f".param {key} = {value:.9g}" for key, value in parameters.items()]
    setup += list(extra)
    path = folder / f"{name}.sp"
    path.write_text(title + "\n" + "\n".join(setup) + "\n" + body)
    return path


def simulate(folder, path, data, names, stop):
    run(["ngspice", "-b", path.name], folder, path.stem + ".log")
    columns = read_columns(folder / data, names)
    if columns["time"][-1] < stop - 1e-9:
        raise BenchError(f"{path.name}: the transient stopped at {columns['time'][-1]:.4g} s")
    return columns


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def ron_table(folder):
    """Ron against pad level at each table supply."""
    settings = RON_TABLE
    levels = [settings["level_first"] + index*settings["level_step"] for index in range(settings["levels"])]
    period = 2*settings["thalf"]
    stop = settings["tstart"] + settings["levels"]*period
    grid = []
    for supply in TABLE_SUPPLIES:
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            edge = settings["tstart"] + index*period
            points += [(edge, levels[index - 1]), (edge + 1e-9, levels[index])]
        source = "Vsource source 0 PWL(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"
        name = f"ron_table_{supply:.2f}"
        path = deck(folder, "ron_table.sp", name, dict(settings, supply=supply), [source],
                    {"@DATA@": name + ".txt"})
        columns = simulate(folder, path, name + ".txt", ["v(pad)", "v(ain)", "v(sw_ok)"], stop)
        started = columns["time"] >= settings["tstart"]
        if numpy.min(columns["v(sw_ok)"][started]) < 0.9*supply:
            raise BenchError(f"{name}: sw_ok fell during the sweep")
        volts, ohms = staircase_ron(columns["time"], columns["v(pad)"], columns["v(ain)"],
                                    settings["tstart"], settings["thalf"], settings["levels"], settings["itest"])
        grid.append(ohms)
        print(f"table VDD {supply:.2f} V: Ron {min(ohms):.4g} to {max(ohms):.4g} ohm")
    return levels, grid


def switch_run(folder, supply):
    """Turn-on, capacitances, sampler, mid-rail Ron and leakage at the run's supply."""
    settings = SWITCH
    names = ["v(pad)", "v(ain)", "v(top)", "v(pd)", "v(seq_pd)", "v(en)", "v(sw_ok)", "i(vsource)", "i(vload)"]
    path = deck(folder, "switch.sp", "switch", dict(settings, supply=supply), replace={"@DATA@": "switch.txt"})
    stop = settings["tpad"] + 150e-9
    columns = simulate(folder, path, "switch.txt", names, stop)
    time = columns["time"]
    half = supply/2
    step = settings["step"]

    released = crossing(time, columns["v(pd)"], half, rising=False, start=settings["trelease"] - 10e-9)
    cleared = crossing(time, columns["v(seq_pd)"], half, rising=False, start=released)
    enabled = crossing(time, columns["v(en)"], half, start=settings["ton"] - 10e-9)
    finished = crossing(time, columns["v(sw_ok)"], half, start=enabled)
    if finished > settings["treturn"] - 20e-9:
        raise BenchError(f"sw_ok rose {(finished - enabled)*1e9:.0f} ns after en, too late for the switch run")

    source = -columns["i(vsource)"]
    load = columns["i(vload)"]
    macro = source - load
    leakage = window_mean(time, macro, settings["tsample"] - 80e-9, settings["tsample"] - 10e-9)
    leakage_mid = window_mean(time, macro, settings["tmid"] - 80e-9, settings["tmid"] - 10e-9)
    powerdown = window_mean(time, macro, settings["trelease"] - 80e-9, settings["trelease"] - 10e-9)

    # Leakage changes with the pad level at fast and hot, so each step's
    # charge is taken against the current at the end of its own window.
    def charge(current, start, stop):
        return step_charge(time, current, start, stop, window_mean(time, current, stop - 20e-9, stop))

    pad_farad = -charge(macro, settings["tpad"], settings["tpad"] + 150e-9)/step
    falling = settings["tload"], settings["tload"] + 100e-9
    rising = settings["tload"] + 100e-9, settings["tload"] + 200e-9
    total = (charge(macro, *rising) - charge(macro, *falling))/(2*step)
    load_farad = (charge(load, *rising) - charge(load, *falling))/(2*step)

    # The sampler's drop over its current while the CDAC charges, 4 ns after
    # the rising step, where the current is still large
    instant = rising[0] + 4e-9
    sampler_ohm = ((value_at(time, columns["v(ain)"], instant) - value_at(time, columns["v(top)"], instant))
                   / value_at(time, load, instant))

    across = columns["v(ain)"] - columns["v(pad)"]
    high = settings["tmid"] + settings["thalf"] - 1e-9
    low = settings["tmid"] + 2*settings["thalf"] - 1e-9
    ron_mid = (value_at(time, across, high) - value_at(time, across, low))/(2*settings["itest"])
    pad_mid = (value_at(time, columns["v(pad)"], high) + value_at(time, columns["v(pad)"], low))/2

    result = {"clear_ns": (cleared - released)*1e9, "switch_on_ns": (finished - enabled)*1e9,
              "pad_farad": pad_farad, "ain_farad": total - pad_farad, "load_farad": load_farad,
              "sampler_ohm": sampler_ohm, "ron_mid": ron_mid, "pad_mid": pad_mid,
              "leakage_amp": leakage, "leakage_mid_amp": leakage_mid, "powerdown_amp": powerdown}
    for key in ("pad_farad", "ain_farad", "load_farad", "sampler_ohm", "ron_mid", "switch_on_ns", "clear_ns"):
        if not result[key] > 0:
            raise BenchError(f"switch run: {key} = {result[key]:.4g}")
    return result


def clamp_probes(netlist):
    """Drain-current probes of every device of lavis_clamp in the netlist."""
    devices, inside = [], False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "lavis_clamp":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and "sg13_hv_nmos" in (word.lower() for word in words):
            devices.append(words[0].lower())
    if not devices:
        raise BenchError(f"{netlist} holds no clamp device")
    return [f"@n.xmacro.xclamp.{device}.nsg13_hv_nmos[ids]" for device in devices]


def trigger_run(folder, supply):
    probes = clamp_probes(environment("SIGNOFF_NETLIST"))
    path = deck(folder, "trigger.sp", "trigger", {"supply": supply},
                replace={"@PROBES@": " ".join(probes), "@SUM@": " + ".join(probes), "@DATA@": "trigger.txt"})
    columns = simulate(folder, path, "trigger.txt", ["v(vdd)", "v(trig)", "iclamp"], 4e-6)
    time, vdd, current = columns["time"], columns["v(vdd)"], columns["iclamp"]
    trigger = value_at(time, vdd, crossing(time, current, TRIGGER_AMP))

    volts, amps = [], []
    level = CLAMP_STEP
    while level < numpy.max(vdd):
        volts.append(level)
        amps.append(value_at(time, current, crossing(time, vdd, level)))
        level = round(level + CLAMP_STEP, 6)
    return trigger, volts, amps


# ----------------------------------------------------------------------------
# Table and model
# ----------------------------------------------------------------------------

def write_table(path, corner, levels, grid, switch, trigger, clamp_volts, clamp_amps):
    lines = ["# Lavis model parameter table, generated by scripts/model_bench.py",
             f"# corner {corner}, from the block runs in this folder",
             "# pad_volt and vdd_volt index the ron_ohm grid (pad index, vdd index)"]
    lines += [f"pad_volt {index} {level:.6f}" for index, level in enumerate(levels)]
    lines += [f"vdd_volt {index} {supply:.6f}" for index, supply in enumerate(TABLE_SUPPLIES)]
    for column, ohms in enumerate(grid):
        lines += [f"ron_ohm {row} {column} {ohm:.6e}" for row, ohm in enumerate(ohms)]
    lines += [f"clamp_volt {index} {volt:.6f}" for index, volt in enumerate(clamp_volts)]
    lines += [f"clamp_amp {index} {amp:.6e}" for index, amp in enumerate(clamp_amps)]
    for key in ("pad_farad", "ain_farad", "clear_ns", "switch_on_ns", "leakage_amp", "powerdown_amp"):
        lines.append(f"{key} {switch[key]:.6e}")
    lines.append(f"trigger_volt {trigger:.6f}")
    path.write_text("\n".join(lines) + "\n")


def lint_model(folder):
    run(["verilator", "--lint-only", "-Wall", str(MODEL)], folder, "verilator.log")


def run_model(folder, table, supply, load_ohm, load_farad, name="model"):
    """Compiles the model testbench and returns its sample lines by tag."""
    top = "lavis_model_tb"
    overrides = [f"-P{top}.TABLE=\"{table}\"", f"-P{top}.SUPPLY={supply:.9g}",
                 f"-P{top}.LOAD_OHM={load_ohm:.9g}", f"-P{top}.LOAD_FARAD={load_farad:.9g}"]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top] + overrides + [str(MODEL), str(TESTBENCH)],
        folder, f"{name}.iverilog.log")
    output = run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    return parse_samples(output)


def parse_samples(output):
    samples = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] in ("VCD", "done") or words[0].endswith(":"):
            continue
        try:
            samples.setdefault(words[0], []).append([float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"unreadable model output line: {line!r}")
    if "done" not in output.split():
        raise BenchError("the model run did not finish")
    return samples


def model_figures(samples, supply, ain_farad, load_farad):
    for flag in ("settle_ready", "ron_ready", "trigger_ready"):
        if samples.get(flag) != [[1.0]]:
            raise BenchError(f"the model was not ready before its {flag.split('_')[0]} run")
    if "wake_early" in samples:
        raise BenchError("ready was high in power-down")

    settle = numpy.array(samples.get("settle", []))
    if settle.ndim != 2 or settle.shape[0] < 2:
        raise BenchError("no settle samples")
    settle_lsb = settle_error_lsb(settle[:, 0]*1e-9, settle[:, 1], 0.5e-9, supply)

    probes = samples.get("ron", [])
    if len(probes) < 2:
        raise BenchError("no Ron probes")
    farad = ain_farad + load_farad
    ohms = [ron_from_decay(low, high, wait*1e-9, before, after, farad)
            for _, low, high, wait, before, after in probes]
    ron_mid, ron_max = ohms[0], max(ohms[1:])
    levels = [probe[0] for probe in probes[1:]]
    if min(levels) > 1e-9 or max(levels) < supply - 1e-6:
        raise BenchError("the Ron probes do not span 0 V to VDD")

    ramp = numpy.array(samples.get("trigger", []))
    if ramp.ndim != 2 or ramp.shape[0] < 2:
        raise BenchError("no trigger samples")
    trigger = crossing(ramp[:, 0], ramp[:, 1], supply/4, rising=False)

    wakes = samples.get("wake", [])
    if len(wakes) != 64:
        raise BenchError(f"ready rose in {len(wakes)} of 64 wake-up runs")
    index, wake = worst(delay for _, delay in wakes)
    return {"settle_error_lsb": settle_lsb, "ron_mid": ron_mid, "ron_max": ron_max, "trigger_v": trigger,
            "wake_ns": wake, "wake_phase_ns": wakes[index][0]}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    corner = (f"{environment('SIGNOFF_CORNER')} ({environment('SIGNOFF_PROCESS')}, {supply} V, "
              f"{environment('SIGNOFF_TEMP')} C)")
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    lint_model(folder)

    levels, grid = ron_table(folder)
    switch = switch_run(folder, supply)
    trigger, clamp_volts, clamp_amps = trigger_run(folder, supply)
    table = folder / "lavis_model.table"
    write_table(table, corner, levels, grid, switch, trigger, clamp_volts, clamp_amps)
    print(f"block runs at {corner}: pad {switch['pad_farad']*1e12:.3f} pF, ain {switch['ain_farad']*1e12:.3f} pF, "
          f"load {switch['load_farad']*1e12:.3f} pF behind {switch['sampler_ohm']:.1f} ohm, "
          f"clear {switch['clear_ns']:.1f} ns, en to sw_ok {switch['switch_on_ns']:.1f} ns, "
          f"leakage {switch['leakage_amp']*1e9:.3f} nA at VDD, {switch['leakage_mid_amp']*1e9:.3f} nA at VDD/2 "
          f"and {switch['powerdown_amp']*1e9:.3f} nA in power-down, "
          f"trigger {trigger:.4f} V")

    samples = run_model(folder, table, supply, switch["sampler_ohm"], switch["load_farad"])
    figures = model_figures(samples, supply, switch["ain_farad"], switch["load_farad"])

    # The ron row holds Ron at the lowest supply, which the table covers at
    # every corner, so the model's highest Ron is taken there as well.
    if abs(supply - RON_ROW_SUPPLY) > 1e-6:
        samples = run_model(folder, table, RON_ROW_SUPPLY, switch["sampler_ohm"], switch["load_farad"],
                            name="model_low")
        low = model_figures(samples, RON_ROW_SUPPLY, switch["ain_farad"], switch["load_farad"])
        figures["ron_max"] = low["ron_max"]

    print(f"ron_transistor_ohm = {switch['ron_mid']:.6g}")
    print(f"ron_model_ohm = {figures['ron_mid']:.6g}")
    print(f"ron_error_pct = {error_pct(figures['ron_mid'], switch['ron_mid']):.4g}")
    print(f"ron_max_ohm = {figures['ron_max']:.6g}")
    print(f"settle_error_lsb = {figures['settle_error_lsb']:.4g}")
    print(f"trigger_v = {figures['trigger_v']:.5g}")
    print(f"wake_ns = {figures['wake_ns']:.5g}")
    print(f"wake_phase_ns = {figures['wake_phase_ns']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
