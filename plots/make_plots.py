#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_plots.py   datasheet plots from the HBM records and model runs
# ------------------------------------------------------------------------------

import argparse
import io
import math
import os
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import klayout.lay as klay
import klayout.db as kdb
from PIL import Image

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["typical", "slow_cold", "fast_hot"]
CELLS   = ["pad_devices", "clamp_n"]

# lower left corner of MN_PAD with both of its rings, x1 y1 x2 y2 in um
RING_CORNER = (-38.0, -66.0, -18.0, -38.0)
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
DPI     = 100

CAP_LIMIT_FF  = 600
PEAK_LIMIT_V  = 7
HBM_LEVEL_V   = 2000
ZAP_WINDOW_NS = 100

# Contacts and vias are hidden, because at this scale their outlines cover the
# devices and the metal below them.
CUT_LAYERS = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}

MODEL_RUN = "signoff sim signoff/esd_pad.toml model"
EXTRACTED = "transistors, pad_devices and clamp_n extracted, the rest from schematics"


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise InputError(f"{where}: not a finite number: {text!r}")
    return value


def read_table(path, header):
    if not path.is_file():
        raise InputError(f"missing input {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise InputError(f"{path}: header is not '{' '.join(header)}'")

    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise InputError(f"{where}: expected {len(header)} columns, found {len(fields)}")
        rows.append([number(field, where) for field in fields])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(header)}


def model_file(args, corner, name, header):
    path = args.models / f"model.{corner}" / "spec" / "model" / corner / name
    return read_table(path, header)


# Each record holds one line "hbm_sweep CORNER: name=value, ...". The levels
# come in run order, the 250 V steps and then a bisection, so they are sorted.
def read_sweep(args, corner):
    path = args.records / f"hbm-sweep.{corner}.log"
    if not path.is_file():
        raise InputError(f"missing input {path}")
    lines = [line for line in path.read_text().splitlines()
             if line.startswith(f"hbm_sweep {corner}: ")]
    if len(lines) != 1:
        raise InputError(f"{path}: expected one 'hbm_sweep {corner}:' line, found {len(lines)}")

    peaks = {"ps": {}, "nd": {}}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        match = re.fullmatch(r"(ps|nd)_peak_at_(\d+)_v", name)
        if match:
            level = int(match.group(2))
            peaks[match.group(1)][level] = number(value, f"{path}: {name}")
        elif not re.fullmatch(r"(ps|nd)_max_hbm_v", name):
            raise InputError(f"{path}: unknown figure {item!r}")
    for mode, points in peaks.items():
        if len(points) < 2:
            raise InputError(f"{path}: fewer than two {mode} peaks")
    return {mode: sorted(points.items()) for mode, points in peaks.items()}


# Every input is read before the first plot is written, so that a missing one
# leaves no mix of new and old plots behind.
def read_inputs(args):
    if not args.layer_props.is_file():
        raise InputError(f"missing layer properties {args.layer_props}")
    for cell in CELLS:
        if not (args.layouts / f"{cell}.gds").is_file():
            raise InputError(f"missing input {args.layouts / f'{cell}.gds'}")

    capacitance = ["bias_v", "cap_ff"]
    return {
        "cap":            {corner: model_file(args, corner, "cap.dat", capacitance)
                           for corner in CORNERS},
        "cap_model":      {corner: model_file(args, corner, "cap_model.dat", capacitance)
                           for corner in CORNERS},
        "zap_transistor": model_file(args, "typical", "zap_transistor.dat",
                                     ["time", "pad_v", "rail_v", "gate_n_v", "gate_p_v"]),
        "zap_model":      model_file(args, "typical", "zap_model.dat",
                                     ["time_s", "pad_v", "rail_v"]),
        "model_levels":   model_file(args, "typical", "model_levels.dat",
                                     ["level_v", "ps_peak_v", "nd_peak_v"]),
        "sweeps":         {corner: read_sweep(args, corner) for corner in CORNERS},
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def revision():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git describe failed in {ROOT}: {error}")
    return result.stdout.strip()


# Pillow comes with matplotlib. A palette of 256 colours keeps each plot to a
# few tens of kB.
def save(figure, args, name, run, source):
    figure.text(0.01, 0.01,
                f"Generated by plots/make_plots.py at {args.revision}.\n"
                f"Run: {run}.\nSource: {source}.",
                fontsize=7, color="0.35", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    path = args.out / name
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"{path}  {path.stat().st_size // 1024} kB")


def limit_line(axes, value, label):
    axes.axhline(value, color="black", linestyle=":", linewidth=1.2, label=label)


def plot_cap(args, data):
    figure, axes = plt.subplots(figsize=(8, 5))
    figure.subplots_adjust(bottom=0.22)

    for corner in CORNERS:
        extracted = data["cap"][corner]
        model     = data["cap_model"][corner]
        axes.plot(extracted["bias_v"], extracted["cap_ff"], color=COLOURS[corner],
                  label=f"{corner}, extracted")
        axes.plot(model["bias_v"], model["cap_ff"], color=COLOURS[corner],
                  linestyle="--", label=f"{corner}, model")
    limit_line(axes, CAP_LIMIT_FF, f"limit {CAP_LIMIT_FF} fF")

    axes.set_title("Pad capacitance at 100 MHz")
    axes.set_xlabel("Pad voltage (V)")
    axes.set_ylabel("Capacitance (fF)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    save(figure, args, "cap_vs_v.png", f"{MODEL_RUN}, build/plots/model.CORNER",
         f"{EXTRACTED} (solid), model (dashed)")


def plot_zap(args, data):
    transistors = data["zap_transistor"]
    model       = data["zap_model"]

    figure, axes = plt.subplots(figsize=(8, 5))
    figure.subplots_adjust(bottom=0.22)

    # up to the first point past the window, which the axis limit cuts
    def window(table, time_key, key):
        times, values = [], []
        for time, value in zip(table[time_key], table[key]):
            times.append(1e9 * time)
            values.append(value)
            if time >= ZAP_WINDOW_NS * 1e-9:
                break
        return times, values

    traces = [("pad_v", "tab:blue", "pad"), ("rail_v", "tab:orange", "rail (VDD - VSS)")]
    for key, colour, label in traces:
        axes.plot(*window(transistors, "time", key), color=colour, label=f"{label}, transistors")
        axes.plot(*window(model, "time_s", key), color=colour, linestyle="--",
                  label=f"{label}, model")
    axes.plot(*window(transistors, "time", "gate_n_v"), color="tab:green",
              label="clamp_n gate - VSS, transistors")
    axes.plot(*window(transistors, "time", "gate_p_v"), color="tab:purple",
              label="VDD - clamp_p gate, transistors")
    limit_line(axes, PEAK_LIMIT_V, f"target {PEAK_LIMIT_V} V")

    axes.set_xlim(0, ZAP_WINDOW_NS)
    axes.set_title("PS zap at 2 kV HBM, typical")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right", bbox_to_anchor=(1, 0.42))
    save(figure, args, "zap_ps.png", f"{MODEL_RUN} --corner typical",
         f"{EXTRACTED}, ngspice (solid), SystemVerilog model (dashed)")


def plot_levels(args, data):
    sweeps = data["sweeps"]
    model  = data["model_levels"]

    figure, panels = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    figure.subplots_adjust(bottom=0.22, wspace=0.08)

    for axes, mode, title in zip(panels, ["ps", "nd"], ["PS, pad to VSS", "ND, VDD to pad"]):
        for corner in CORNERS:
            levels, peaks = zip(*sweeps[corner][mode])
            axes.plot(levels, peaks, color=COLOURS[corner], marker="o", markersize=4,
                      linewidth=0.8, label=f"{corner}, transistors")
        axes.plot(model["level_v"], model[f"{mode}_peak_v"], color=COLOURS["typical"],
                  linestyle="--", label="typical, model")
        limit_line(axes, PEAK_LIMIT_V, f"limit {PEAK_LIMIT_V} V")
        axes.axvline(HBM_LEVEL_V, color="0.5", linewidth=1)
        axes.text(HBM_LEVEL_V, 0.02, " 2 kV", transform=axes.get_xaxis_transform(),
                  ha="right", va="bottom", fontsize=8, color="0.3", rotation=90)
        axes.set_title(title)
        axes.set_xlabel("HBM level (V)")
        axes.grid(alpha=0.3)

    panels[0].set_ylabel("Peak pad voltage (V)")
    panels[0].legend(fontsize=8, loc="upper left")
    save(figure, args, "peak_vs_level.png",
         f"make hbm-sweep, build/records/hbm-sweep.CORNER.log; {MODEL_RUN} --corner typical",
         f"{EXTRACTED} (markers), model (dashed)")


# The picture is drawn by KLayout at the pixel size of the axes, so that
# matplotlib places it without resampling the stipples.
def plot_layout(args, cell, window=None, name=None, title=None):
    gds = args.layouts / f"{cell}.gds"
    view = klay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(args.layer_props))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.name.split(".")[0] in CUT_LAYERS:
            properties.visible = False
        layers.next()

    top = view.active_cellview().cell
    if top is None or top.name != cell:
        raise InputError(f"{gds}: top cell is not {cell}")
    box = top.dbbox()
    if window is not None:
        box = kdb.DBox(*window)

    # sizes in pixels
    width, left, right, bottom, top_margin = 800, 80, 30, 110, 40
    axes_width = width - left - right
    axes_height = round(axes_width * box.height() / box.width())
    if axes_height > 700:
        axes_height = 700
        axes_width = round(axes_height * box.width() / box.height())
    height = axes_height + bottom + top_margin
    axes_left = (width - axes_width + left - right) // 2

    figure = plt.figure(figsize=(width / DPI, height / DPI))
    axes = figure.add_axes([axes_left / width, bottom / height,
                            axes_width / width, axes_height / height])
    pixels = view.get_pixels_with_options(axes_width, axes_height, 0, 1, 0, box)
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top),
                interpolation="none")

    axes.set_title(title or f"{cell}, drawn layout")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    save(figure, args, name or f"{cell}.png", f"make layouts, build/layout/{cell}.gds",
         f"drawn layout, {box.width():.1f} x {box.height():.1f} um{' window' if window else ''}, "
         f"kit layer colours, contacts and vias hidden")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of esd_pad.")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "build" / "records")
    parser.add_argument("--models",  type=pathlib.Path, default=ROOT / "build" / "plots")
    parser.add_argument("--layouts", type=pathlib.Path, default=ROOT / "build" / "layout")
    parser.add_argument("--out",     type=pathlib.Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--layouts-only", action="store_true",
                        help="draw the layout plots alone, from build/layout")
    args = parser.parse_args()

    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    args.layer_props = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    try:
        args.revision = revision()
        args.out.mkdir(parents=True, exist_ok=True)
        if not args.layouts_only:
            data = read_inputs(args)
            plot_cap(args, data)
            plot_zap(args, data)
            plot_levels(args, data)
        for cell in CELLS:
            plot_layout(args, cell)
        plot_layout(args, "pad_devices", RING_CORNER, "pad_devices_rings.png",
                    "pad_devices, guard and collector rings at a corner of MN_PAD")
    except InputError as error:
        print(f"make_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
