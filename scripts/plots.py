#!/usr/bin/env python3
# ============================================================================
# plots.py  Generates the datasheet PNGs under doc/plots/
# ============================================================================
#
# Reads the run folders that signoff leaves under a spec folder and runs no
# simulation of its own. Every input is checked before the first plot is
# drawn, so a missing run leaves the old PNGs in place.

import argparse
import io
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import columns  # noqa: E402
from oxide_peak import OxideError, read_raw  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
LAYOUT_CELLS = ("lavis_detector", "lavis_switch", "lavis_gating")
SIZE_LIMIT = 300_000
DPI = 100
PIXELS_PER_UM = 3
LSB_COUNT = 1024
SETTLE_WINDOW = 100e-9

MODES = {1: "awake", 2: "power-down", 3: "mid-wake", 4: "unpowered"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(rf"^\* run at (\S+)[^,]*, ({NUMBER}) V, ({NUMBER}) C")
HBM_CASE = re.compile(rf"^case mode=(\d) L=([\d.]+[fpnum]?): ain ({NUMBER}) to ({NUMBER}) V, pad ({NUMBER}) to ({NUMBER}) V",
                      re.MULTILINE)
HBM_BEFORE = re.compile(rf"^case mode=(\d) L=([\d.]+[fpnum]?) before the zap: .*pad ({NUMBER}) V", re.MULTILINE)
HBM_RAW = re.compile(r"^\"?(oxide_case\d+)\"? is mode=(\d) L=([\d.]+[fpnum]?)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def nominal_runs(specs, bench):
    """Run folders of a bench without mismatch samples, tt first, then slow and fast."""
    runs = []
    for spec in specs:
        folder = pathlib.Path(spec) / bench
        if folder.is_dir():
            runs += [run for run in folder.iterdir() if run.is_dir() and "_sample_" not in run.name]
    if not runs:
        raise PlotError(f"no run folder of bench {bench} under {', '.join(map(str, specs))}")

    def order(run):
        corner = run.name.split("_")[0]
        return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), run.name, str(run))
    return sorted(runs, key=order)


def find_run(specs, bench, corner):
    """The one nominal run folder of a bench at a corner."""
    found = [run for run in nominal_runs(specs, bench)
             if run.name == corner or run.name.startswith(corner + "_")]
    if not found:
        raise PlotError(f"no run folder of bench {bench} at {corner} under {', '.join(map(str, specs))}")
    if len(found) > 1:
        raise PlotError(f"more than one run folder of bench {bench} at {corner}: {', '.join(map(str, found))}")
    return found[0]


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def read_log(run, needed):
    """run.log of a run, with the figures that it must have printed."""
    text = read_text(run / "run.log")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise PlotError(f"{run / 'run.log'} holds no {', '.join(missing)}")
    return text, figures


def run_conditions(run, corner):
    """Process, supply and temperature from the first line of run.sp."""
    first = read_text(run / "run.sp").split("\n", 1)[0]
    match = HEADER.match(first)
    if not match:
        raise PlotError(f"{run / 'run.sp'}: unreadable first line {first!r}")
    return {"corner": corner, "process": match.group(1), "vdd": float(match.group(2)),
            "temp": float(match.group(3))}


def read_columns(path, names):
    """Columns of a whitespace table whose first line names them."""
    try:
        return columns.read_columns(path, names)
    except columns.ColumnError as error:
        raise PlotError(str(error))


def crossing(time, values, level):
    """First instant at which values reach level from below."""
    above = numpy.nonzero(values >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def limits(path):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits {path}: {error}")
    found = {row.get("name"): row for row in rows}
    for name in ("ron", "settle", "hbm_node_peak"):
        if "max" not in found.get(name, {}):
            raise PlotError(f"{path} holds no upper limit of row {name}")
    return {name: found[name]["max"] for name in ("ron", "settle", "hbm_node_peak")}


def commit_label(root):
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the commit of {root}: {error}")
    if not head:
        raise PlotError(f"cannot read the commit of {root}")
    return f"commit {head}, modified tree" if changes else f"commit {head}"


# ----------------------------------------------------------------------------
# Ron against pad voltage
# ----------------------------------------------------------------------------

def load_ron(specs):
    curves = []
    for corner in CORNERS:
        run = find_run(specs, "ron", corner)
        _, figures = read_log(run, ["ron_max_ohm", "ron_points"])
        curve = read_columns(run / "ron_curve.txt", ["pad_v", "ron_ohm"])
        if len(curve["pad_v"]) != round(figures["ron_points"]):
            raise PlotError(f"{run / 'ron_curve.txt'} holds {len(curve['pad_v'])} points, "
                            f"the bench measured {figures['ron_points']:g}")
        if numpy.any(curve["ron_ohm"] <= 0):
            raise PlotError(f"{run / 'ron_curve.txt'} holds a resistance of 0 or less")
        curves.append({"run": run, "conditions": run_conditions(run, corner), "peak": figures["ron_max_ohm"], **curve})
    return curves


def draw_ron(pyplot, curves, limit, label, out):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for curve in curves:
        conditions = curve["conditions"]
        axes.plot(curve["pad_v"], curve["ron_ohm"],
                  label=f"{conditions['corner']} ({conditions['process']}, {conditions['temp']:g} C), "
                        f"highest {curve['peak']:.3g} ohm")
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} ohm")
    axes.set_yscale("log")
    axes.set_xlabel("pad voltage (V)")
    axes.set_ylabel("switch on-resistance (ohm)")
    supplies = sorted({curve["conditions"]["vdd"] for curve in curves})
    axes.set_title(f"Switch on-resistance, VDD = {', '.join(f'{vdd:g}' for vdd in supplies)} V")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(pyplot, figure, out / "ron.png", label, "switch on-resistance against pad voltage")


# ----------------------------------------------------------------------------
# Settling at the CDAC
# ----------------------------------------------------------------------------

def load_settle(specs):
    run = find_run(specs, "settle", "tt")
    _, figures = read_log(run, ["error_lsb"])
    wave = read_columns(run / "settle_wave.txt", ["time", "v(source)", "v(top)"])
    final = float(wave["v(source)"][-1])
    if final <= 0:
        raise PlotError(f"{run / 'settle_wave.txt'}: the source never stepped")
    step = crossing(wave["time"], wave["v(source)"], final / 2)
    if step is None:
        raise PlotError(f"{run / 'settle_wave.txt'}: the source never stepped")
    if wave["time"][-1] < step + SETTLE_WINDOW:
        raise PlotError(f"{run / 'settle_wave.txt'} ends before the measurement")
    return {"run": run, "conditions": run_conditions(run, "tt"), "step": step, "final": final,
            "error": figures["error_lsb"], **wave}


def draw_settle(pyplot, data, limit, label, out):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    time = (data["time"] - data["step"]) * 1e9
    shown = time >= -60
    upper.plot(time[shown], data["v(source)"][shown], label="source")
    upper.plot(time[shown], data["v(top)"][shown], label="CDAC top plate")
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=8, loc="lower right")
    conditions = data["conditions"]
    upper.set_title(f"Settling of a 0-to-VDD step, {conditions['corner']}, "
                    f"{conditions['vdd']:g} V, {conditions['temp']:g} C")

    after = time > 0
    lsb = data["final"] / LSB_COUNT
    error = numpy.abs(data["final"] - data["v(top)"][after]) / lsb
    lower.semilogy(time[after], numpy.maximum(error, 1e-3), label="error at the CDAC")
    lower.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} LSB")
    lower.axvline(SETTLE_WINDOW * 1e9, color="grey", linestyle=":", linewidth=1)
    lower.plot([SETTLE_WINDOW * 1e9], [data["error"]], "o", color="C3",
               label=f"bench figure {data['error']:.3g} LSB")
    lower.set_xlabel("time from the step's midpoint (ns)")
    lower.set_ylabel("error (LSB)")
    lower.grid(True, which="both", alpha=0.3)
    lower.legend(fontsize=8)
    return save(pyplot, figure, out / "settle.png", label, "settling at the CDAC")


# ----------------------------------------------------------------------------
# Worst HBM case
# ----------------------------------------------------------------------------

def hbm_cases(text, where):
    """Cases of one hbm run, in the order run, with their ain peaks and raw files."""
    figures = [(int(mode), inductance, float(peak), float(pad_peak))
               for mode, inductance, _, peak, _, pad_peak in HBM_CASE.findall(text)]
    befores = [(int(mode), inductance, float(pad)) for mode, inductance, pad in HBM_BEFORE.findall(text)]
    raws = [(name, int(mode), inductance) for name, mode, inductance in HBM_RAW.findall(text)]
    if not figures:
        raise PlotError(f"{where} holds no HBM case")
    if len(raws) != len(figures) or len(befores) != len(figures):
        raise PlotError(f"{where} holds {len(figures)} case figures, {len(befores)} case states "
                        f"and {len(raws)} waveform files")
    cases = []
    for (mode, inductance, peak, pad_peak), before, raw in zip(figures, befores, raws):
        if before[:2] != (mode, inductance) or raw[1:] != (mode, inductance):
            raise PlotError(f"{where}: case mode={mode} L={inductance} is out of order")
        cases.append({"mode": mode, "inductance": inductance, "peak": peak, "pad_peak": pad_peak,
                      "pad_before": before[2], "raw": raw[0]})
    return cases


def worst_hbm(runs):
    """Case with the highest ain peak over (corner, cases) pairs; the first one wins a tie."""
    worst = None
    for corner, cases in runs:
        for case in cases:
            if worst is None or case["peak"] > worst["peak"]:
                worst = dict(case, corner=corner)
    if worst is None:
        raise PlotError("no HBM case to choose from")
    return worst


def choose_hbm(specs):
    """Run folder and case of the highest ain peak among the hbm bench's runs."""
    runs = []
    folders = {}
    for run in nominal_runs(specs, "hbm"):
        corner = run.name
        if corner in folders:
            raise PlotError(f"more than one run folder of bench hbm at {corner}")
        text, figures = read_log(run, ["node_peak_v"])
        cases = hbm_cases(text, run / "run.log")
        highest = max(case["peak"] for case in cases)
        if not math.isclose(highest, figures["node_peak_v"], rel_tol=1e-4, abs_tol=1e-6):
            raise PlotError(f"{run / 'run.log'}: node_peak_v = {figures['node_peak_v']:g}, "
                            f"but its cases peak at {highest:g}")
        runs.append((corner, cases))
        folders[corner] = run
    worst = worst_hbm(runs)
    return folders[worst["corner"]], worst


def load_hbm(specs):
    run, worst = choose_hbm(specs)
    try:
        vectors = read_raw(run / worst["raw"])
    except OxideError as error:
        raise PlotError(str(error))
    for name in ("time", "v(pad)", "v(ain)", "v(vdd)"):
        if name not in vectors:
            raise PlotError(f"{run / worst['raw']} holds no {name}")
    time = vectors["time"]
    rise = worst["pad_before"] + 0.1 * (worst["pad_peak"] - worst["pad_before"])
    start = crossing(time, vectors["v(pad)"], rise)
    if start is None:
        raise PlotError(f"{run / worst['raw']}: the zap is not in the waveform")
    return {"run": run, "conditions": run_conditions(run, worst["corner"]), "case": worst, "start": start,
            "time": time, "pad": vectors["v(pad)"], "ain": vectors["v(ain)"], "vdd": vectors["v(vdd)"]}


def draw_hbm(pyplot, data, limit, label, out):
    case = data["case"]
    value, prefix = re.fullmatch(r"([\d.]+)([a-z]?)", case["inductance"]).groups()
    tester = f"tester L = {value} {prefix}H"
    figure, (edge, tail) = pyplot.subplots(1, 2, figsize=(8.0, 4.0), sharey=True,
                                           gridspec_kw={"width_ratios": [1, 2]})
    time = (data["time"] - data["start"]) * 1e9
    for axes, low, high in ((edge, -0.5, 3.0), (tail, -100, float(time[-1]))):
        shown = (time >= low) & (time <= high)
        axes.plot(time[shown], data["pad"][shown], label="pad")
        axes.plot(time[shown], data["ain"][shown], label="ain")
        axes.plot(time[shown], data["vdd"][shown], label="vdd", linewidth=1, alpha=0.7)
        axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"ain limit {limit:g} V")
        axes.set_xlim(low, high)
        axes.set_xlabel("time from the pad's rise (ns)")
        axes.grid(True, alpha=0.3)
    edge.set_ylabel("voltage (V)")
    tail.legend(fontsize=8)
    conditions = data["conditions"]
    figure.suptitle(f"2 kV HBM, {MODES.get(case['mode'], case['mode'])}, {tester}, {conditions['corner']}: "
                    f"ain peak {case['peak']:.3g} V", fontsize=11)
    return save(pyplot, figure, out / "hbm.png", label, "pad and ain in the worst HBM case")


# ----------------------------------------------------------------------------
# Wake-up sequence
# ----------------------------------------------------------------------------

WAKE_COLUMNS = ["time", "v(pd)", "v(x1.en)", "v(x1.xanalog.en_sw)", "v(x1.xanalog.xswitch.gn)",
                "v(x1.xanalog.xswitch.gp)", "v(x1.well)", "v(x1.sw_ok)", "v(ready)"]


def load_wake(specs):
    run = find_run(specs, "wake", "tt")
    _, figures = read_log(run, ["ready_ns", "ron_at_ready_ohm"])
    wave = read_columns(run / "wake_wave.txt", WAKE_COLUMNS)
    pd = wave["v(pd)"]
    high = float(numpy.max(pd))
    falls = numpy.nonzero((pd[:-1] >= high / 2) & (pd[1:] < high / 2))[0]
    if high <= 0 or len(falls) == 0:
        raise PlotError(f"{run / 'wake_wave.txt'}: pd never falls")
    index = falls[-1]
    time = wave["time"]
    fraction = (pd[index] - high / 2) / (pd[index] - pd[index + 1])
    release = float(time[index] + fraction * (time[index + 1] - time[index]))
    return {"run": run, "conditions": run_conditions(run, "tt"), "release": release,
            "ready_ns": figures["ready_ns"], "ron": figures["ron_at_ready_ohm"], **wave}


def draw_wake(pyplot, data, label, out):
    groups = [
        [("v(pd)", "pd"), ("v(x1.en)", "en"), ("v(x1.xanalog.en_sw)", "en_sw")],
        [("v(x1.xanalog.xswitch.gn)", "gn"), ("v(x1.xanalog.xswitch.gp)", "gp"), ("v(x1.well)", "well")],
        [("v(x1.sw_ok)", "sw_ok"), ("v(ready)", "ready")],
    ]
    figure, panels = pyplot.subplots(len(groups), 1, figsize=(6.4, 6.0), sharex=True)
    time = (data["time"] - data["release"]) * 1e9
    shown = (time >= -100) & (time <= data["ready_ns"] + 400)
    for axes, group in zip(panels, groups):
        for column, name in group:
            axes.plot(time[shown], data[column][shown], label=name)
        axes.axvline(data["ready_ns"], color="grey", linestyle=":", linewidth=1)
        axes.set_ylabel("V")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="center right")
    panels[-1].text(data["ready_ns"] + 10, 0.5 * float(numpy.max(data["v(ready)"])),
                    f"ready at {data['ready_ns']:.0f} ns,\nRon at ready {data['ron']:.3g} ohm", fontsize=8)
    panels[-1].set_xlabel("time from the pd release (ns)")
    conditions = data["conditions"]
    panels[0].set_title(f"Wake-up from power-down, {conditions['corner']}, {conditions['vdd']:g} V, "
                        f"{conditions['temp']:g} C", fontsize=11)
    return save(pyplot, figure, out / "wake.png", label, "wake-up sequence")


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

def load_layout(gds, properties):
    try:
        import klayout.db
        import klayout.lay
    except ImportError:
        raise PlotError("the klayout Python module is not installed")
    if not pathlib.Path(properties).is_file():
        raise PlotError(f"no layer properties at {properties}")
    images = {}
    for cell in LAYOUT_CELLS:
        path = pathlib.Path(gds) / f"{cell}.gds"
        if not path.is_file():
            raise PlotError(f"no layout at {path}")
        layout = klayout.db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise PlotError(f"cannot read {path}: {error}")
        tops = layout.top_cells()
        if len(tops) != 1 or tops[0].bbox().empty():
            raise PlotError(f"{path} holds no single drawn top cell")
        box = tops[0].dbbox()

        # Pixels at a common scale, so the blocks keep their relative size
        view = klayout.lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(path), True)
        view.load_layer_props(str(properties))
        view.max_hier()
        view.zoom_box(box)
        width = round(box.width() * PIXELS_PER_UM)
        height = round(box.height() * PIXELS_PER_UM)
        png = view.get_pixels_with_options(width, height).to_png_data()
        view._destroy()
        images[cell] = {"png": png, "width_um": box.width(), "height_um": box.height()}
    return images


def draw_layout(pyplot, images, label, out):
    from matplotlib import image as matplotlib_image

    # Switch on top, detector and gating below it
    gap = 40.0
    lower = max(images["lavis_detector"]["height_um"], images["lavis_gating"]["height_um"])
    places = {
        "lavis_switch": (0.0, lower + gap),
        "lavis_detector": (0.0, 0.0),
        "lavis_gating": (images["lavis_detector"]["width_um"] + gap, 0.0),
    }
    figure, axes = pyplot.subplots(figsize=(8.0, 5.4))
    right = top = 0.0
    for cell, (left, bottom) in places.items():
        item = images[cell]
        picture = matplotlib_image.imread(io.BytesIO(item["png"]), format="png")
        width, height = item["width_um"], item["height_um"]
        axes.imshow(picture, extent=(left, left + width, bottom, bottom + height), interpolation="antialiased")
        axes.add_patch(pyplot.Rectangle((left, bottom), width, height, fill=False, linewidth=0.5, color="grey"))
        axes.text(left, bottom + height + 4, f"{cell}, {width:.1f} x {height:.1f} um", fontsize=8, va="bottom")
        right = max(right, left + width)
        top = max(top, bottom + height)
    axes.set_xlim(-10, right + 10)
    axes.set_ylim(-10, top + 25)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("Drawn core")
    return save(pyplot, figure, out / "layout.png", label, "drawn core blocks")


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def save(pyplot, figure, path, label, subject):
    figure.text(0.995, 0.005, label, fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={
        "Title": f"Lavis, {subject}",
        "Description": f"Generated by scripts/plots.py from sign-off run folders, {label}",
        "Software": "scripts/plots.py"})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"plots: wrote {path} ({size // 1000} kB)")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders")
    parser.add_argument("spec", nargs="+", help="spec folder of a signoff run or sim (one or more)")
    parser.add_argument("out", help="folder for the PNGs, such as doc/plots")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--lyp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lavis.limits.toml"))
    args = parser.parse_args(argv)

    try:
        for spec in args.spec:
            if not pathlib.Path(spec).is_dir():
                raise PlotError(f"no spec folder at {spec}")
        out = pathlib.Path(args.out)
        if not out.is_dir():
            raise PlotError(f"no output folder at {out}")
        try:
            import matplotlib
            matplotlib.use("Agg")
            from matplotlib import pyplot
        except ImportError:
            raise PlotError("matplotlib is not installed")

        # Inputs, all read before any plot
        bars = limits(args.limits)
        label = commit_label(ROOT)
        ron = load_ron(args.spec)
        settle = load_settle(args.spec)
        hbm = load_hbm(args.spec)
        wake = load_wake(args.spec)
        layout = load_layout(args.gds, args.lyp)

        # Plots
        draw_ron(pyplot, ron, bars["ron"], label, out)
        draw_settle(pyplot, settle, bars["settle"], label, out)
        draw_hbm(pyplot, hbm, bars["hbm_node_peak"], label, out)
        draw_wake(pyplot, wake, label, out)
        draw_layout(pyplot, layout, label, out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
