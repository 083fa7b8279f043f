import math
import os
import sys
from pathlib import Path

import numpy as np

from elbin.sim import fourier, raw_file

GRID_TOLERANCE = 1e-6                  # relative, of a linearized time grid
SETTLE_BAND = 0.01                     # of the final value
SETTLED_SHARE = 0.1                    # last share of a step phase that must be flat
FLAT_TOLERANCE = 0.01                  # of the step size, over that share


class BenchError(RuntimeError):
    pass


def run_folder():
    """The folder of this run, from signoff's SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set: run this as the post of a signoff bench")
    return Path(folder)


# DISTORTION

def thd_pct(time, signal, frequency, periods):
    """THD in percent over the last whole periods of a signal on a uniform time grid."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    steps = np.diff(time)
    step = steps.mean()
    if np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise BenchError("the time grid is not uniform: linearize the run")
    per_period = 1 / (frequency * step)
    if abs(per_period - round(per_period)) > GRID_TOLERANCE * per_period:
        raise BenchError(f"a period of {1 / frequency:g} s is {per_period:.6g} steps, not a whole number")
    count = periods * round(per_period)
    if len(signal) < count:
        raise BenchError(f"{len(signal)} samples hold fewer than {periods} periods of {round(per_period)}")
    window = signal[-count:]
    spectrum = np.abs(np.fft.rfft(window - window.mean()))
    if np.argmax(spectrum) != periods:
        raise BenchError(f"the strongest component is not at {frequency:g} Hz")
    try:
        thd, _, _ = fourier.harmonic_distortion(window, periods)
    except fourier.DistortionError as error:
        raise BenchError(str(error)) from error
    return 100 * thd


# CROSSINGS

def crossings(time, signal, level):
    """Times where the signal crosses the level, by linear interpolation, and their directions."""
    above = signal > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        found.append((time[k] + share * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return found


# STEP

def step_edges(time, source):
    """Times of the rising and then falling edge of a stepped source, at half way."""
    low, high = source.min(), source.max()
    if not high > low:
        raise BenchError("the source does not step")
    edges = crossings(time, source, (low + high) / 2)
    if [direction for _, direction in edges] != [1, -1]:
        raise BenchError(f"the source crosses half way {len(edges)} times, not up and then down once")
    return [when for when, _ in edges]


def _before(time, source, edge, level, size):
    """The last index before the edge where the source still rests at its level."""
    still = np.nonzero((time < edge) & (np.abs(source - level) <= FLAT_TOLERANCE * size))[0]
    if len(still) == 0:
        raise BenchError(f"the source is not at rest before the edge at {edge:.6g} s")
    return still[-1]


def edge_figures(time, source, output):
    """Overshoot in percent of the step and delay to half way in s, for the rising and falling edge."""
    time, source, output = (np.asarray(v, dtype=float) for v in (time, source, output))
    rise, fall = step_edges(time, source)
    low, high = source.min(), source.max()
    size = high - low
    starts = [_before(time, source, rise, low, size), _before(time, source, fall, high, size)]
    ends = [starts[1], len(time) - 1]
    figures = []
    for edge, start, end in zip((rise, fall), starts, ends):
        initial, final = output[start], output[end]
        step = final - initial
        if step == 0:
            raise BenchError(f"the output does not move after the edge at {edge:.6g} s")
        span = np.nonzero(time > edge)[0]
        span = span[span <= end]
        tail = span[time[span] >= time[end] - SETTLED_SHARE * (time[end] - edge)]
        if np.max(np.abs(output[tail] - final)) > FLAT_TOLERANCE * abs(step):
            raise BenchError(f"the output has not settled before {time[end]:.6g} s")
        overshoot = 100 * np.max((output[span] - final) / step)
        halfway = [when for when, direction in crossings(time[span], output[span], initial + step / 2)
                   if direction == np.sign(step)]
        if not halfway:
            raise BenchError(f"the output does not cross half way after the edge at {edge:.6g} s")
        figures.append({"overshoot": overshoot, "delay_s": halfway[0] - edge})
    return figures


def step_figures(runs):
    """The worst in_min_v, overshoot and delay_ms over runs of time, source, output and v(in)."""
    if not runs:
        raise BenchError("no step run")
    edges = [edge for run in runs for edge in edge_figures(run["time"], run["source"], run["output"])]
    return {"in_min_v": min(float(np.min(run["v(in)"])) for run in runs),
            "overshoot": max(edge["overshoot"] for edge in edges),
            "delay_ms": 1e3 * max(edge["delay_s"] for edge in edges)}


# START-UP

def settle_time(time, signal, band=SETTLE_BAND):
    """Time from the start until the signal stays within the band of its final value."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    final = signal[-1]
    if final == 0:
        raise BenchError("the final value is zero")
    error = np.abs(signal - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    settled = time[k] + error[k] / (error[k] - error[k + 1]) * (time[k + 1] - time[k])
    if settled - time[0] > (time[-1] - time[0]) / 2:
        raise BenchError(f"still settling at {settled:.6g} s, past half the run of {time[-1]:.6g} s")
    return settled - time[0]


def spread_pct(first, second):
    """How far apart two positive values are, in percent of the smaller."""
    if not (first > 0 and second > 0):
        raise BenchError(f"operating points {first:g} and {second:g} are not both positive")
    return 100 * abs(first - second) / min(first, second)


def report(bench, measure):
    """Print the figures that measure returns as name = value lines; 1 with a message when it fails."""
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
    except (BenchError, raw_file.RawError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0
