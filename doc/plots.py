#!/usr/bin/env python3
"""The datasheet's plots, from signoff sim runs at tt (make plots)."""

import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import heron_model as hm  # noqa: E402

CONFIG = "signoff/heron.toml"
CORNER = "tt"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
GDS = ROOT / "build" / "gds" / "core.gds"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
READOUT_TB = ROOT / "benches" / "logic" / "heron_ctrl_readout_tb.sv"
RTL = ROOT / "rtl" / "heron_ctrl.sv"

BENCHES = ("pulse_shapes", "walk", "jitter", "threshold", "event_timing", "model")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SCHEMATIC_CELLS = re.compile(r"Schematic of ([^;]+);")

SIZE = (6, 3.6)
DPI = 100
NOTE_COLOUR = "0.45"
SIZE_LIMIT = 80_000

plt.rcParams.update({
    "font.size": 8.5,
    "axes.titlesize": 9.5,
    "axes.labelsize": 8.5,
    "legend.fontsize": 7.5,
    "xtick.labelsize": 8,
    "ytick.labelsize": 8,
})


class PlotFailed(RuntimeError):
    pass


# runs

class Run:
    """One signoff sim run of a bench at tt, in build/plots/BENCH."""

    def __init__(self, bench):
        self.bench = bench
        self.out = BUILD / bench
        command = [SIGNOFF, "sim", CONFIG, bench, "--corner", CORNER, "-j", "2", "--samples", "0",
                   "--out", str(self.out.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.output = done.stdout + done.stderr
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / f"{bench}.log").write_text(self.output)
        print(self.output, end="", flush=True)
        if done.returncode != 0:
            raise PlotFailed(f"signoff sim {bench} exited with {done.returncode}")
        self.folder = self.out / "spec" / bench / CORNER
        logs = [self.folder / name for name in ("run.log", "command.log") if (self.folder / name).is_file()]
        if len(logs) != 1:
            raise PlotFailed(f"{bench}: no single run log in {self.folder}")
        self.figures = {}
        for line in logs[0].read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                self.figures[match[1]] = float(match[2])
        match = SCHEMATIC_CELLS.search(self.output)
        self.schematic_cells = {name.strip() for name in match[1].split(",")} if match else None

    def figure(self, name):
        if name not in self.figures:
            raise PlotFailed(f"{self.bench}: no figure {name} in its log")
        return self.figures[name]

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise PlotFailed(f"{self.bench}: {name} was not written")
        return path

    def with_extracted_core(self):
        """The run must have taken the core from its layout, as the footnote says."""
        if self.schematic_cells is None:
            raise PlotFailed(f"{self.bench}: signoff named no schematic cells, so the core's source is unknown")
        if "core" in self.schematic_cells:
            raise PlotFailed(f"{self.bench}: the core ran from its schematic")
        return self


def load_columns(path, columns, rows=10, name=None):
    name = name or path.name
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise PlotFailed(f"{name}: {problem}") from None
    if data.shape[0] < rows or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise PlotFailed(f"{name}: expected {columns} columns and at least {rows} rows, "
                         f"found {data.shape[1]} by {data.shape[0]}")
    return data


def load_named(path, names, rows=100):
    """Columns of a wrdata file written with wr_vecnames, by name."""
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotFailed(f"{path.name} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotFailed(f"{path.name}: no column {', '.join(missing)}")
    data = load_columns(io.StringIO("\n".join(lines[1:])), len(header), rows, path.name)
    return {name: data[:, header.index(name)] for name in header}


# figures

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(figure, name, note, tight=True):
    figure.text(0.01, 0.012, note, fontsize=6.5, color=NOTE_COLOUR)
    if tight:
        figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotFailed(f"{name} is {size} bytes, over {SIZE_LIMIT}")
    print(f"wrote doc/{name} ({size} bytes)")


def shout_pulses(run):
    data = load_columns(run.file("pulse_shapes.txt"), 2, rows=1000)
    time, shaped = data[:, 0], data[:, 1]
    figure, axes = new_figure()
    for start, label in ((1e-6, "60 k e"), (4e-6, "115 k e"), (7e-6, "130 k e")):
        window = (time >= start) & (time < start + 0.5e-6)
        if np.count_nonzero(window) < 100:
            raise PlotFailed(f"pulse_shapes.txt: too few points after {start * 1e6:g} us")
        axes.plot((time[window] - start) * 1e9, shaped[window], label=label)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time after the detector pulse starts (ns)")
    axes.set_ylabel("SHOUT - VBL (mV)")
    axes.set_title("Shaped detector pulses")
    axes.legend(frameon=False)
    axes.grid(alpha=0.3)
    save(figure, "shout_pulses.png",
         "pulse_shapes bench, tt: shaper chain from its schematic, drawn core from its extraction")


def timing_vs_charge(model, walk, jitter):
    timing = load_columns(model.file("timing.txt"), 3)
    electrons, edge, spread = timing[:, 0], timing[:, 1], timing[:, 2]
    photopeak = 115000
    if not electrons.min() <= photopeak <= electrons.max():
        raise PlotFailed("timing.txt does not reach the photopeak")
    model_reference = np.interp(photopeak, electrons, edge)

    events = (60, 90, 115, 130)
    edges = np.array([walk.figure(f"edge_{charge}k_ns") for charge in events])
    walk_relative = edges - walk.figure("edge_115k_ns")

    figure, (left, right) = new_figure(1, 2)
    left.plot(electrons / 1e3, edge - model_reference, color="C0", label="model")
    left.plot(events, walk_relative, "o", color="C3", markersize=5, label="walk deck")
    left.axhline(0, color="grey", linewidth=0.6)
    left.set_xlabel("charge (k electrons)")
    left.set_ylabel("edge against the 115 k edge (ns)")
    left.set_title("Walk")
    left.legend(frameon=False)
    left.grid(alpha=0.3)

    right.plot(electrons / 1e3, spread, color="C0", label="model")
    right.plot([photopeak / 1e3], [jitter.figure("jitter_ns")], "o", color="C3", markersize=5, label="jitter bench")
    right.set_xlabel("charge (k electrons)")
    right.set_ylabel("rms jitter (ns)")
    right.set_ylim(bottom=0)
    right.set_title("Jitter")
    right.legend(frameon=False)
    right.grid(alpha=0.3)
    save(figure, "timing_vs_charge.png",
         "tt. Lines: model bench, the model fitted to its own runs. Points: walk and jitter benches, "
         "drawn core from its extraction")


def scurve(model):
    data = load_columns(model.file("scurve.txt"), 3)
    step, counts, injections = data[:, 0], data[:, 1], data[:, 2]
    if np.ptp(injections) != 0:
        raise PlotFailed("scurve.txt: the injections differ between steps")
    injections = int(injections[0])
    centre, width = hm.fit_scurve(step, counts.astype(int), injections)

    fine = np.linspace(step.min(), step.max(), 400)
    fitted = hm.scurve_probability(fine, 1.0, centre, width)
    figure, axes = new_figure()
    axes.plot(step * 1e3, counts / injections, "o", markersize=3, color="C0",
              label=f"counts of {injections} injections")
    axes.plot(fine * 1e3, fitted, color="C1", label="erfc fit")
    axes.plot([centre * 1e3], [0.5], "D", color="C3", markersize=6,
              label=f"50% at {centre * 1e3:.2f} mV, sigma {width * 1e3:.2f} mV")
    axes.axvline(centre * 1e3, color="C3", linewidth=0.7, linestyle="--")
    axes.set_xlabel("tester step on INJ (mV)")
    axes.set_ylabel("fraction of injections that armed")
    axes.set_title("Production test S-curve at code 31")
    axes.legend(frameon=False, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, "scurve.png",
         "model bench, tt: production test on the model fitted to its own runs; fit by heron_model.fit_scurve")


def threshold_transfer(run):
    data = load_columns(run.file("threshold_levels.txt"), 2, rows=32)
    code, level = data[:, 0], data[:, 1]
    if data.shape[0] != 32 or not np.array_equal(code, np.arange(32)):
        raise PlotFailed("threshold_levels.txt: expected codes 0 to 31")
    figure, axes = new_figure()
    axes.plot(code, (6 + code) * 4, color="grey", linewidth=1, label="ideal, (6 + code) x 4 mV")
    axes.plot(code, level, "o", markersize=3.5, color="C0",
              label=f"simulated: LSB {run.figure('lsb_mv'):.3f} mV, DNL {run.figure('dnl_lsb'):.3f} LSB")
    axes.set_xlabel("threshold code THR[4:0]")
    axes.set_ylabel("VTH - VBL (mV)")
    axes.set_xlim(-1, 32)
    axes.set_title("Threshold transfer")
    axes.legend(frameon=False, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, "threshold_transfer.png", "threshold bench, tt: bias and threshold DAC from their schematics")


def digital_traces(axes, time, traces, high):
    """Logic waveforms stacked from the top, each scaled to its own lane."""
    names = []
    for lane, (name, value) in enumerate(traces):
        base = len(traces) - 1 - lane
        axes.plot(time, base + 0.75 * value / high, color="C0" if name != "CLK" else "0.5", linewidth=1)
        names.append((base + 0.375, name))
    axes.set_yticks([position for position, _ in names], [name for _, name in names])
    axes.set_ylim(-0.3, len(traces))
    axes.tick_params(axis="y", length=0)
    axes.grid(axis="x", alpha=0.3)


def timing_diagram(run):
    waves = load_named(run.file("event_timing.txt"), ("time", "shaped_mv", "threshold_mv", "clk_v", "arm_v",
                                                       "hit_v", "clr_v"))
    start = 4.6e-6
    time = (waves["time"] - start) * 1e9
    crossing = run.figure("crossing_ns")
    edge = run.figure("edge_ns")
    clear = edge + run.figure("clr_after_edge_ns")
    view = (time >= -20) & (time <= clear + 50)
    high = float(np.max(waves["clk_v"]))

    figure, (analog, logic) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (1.2, 1)})
    analog.plot(time[view], waves["shaped_mv"][view], color="C0", label="SHOUT - VBL")
    analog.plot(time[view], waves["threshold_mv"][view], color="C1", linestyle="--", label="VTH - VBL (code 10)")
    analog.axhline(0, color="grey", linewidth=0.6)
    analog.set_ylabel("mV")
    analog.set_title("Arming, HIT and CLR around a 115 k-electron event")
    analog.legend(frameon=False, loc="upper right")
    analog.grid(alpha=0.3)

    digital_traces(logic, time[view], [("CLK", waves["clk_v"][view]), ("ARM", waves["arm_v"][view]),
                                       ("HIT", waves["hit_v"][view]), ("CLR", waves["clr_v"][view])], high)
    for axes in (analog, logic):
        axes.axvline(crossing, color="C3", linewidth=0.7, linestyle=":")
    logic.annotate(f"HIT {edge - crossing:.1f} ns after the crossing", (edge, 1.4), xytext=(edge - 95, 1.4),
                   fontsize=7, va="center", arrowprops={"arrowstyle": "->", "color": "0.3", "linewidth": 0.7})
    logic.set_xlabel(f"time after the event starts (ns); logic levels 0 to {high:.1f} V")
    logic.set_xlim(-20, clear + 50)
    save(figure, "timing_diagram.png",
         "event_timing bench, tt: chain from its schematic, drawn core from its extraction, heron_ctrl in Icarus")


# read-out in Icarus

def read_vcd(path, names):
    """Scalar signals of a VCD file: for each name, change times in seconds and levels."""
    text = re.sub(r"\$comment.*?\$end", "", path.read_text(), flags=re.S)
    header, found, body = text.partition("$enddefinitions")
    if not found:
        raise PlotFailed(f"{path.name}: no $enddefinitions")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise PlotFailed(f"{path.name}: no timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {}
    for match in re.finditer(r"\$var\s+\w+\s+1\s+(\S+)\s+(\w+)\s+\$end", header):
        if match[2] in names:
            codes[match[1]] = match[2]
    missing = set(names) - set(codes.values())
    if missing:
        raise PlotFailed(f"{path.name}: no signal {', '.join(sorted(missing))}")

    changes = {name: ([], []) for name in names}
    now = None
    for token in body.split()[1:]:
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01xzXZ" and token[1:] in codes:
            if now is None:
                raise PlotFailed(f"{path.name}: a value before the first time stamp")
            times, levels = changes[codes[token[1:]]]
            times.append(now)
            levels.append(float(token[0]) if token[0] in "01" else math.nan)
    if now is None:
        raise PlotFailed(f"{path.name}: no time stamps")
    return {name: (np.array(times), np.array(levels)) for name, (times, levels) in changes.items()}, now


def level_at(signal, when):
    times, levels = signal
    index = np.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise PlotFailed("a level asked for before its first value")
    return levels[index]


def rising_edges(signal):
    times, levels = signal
    return times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]


def readout():
    folder = BUILD / "readout"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        stale.unlink()
    executable = folder / "heron_ctrl_readout_tb"
    for command in ([IVERILOG, "-g2012", "-Wall", "-s", "heron_ctrl_readout_tb", "-o", str(executable),
                     str(RTL), str(READOUT_TB)],
                    ["vvp", "-n", str(executable)]):
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        print(done.stdout + done.stderr, end="", flush=True)
        if done.returncode != 0:
            raise PlotFailed(f"{command[0]} exited with {done.returncode}")
    printed = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed[match[1]] = int(float(match[2]))
    if "hits" not in printed or "count" not in printed:
        raise PlotFailed("the read-out testbench printed no hits and count")
    hits, count = printed["hits"], printed["count"]

    signals, end = read_vcd(folder / "readout.vcd", ("clk", "read", "sdo"))
    read_rise = rising_edges(signals["read"])
    if len(read_rise) != 1:
        raise PlotFailed(f"readout.vcd: {len(read_rise)} rising edges of READ, expected one")
    read_rise = read_rise[0]
    clock_edges = rising_edges(signals["clk"])
    clock_edges = clock_edges[clock_edges > read_rise]
    if len(clock_edges) < 13:
        raise PlotFailed("readout.vcd ends before the LSB")
    period = clock_edges[1] - clock_edges[0]

    # the MSB after the third rising edge, one bit on each later edge
    bits = [int(level_at(signals["sdo"], clock_edges[index] + period / 2)) for index in range(2, 12)]
    decoded = int("".join(map(str, bits)), 2)
    if not hits == count == decoded:
        raise PlotFailed(f"read-out: {hits} hits, the testbench read {count}, the VCD gives {decoded}")

    def trace(name):
        times, levels = signals[name]
        times = np.append(times, end)
        levels = np.append(levels, levels[-1])
        return (times - read_rise) * 1e9, levels

    figure, axes = new_figure()
    lanes = (("CLK", "clk"), ("READ", "read"), ("SDO", "sdo"))
    for lane, (label, name) in enumerate(lanes):
        base = len(lanes) - 1 - lane
        times, levels = trace(name)
        axes.step(times, base + 0.7 * levels, where="post", color="0.5" if name == "clk" else "C0", linewidth=1)
    for index in range(2, 12):
        middle = (clock_edges[index] + period / 2 - read_rise) * 1e9
        axes.text(middle, 0.85, str(bits[index - 2]), ha="center", fontsize=8)
    copy = (clock_edges[2] - read_rise) * 1e9
    axes.axvline(copy, color="C3", linewidth=0.7, linestyle=":")
    axes.text(copy + 1, 2.85, "copy", color="C3", fontsize=7)
    axes.set_yticks([len(lanes) - 1 - lane + 0.35 for lane in range(len(lanes))], [label for label, _ in lanes])
    axes.tick_params(axis="y", length=0)
    axes.set_ylim(-0.3, len(lanes) + 0.1)
    axes.set_xlim((clock_edges[0] - read_rise) * 1e9 - 25, (clock_edges[13] - read_rise) * 1e9 + 5)
    axes.set_xlabel("time after READ rises (ns)")
    axes.set_title(f"Count read-out: {count} read MSB first as {count:010b}")
    axes.grid(axis="x", alpha=0.3)
    save(figure, "readout_timing.png",
         "Icarus run of heron_ctrl (RTL, no corner) with benches/logic/heron_ctrl_readout_tb.sv, SDI low")


# drawn core

# layer, datatype, name, colour; drawn bottom up
LAYERS = [
    (64, 20, "nwell", 0x8080ff),
    (65, 20, "diff", 0x00cc66),
    (66, 20, "poly", 0xff2020),
    (67, 20, "li1", 0xb080ff),
    (68, 20, "met1", 0x3060ff),
    (69, 20, "met2", 0xff60c0),
    (70, 20, "met3", 0x40d0d0),
    (71, 20, "met4", 0xd0b000),
    (89, 44, "capm", 0x808080),
]


def core_layout():
    import klayout.lay as lay

    view = lay.LayoutView()
    index = view.load_layout(str(GDS), True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if layer < 70 else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # rendered at the axes' own pixel size, since a resampled picture blurs the wires and grows
    box = layout.top_cell().dbbox()
    height = 276
    width = int(round(height * box.width() / box.height()))
    view.zoom_box(box)
    pixels = view.get_pixels(width, height)
    image = mpimg.imread(io.BytesIO(pixels.to_png_data()), format="png")

    figure = plt.figure(figsize=SIZE, dpi=DPI)
    left, bottom = 75, 56
    axes = figure.add_axes((left / (SIZE[0] * DPI), bottom / (SIZE[1] * DPI),
                            width / (SIZE[0] * DPI), height / (SIZE[1] * DPI)))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest", aspect="auto")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Drawn core, {box.width():.0f} by {box.height():.0f} um")
    handles = [Patch(facecolor=f"#{colour:06x}", edgecolor=f"#{colour:06x}", label=name)
               for _, _, name, colour in LAYERS]
    axes.legend(handles=handles, frameon=False, loc="center left", bbox_to_anchor=(1.05, 0.5))
    save(figure, "core_layout.png", "build/gds/core.gds from layout/core.tcl (make layout), drawn layout, no corner",
         tight=False)


def main():
    if not GDS.is_file():
        raise PlotFailed(f"{GDS.relative_to(ROOT)} is missing (make layout)")
    runs = {bench: Run(bench) for bench in BENCHES}

    shout_pulses(runs["pulse_shapes"].with_extracted_core())
    timing_vs_charge(runs["model"].with_extracted_core(), runs["walk"].with_extracted_core(),
                     runs["jitter"].with_extracted_core())
    scurve(runs["model"])
    threshold_transfer(runs["threshold"])
    timing_diagram(runs["event_timing"].with_extracted_core())
    readout()
    core_layout()


if __name__ == "__main__":
    try:
        main()
    except (PlotFailed, hm.ModelError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        sys.exit(1)
