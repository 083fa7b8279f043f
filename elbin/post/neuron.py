import argparse
import math
import os
import re
import sys

import numpy as np

from elbin.post import waveform
from elbin.sim import raw_file

BenchError = waveform.BenchError
REFERENCE_NA = 10.0
RATE_INPUTS_NA = (10.0, 2.5, 30.0, 75.0)
SAG_LEVELS = 3
SPIKE_FLOOR = 0.1                      # of VDD; an excursion above it counts as a spike, runts included
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
RESTART_V = 0.02                       # membrane rise that ends the refractory period
BRACKET_TOLERANCE = 0.01               # relative width of the rheobase's final bracket
POINT = re.compile(r"^rheobase point (lowest|highest) (\S+) (\S+)\s*$")


# EDGES

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    wanted = 1 if rising else -1
    return np.array([when for when, direction in waveform.crossings(time, signal, level) if direction == wanted])


def period(time, spike, supply):
    """Time between the first two rising edges of SPIKE at half VDD."""
    edges = crossings(time, spike, supply / 2)
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} spikes in {time[-1] * 1e3:.3g} ms, two are needed for a period")
    return edges[1] - edges[0]


# RATE AND LINEARITY

def linearity_pct(rates):
    """Worst deviation in percent of rate / input from its value at the reference input."""
    if REFERENCE_NA not in rates:
        raise BenchError(f"no rate at the reference input of {REFERENCE_NA:g} nA")
    if len(rates) < 2:
        raise BenchError("linearity needs a rate at a second input")
    gain = rates[REFERENCE_NA] / REFERENCE_NA
    return max(abs(rate / (gain * current) - 1) for current, rate in rates.items()) * 100


def rate_figures(folder, supply):
    """Rate at 10 nA; with the other inputs' runs, which mismatch samples skip, the linearity too."""
    present = [current for current in RATE_INPUTS_NA if (folder / f"rate_{current:g}.raw").exists()]
    if REFERENCE_NA not in present:
        raise BenchError(f"no run at {REFERENCE_NA:g} nA")
    if len(present) not in (1, len(RATE_INPUTS_NA)):
        missing = [f"{current:g}" for current in RATE_INPUTS_NA if current not in present]
        raise BenchError(f"no run at {', '.join(missing)} nA")
    rates, inputs_v = {}, []
    for current in present:
        run = raw_file.read(folder / f"rate_{current:g}.raw", ["v(spike)", "v(in)"])
        rates[current] = 1 / period(run["time"], run["v(spike)"], supply)
        inputs_v += [run["v(in)"].min(), run["v(in)"].max()]
    figures = {"hz_at_10na": rates[REFERENCE_NA], "in_min_v": min(inputs_v), "in_max_v": max(inputs_v)}
    if len(rates) > 1:
        figures["linearity_pct"] = linearity_pct(rates)
    return figures


# SUPPLY SAG

def change_pct(rates):
    """Largest change in percent of a rate from the first, which is at the corner's VDD."""
    if len(rates) < 2:
        raise BenchError("a supply change needs at least two rates")
    return max(abs(rate / rates[0] - 1) for rate in rates[1:]) * 100


def sag_figures(folder, supply):
    rates = []
    for level in range(SAG_LEVELS):
        run = raw_file.read(folder / f"sag_{level}.raw", ["v(spike)"])
        rates.append(1 / period(run["time"], run["v(spike)"], supply))
    return {"rate_change_pct": change_pct(rates), "hz_at_corner_vdd": rates[0], "hz_at_top_vdd": rates[-1]}


# REFRACTORY

def refractory_s(time, spike, membrane, supply):
    """From the first spike's rising edge to the membrane's rise through RESTART_V after its reset."""
    time, spike, membrane = (np.asarray(values, dtype=float) for values in (time, spike, membrane))
    edges = crossings(time, spike, supply / 2)
    if len(edges) == 0:
        raise BenchError("no spike in the run")
    after = time > edges[0]
    reset = np.flatnonzero(after & (membrane < RESTART_V / 2))
    if len(reset) == 0:
        raise BenchError("the membrane is never reset after the first spike")
    restart = crossings(time[reset[0]:], membrane[reset[0]:], RESTART_V)
    if len(restart) == 0:
        raise BenchError(f"the membrane does not rise again within {time[-1] * 1e3:.3g} ms")
    return restart[0] - edges[0]


def refractory_figures(folder, supply):
    figures = {}
    for which in ("short", "long"):
        run = raw_file.read(folder / f"refractory_{which}.raw", ["v(spike)", "v(xneuron.vm)"])
        figures[f"{which}_ms"] = refractory_s(run["time"], run["v(spike)"], run["v(xneuron.vm)"], supply) * 1e3
    return figures


# SPIKE SHAPE

def spike_figures_of(time, spike, supply):
    """Lowest peak over VDD, narrowest width at half VDD and slowest 10% to 90% rise of the whole spikes.

    A spike that the end of the run cuts is not judged. A runt that stays below half VDD has no width
    and one below 90% no rise, so only its peak speaks for it."""
    time, spike = np.asarray(time, dtype=float), np.asarray(spike, dtype=float)
    starts = crossings(time, spike, SPIKE_FLOOR * supply)
    ends = crossings(time, spike, SPIKE_FLOOR * supply, rising=False)
    if len(starts):
        ends = ends[ends > starts[0]]
    whole = min(len(starts), len(ends))
    if whole < 2:
        raise BenchError(f"{whole} whole spikes in the run, at least two are needed")
    peaks, widths, rises = [], [], []
    for start, end in zip(starts[:whole], ends[:whole]):
        first = max(int(np.searchsorted(time, start)) - 1, 0)
        last = int(np.searchsorted(time, end)) + 1
        segment_time, segment = time[first:last], spike[first:last]
        peaks.append(segment.max())
        up = crossings(segment_time, segment, supply / 2)
        down = crossings(segment_time, segment, supply / 2, rising=False)
        if len(up) and len(down):
            widths.append(down[-1] - up[0])
        low = crossings(segment_time, segment, EDGE_LOW * supply)
        high = crossings(segment_time, segment, EDGE_HIGH * supply)
        if len(low) and len(high):
            rises.append(high[0] - low[0])
    figures = {"swing_frac": min(peaks) / supply, "count": float(whole)}
    if widths:
        figures["width_us"] = min(widths) * 1e6
    if rises:
        figures["rise_us"] = max(rises) * 1e6
    return figures


def spike_figures(folder, supply):
    run = raw_file.read(folder / "spike.raw", ["v(spike)"])
    return spike_figures_of(run["time"], run["v(spike)"], supply)


# ENERGY

def energy_pj(time, spike, current, supply):
    """Charge from VDD over one period less the mean current of its middle fifth over the period, times VDD."""
    time, spike, current = (np.asarray(values, dtype=float) for values in (time, spike, current))
    edges = crossings(time, spike, supply / 2)
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} spikes in the run, two are needed for a period")
    first, second = edges[0], edges[1]
    middle = (first + second) / 2
    half_window = (second - first) / 10
    rest = _charge(time, current, middle - half_window, middle + half_window) / (2 * half_window)
    return (_charge(time, current, first, second) - rest * (second - first)) * supply * 1e12


def _charge(time, current, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    drawn = np.interp(grid, time, current)
    return np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid))


def power_figures(folder, supply):
    run = raw_file.read(folder / "power.raw", ["v(spike)", "i(vdd)"])
    return {"pj_per_spike": energy_pj(run["time"], run["v(spike)"], -run["i(vdd)"], supply)}


# RHEOBASE

def rheobase_na(lines, setting, supply):
    """The firing end of the final bracket of a bisection, from the points the leak bench echoed."""
    points = []
    for line in lines:
        if line.startswith("rheobase point"):
            match = POINT.match(line)
            if not match:
                raise BenchError(f"unreadable line: {line.strip()}")
            if match.group(1) == setting:
                try:
                    points.append((float(match.group(2)), float(match.group(3))))
                except ValueError as error:
                    raise BenchError(f"unreadable line: {line.strip()}") from error
    if not points:
        raise BenchError(f"no rheobase point at the {setting} leak")
    if any(current <= 0 for current, _ in points):
        raise BenchError(f"the {setting} leak holds an input of 0 A or less")
    fired = [current for current, spike in points if spike > supply / 2]
    quiet = [current for current, spike in points if spike <= supply / 2]
    if not fired or not quiet:
        raise BenchError(f"the {setting} leak's points do not bracket the rheobase")
    lowest_fired, highest_quiet = min(fired), max(quiet)
    if highest_quiet >= lowest_fired:
        raise BenchError(f"at the {setting} leak an input of {highest_quiet:g} A stays quiet above "
                         f"{lowest_fired:g} A that fires")
    if lowest_fired / highest_quiet - 1 > BRACKET_TOLERANCE:
        raise BenchError(f"the {setting} leak's bracket is {lowest_fired / highest_quiet - 1:.3g} wide")
    return lowest_fired * 1e9


def leak_figures(folder, supply):
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"no {log}")
    lines = log.read_text().splitlines()
    return {"rheobase_low_na": rheobase_na(lines, "lowest", supply),
            "rheobase_high_na": rheobase_na(lines, "highest", supply)}


FIGURES = {"rate": rate_figures, "sag": sag_figures, "refractory": refractory_figures,
           "spike": spike_figures, "power": power_figures, "leak": leak_figures}


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("SIGNOFF_VDD is not set: run this as the post of a signoff bench")
    try:
        supply = float(value)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD is {value!r}") from error
    if not math.isfinite(supply) or supply <= 0:
        raise BenchError(f"SIGNOFF_VDD is {value!r}")
    return supply


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.post.neuron")
    parser.add_argument("bench", choices=sorted(FIGURES))
    bench = parser.parse_args(argv).bench
    return waveform.report(bench, lambda: FIGURES[bench](waveform.run_folder(), supply_voltage()))


if __name__ == "__main__":
    sys.exit(main())
