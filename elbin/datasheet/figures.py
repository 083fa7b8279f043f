import math
import textwrap
from pathlib import Path

import klayout.lay as lay
import numpy as np
from matplotlib import image
from matplotlib.figure import Figure
from PIL import Image

from elbin import tech
from elbin.datasheet.spec import DatasheetError

LARGEST_BYTES = 100_000
COLOURS = 64                          # palette of a saved figure, to keep the file small
STYLE = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
LAYOUT_LAYERS = ("nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4")
PIXELS_PER_UM = 16
FOOT_CHARACTERS = 120


def three_figures(value):
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def hertz(value):
    return f"{three_figures(value)} Hz" if value < 1000 else f"{three_figures(value / 1e3)} kHz"


def amperes(value):
    return f"{value * 1e12:.3g} pA" if value < 1e-9 else f"{value * 1e9:.3g} nA"


def _figure(width=6.4, height=4.0):
    fig = Figure(figsize=(width, height), dpi=100)
    axes = fig.subplots()
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    return fig, axes


def save(fig, path, run):
    """Write the figure with the run that made it along its foot, as a palette PNG."""
    path = Path(path)
    foot = textwrap.fill(run, FOOT_CHARACTERS)
    lines = foot.count("\n") + 1
    fig.text(0.01, 0.01, foot, fontsize=6.5, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.01 + 0.03 * lines, 1, 1))
    fig.savefig(path, dpi=100)
    with Image.open(path) as drawn:
        palette = drawn.convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    palette.save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise DatasheetError(f"{path} has {size} bytes, more than {LARGEST_BYTES}")
    return path


# TUNING

def tuning(path, curves, lowest_limit, highest_limit, run):
    """Corner frequency against I_BIAS, one curve for each process corner."""
    fig, axes = _figure()
    for corner, (bias, corner_hz) in curves.items():
        axes.loglog(np.asarray(bias) * 1e9, corner_hz, "o-", markersize=3, color=STYLE[corner],
                    label=corner)
    low = min(min(bias) for bias, _ in curves.values()) * 1e9
    high = max(max(bias) for bias, _ in curves.values()) * 1e9
    axes.plot([low], [lowest_limit], "v", color="black", markersize=7,
              label=f"tuning_low, at most {lowest_limit:g} Hz")
    axes.plot([high], [highest_limit], "^", color="black", markersize=7,
              label=f"tuning_high, at least {highest_limit:g} Hz")
    axes.set_xlabel("I_BIAS (nA)")
    axes.set_ylabel("corner frequency (Hz)")
    axes.legend(fontsize=8)
    return save(fig, path, run)


# CURRENT GAIN

def response(path, curves, run):
    """Current gain against frequency, one curve for each bias, with its corner marked."""
    fig, axes = _figure()
    for (label, (frequency, gain, corner_hz)), colour in zip(curves.items(), ("tab:purple", "tab:blue",
                                                                            "tab:orange")):
        decibels = 20 * np.log10(np.asarray(gain))
        axes.semilogx(frequency, decibels, color=colour, label=f"{label}, corner {hertz(corner_hz)}")
        axes.plot([corner_hz], [np.interp(np.log(corner_hz), np.log(frequency), decibels)], "o",
                  color=colour, markersize=4)
    axes.set_ylim(-60, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("i(OUT) / i(IN) (dB)")
    axes.legend(fontsize=8, loc="lower left")
    return save(fig, path, run)


# DISTORTION

def distortion(path, curves, limit, run):
    """THD against the corner frequency, with the input sine at the corner."""
    fig, axes = _figure()
    for corner, (corner_hz, thd) in curves.items():
        axes.semilogx(corner_hz, thd, "o-", markersize=3, color=STYLE[corner], label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=0.8, label=f"thd row, at most {limit:g}%")
    axes.set_ylim(0, limit * 1.2)
    axes.set_xlabel("corner and input frequency (Hz)")
    axes.set_ylabel("THD of i(OUT) (%)")
    axes.legend(fontsize=8)
    return save(fig, path, run)


# GAIN OVER THE MONTE CARLO

def gain_histogram(path, gains, low, high, run):
    """Passband gain of the Monte Carlo samples against the gain window, and the same zoomed."""
    fig = Figure(figsize=(6.4, 4.0), dpi=100)
    whole, near = fig.subplots(1, 2, gridspec_kw={"width_ratios": (1, 1.3)})
    gains = np.asarray(gains)
    for axes in (whole, near):
        axes.grid(True, color="0.88", linewidth=0.6)
        axes.set_axisbelow(True)
        axes.set_xlabel("passband gain i(OUT) / i(IN)")
    margin = 0.1 * (high - low)
    whole.axvspan(low, high, color="tab:green", alpha=0.12, linewidth=0)
    whole.hist(gains, bins=np.arange(low - margin, high + margin + 1e-9, 0.01), color="tab:blue")
    whole.set_xticks([low, (low + high) / 2, high])
    for edge in (low, high):
        whole.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    whole.set_xlim(low - margin, high + margin)
    whole.set_ylabel("samples")
    whole.set_title(f"window {low:g} to {high:g}", fontsize=9)
    spread = gains.max() - gains.min()
    near.hist(gains, bins=np.linspace(gains.min() - 0.02 * spread, gains.max() + 0.02 * spread, 25),
              color="tab:blue", edgecolor="white", linewidth=0.4)
    near.axvline(gains.mean(), color="black", linewidth=0.8, label=f"mean {gains.mean():.4g}")
    near.set_title(f"{len(gains)} samples, zoomed", fontsize=9)
    near.legend(fontsize=8)
    return save(fig, path, run)


# STEP

def step(path, time, source, output, delays, run):
    """Input and output current of the step at the 100 Hz setting, with the delays to half way."""
    fig, axes = _figure()
    milliseconds = np.asarray(time) * 1e3
    middle = (np.min(source) + np.max(source)) / 2 * 1e9
    axes.plot(milliseconds, np.asarray(source) * 1e9, color="0.55", label="input")
    axes.plot(milliseconds, np.asarray(output) * 1e9, color="tab:blue", label="output")
    for edge, delay in delays:
        axes.annotate(f"{delay * 1e3:.2f} ms", xy=((edge + delay) * 1e3, middle), xytext=(6, 0),
                      textcoords="offset points", fontsize=8, va="center")
        axes.axvline((edge + delay) * 1e3, color="tab:blue", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("current (nA)")
    axes.legend(fontsize=8)
    return save(fig, path, run)


# NOISE

def noise(path, frequency, flicker, white, knee_hz, run):
    """The 1/f and white parts of the output current noise, with their crossing marked."""
    fig, axes = _figure()
    axes.loglog(frequency, np.sqrt(flicker), color="tab:red", label="1/f part")
    axes.loglog(frequency, np.sqrt(white), color="tab:blue", label="white part")
    axes.axvline(knee_hz, color="black", linestyle="--", linewidth=0.8, label=f"knee {knee_hz:.3g} Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (A/sqrt(Hz))")
    axes.legend(fontsize=8)
    return save(fig, path, run)


# LAYOUT

def layout(path, gds, cell, pins, run):
    """KLayout's view of the cell in the kit's colours, with the port names beside their pins."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds} is missing: run make gds")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layer_properties_file()))
    shown = {tech.layer(name) for name in LAYOUT_LAYERS}
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(node, properties)
        node.next()
    view.max_hier()
    outline = view.active_cellview().layout().cell(cell).dbbox()
    margin = 0.5
    frame = outline.enlarged(margin, margin)
    picture = Path(path).with_suffix(".view.png")
    view.zoom_box(frame)
    view.save_image(str(picture), round(frame.width() * PIXELS_PER_UM), round(frame.height() * PIXELS_PER_UM))
    pixels = image.imread(str(picture))
    picture.unlink()

    fig = Figure(figsize=(7.2, 5.2), dpi=100)
    axes = fig.subplots()
    axes.imshow(pixels, extent=(frame.left, frame.right, frame.bottom, frame.top))
    for name, box in pins:
        x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        if box.left <= outline.left:
            axes.annotate(name, (outline.left, y), xytext=(outline.left - 1.5, y), ha="right",
                          va="center", fontsize=8)
        elif box.right >= outline.right:
            axes.annotate(name, (outline.right, y), xytext=(outline.right + 1.5, y), ha="left",
                          va="center", fontsize=8)
        else:
            axes.annotate(name, (x, outline.bottom), xytext=(x, outline.bottom - 1.5), ha="center",
                          va="top", fontsize=8)
    axes.set_xlim(outline.left - 8, outline.right + 8)
    axes.set_ylim(outline.bottom - 4, outline.top + 1)
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    return save(fig, path, run)

