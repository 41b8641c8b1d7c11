import io
import math
import textwrap

import matplotlib
import numpy as np
from PIL import Image, PngImagePlugin

from beige.die import ROOT, TONE_BIN
from beige.modelsweep import AMPLITUDES_VPPD, FIT_VPPD, MAX_INPUT_VPPD, bin_frequency, extrapolated
from beige.runs import MODEL_FOLDER, RUN_FOLDER, DatasheetError, relative

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURES = ROOT / "doc" / "figures"
FIGURE_SIZE = (8, 5)
DPI = 100


def caption(figure, source, command):
    text = textwrap.fill(f"Source: {source}. Target make datasheet, command {command}.", 150)
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")
    return text.count("\n") + 1


def save(figure, name, title, source, command):
    path = FIGURES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = caption(figure, source, command)
    figure.tight_layout(rect=(0, 0.01 + 0.022 * lines, 1, 1))
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 256 colours keeps a figure of many sloped lines under the size limit
    info = PngImagePlugin.PngInfo()
    for key, value in (("Title", title), ("Description", f"Source: {source}. Target make datasheet, command "
                                                         f"{command}."), ("Software", "beige/datasheet.py")):
        info.add_text(key, value)
    Image.open(rendered).convert("RGB").quantize(256).save(path, pnginfo=info, optimize=True)
    size = path.stat().st_size
    if size > 80_000:
        raise DatasheetError(f"{relative(path)} is {size // 1000} kB, more than 80 kB")
    print(f"{relative(path)}: {size // 1000} kB", flush=True)


def model_sources(data):
    corners = data["corners"]
    records = {entry["record"] for entry in corners}
    if records == {relative(MODEL_FOLDER / entry["corner"] / "model_record.json") for entry in corners}:
        records = {relative(MODEL_FOLDER / "CORNER" / "model_record.json")}
    return ", ".join(sorted(records))


def plot_model(data):
    corners = data["corners"]
    records = model_sources(data)
    signoff = data["signoff_thd"]
    transistor = data["transistor"]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in corners:
        points = entry["amplitude"]
        line, = axes.plot([point["vppd"] for point in points], [point["thd_dbc"] for point in points], marker="o",
                          markersize=3, label=entry["corner"])
        axes.plot(FIT_VPPD, signoff["points"][entry["corner"]], linestyle="none", marker="D", markersize=6,
                  markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="D", markerfacecolor="none", color="0.2",
              label="transistors, sign-off thd")
    left, right = AMPLITUDES_VPPD[0] - 0.04, MAX_INPUT_VPPD + 0.04
    axes.axvline(FIT_VPPD, color="0.5", linestyle="--", linewidth=0.8)
    note = f"cubic fitted at {FIT_VPPD:g} Vppd"
    if extrapolated(MAX_INPUT_VPPD):
        axes.axvspan(FIT_VPPD, right, color="0.9", zorder=0)
        note += ", extrapolated to the right"
    axes.text(FIT_VPPD - 0.01, 0.97, note, fontsize=8, transform=axes.get_xaxis_transform(), va="top", ha="right")
    axes.set_xlim(left, right)
    axes.set_xlabel("input amplitude (Vppd)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    title = (f"Model THD over amplitude up to {MAX_INPUT_VPPD:g} Vppd at {bin_frequency(TONE_BIN) / 1e6:.5g} "
             "MHz, 1 GS/s, 256 samples")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right")
    source = (f"lines, behavioural model, {records}; diamonds, sign-off thd row in {signoff['values']} "
              f"({signoff['command']})")
    save(figure, "thd_amplitude.png", title, source, data["command"])

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in corners:
        points = entry["frequency"]
        line, = axes.plot([point["hz"] / 1e6 for point in points], [point["thd_dbc"] for point in points],
                          marker="o", markersize=3, label=entry["corner"])
        here = [point for point in transistor["points"] if point["corner"] == entry["corner"]]
        axes.plot([bin_frequency(point["bin"]) / 1e6 for point in here], [point["thd_dbc"] for point in here],
                  linestyle="none", marker="s", markersize=6, markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="s", markerfacecolor="none", color="0.2",
              label=f"transistors, {transistor['core']}")
    axes.set_xscale("log")
    axes.set_xticks([10, 20, 50, 100, 200, 500], ["10", "20", "50", "100", "200", "500"])
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    title = f"Model and transistor THD over frequency at {FIT_VPPD:g} Vppd, 1 GS/s, 256 samples, odd bins"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    source = (f"lines, behavioural model, {records}; squares, {transistor['core']}, {transistor['record']} "
              f"({transistor['command']})")
    save(figure, "thd_frequency.png", title, source, data["command"])


def plot_core(data):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for entry in data["corners"]:
        curve = np.load(RUN_FOLDER / "ac" / entry["corner"] / "ac.npz")
        level = 20 * np.log10(np.abs(curve["gain"]))
        level -= np.interp(math.log(1e7), np.log(curve["frequency"]), level)
        axes.plot(curve["frequency"] / 1e9, level, label=f"{entry['corner']}, {entry['bw_hz'] / 1e9:.2f} GHz")
    axes.axhline(-10 * math.log10(2), color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks([1e-3, 1e-2, 0.1, 1, 10], ["0.001", "0.01", "0.1", "1", "10"])
    axes.set_xlim(1e-3, 20)
    axes.set_ylim(-20, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain over the gain at 10 MHz (dB)")
    title = "Differential gain, extracted csf_core, switches on, 1 pF loads, after the trim"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8, loc="lower left", title="corner, -3 dB", title_fontsize=8)
    save(figure, "ac_extracted.png", title, "extracted csf_core (build/merged/csf_core.spice)", data["command"])


def plot_loops(data):
    corners = [entry["corner"] for entry in data["corners"]]
    positions = np.arange(len(corners))
    width = 0.38
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axes, source, key, label in ((left, "ac", "bw_ghz", "-3 dB bandwidth (GHz)"),
                                     (right, "thd", "thd_dbc", "THD, harmonics 2 to 5 (dBc)")):
        for shift, loops, colour in ((-width / 2, "closed", "tab:blue"), (width / 2, "held", "tab:orange")):
            values = [entry[f"{source}_{loops}"][key] for entry in data["corners"]]
            bars = axes.bar(positions + shift, values, width, label=f"loops {loops}", color=colour)
            axes.bar_label(bars, fmt="%.2f" if source == "ac" else "%.1f", fontsize=7)
        axes.set_xticks(positions, corners)
        axes.set_xlabel("corner")
        axes.set_ylabel(label)
        axes.grid(True, axis="y", linewidth=0.4)
        axes.margins(y=0.15)
    left.legend(fontsize=8, loc="lower left")
    title = "Current loops closed and held, schematic, codes of the closed-loop trim"
    figure.suptitle(title, fontsize=10)
    save(figure, "loops_closed_held.png", title, "schematic (netlist/), beige.bench ac and thd", data["command"])
