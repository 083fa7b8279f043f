import math
import statistics
from pathlib import Path

import numpy as np

from elbin.sim import fourier, ngspice
from elbin.sizing import analysis
from elbin.sizing.candidate import subcircuit
from elbin.sizing.devices import KIT_PREFIX

VDDS = (1.4, 1.5, 1.95)
TRANSIENT_VDDS = (1.4, 1.5)      # THD and the step are bounded at 1.5 V and printed at 1.4 V
VPP_OFFSET = 0.5
SINK = "sky130_fd_pr__nfet_01v8 W=4 L=2"
INPUT_MEAN = 10e-9
STATE_INPUTS = (5e-9, 10e-9, 20e-9, 50e-9)
HEADROOM_INPUT = 75e-9
SWEEP_BIASES = tuple(10.0 ** (k / 4) for k in range(-48, -27))     # I_BIAS, 1 pA to 0.1 uA
AC = "ac dec 8 1e-3 1e5"
THD = dict(frequency=100.0, modulation=0.5, periods=12, analysed=8, step=1e-5)
STEP = dict(low=5e-9, high=75e-9, up=2e-3, down=12e-3, stop=22e-3, edge=1e-6, step=5e-6)
SPREAD_POINT = ("tt", 27, 1.5)
SPREAD_SEEDS = tuple(range(1, 41))
SPREAD_AC = "ac dec 20 0.1 1e4"        # finer than AC, so the interpolation adds no spread


class EvaluationError(RuntimeError):
    pass


def tag(index, vdd):
    return f"c{index}v{round(vdd * 100)}"


def _instances(batch, vdds, waveform=None, bias=1e-10, apart=False):
    """Each candidate at each supply with its own supplies, nfet sink into IN and nfet load on OUT."""
    lines, tags = [], []
    for index, candidate in enumerate(batch):
        lines.append(subcircuit(candidate, f"cand{index}", apart=apart))
    for index, _ in enumerate(batch):
        for vdd in vdds:
            t = tag(index, vdd)
            tags.append(t)
            source = waveform or f"dc {INPUT_MEAN:g} ac 1"
            lines += [
                f"* {t.upper()}",
                f"Vdd_{t} vdd_{t} 0 {vdd:g}",
                f"Vpp_{t} vpp_{t} 0 {vdd - VPP_OFFSET:g}",
                f"Vss_{t} vss_{t} 0 0",
                f"Vb_{t} vb_{t} 0 {vdd:g}",
                f"Ib_{t} ibias_{t} 0 dc {bias:.6g}",
                f"X{t} vdd_{t} vpp_{t} vss_{t} in_{t} out_{t} ibias_{t} cand{index}",
                f"Isrc_{t} vb_{t} nin_{t} {source}",
                f"XNa_{t} nin_{t} nin_{t} 0 0 {SINK}",
                f"XNb_{t} nd_{t} nin_{t} 0 0 {SINK}",
                f"Vin_{t} in_{t} nd_{t} 0",
                f"Vout_{t} out_{t} no_{t} 0",
                f"XNc_{t} no_{t} no_{t} 0 0 {SINK}",
            ]
    return lines, tags


def _deck(title, models, body, control):
    return "\n".join([f"* {title}", f".include {ngspice.OPTIONS.as_posix()}", models, *body, "",
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc",
                      ".end", ""])


def _gains(tags):
    lets = [f"let g_{t} = mag(i(vout_{t})/i(vin_{t}))" for t in tags]
    return lets, " ".join(f"g_{t}" for t in tags)


# SWEEP OF THE BIAS

def sweep_deck(models, batch, temps, vdds=VDDS, biases=SWEEP_BIASES):
    """Corner frequency of every instance at every bias of the grid, 10 nA in."""
    body, tags = _instances(batch, vdds)
    lets, gains = _gains(tags)
    control, outputs = [], []
    for temp in temps:
        control.append(f"option temp={temp}")
        for k, bias in enumerate(biases):
            control += [f"alter Ib_{t} dc={bias:.6g}" for t in tags]
            control += ["op", f"wrdata op_{temp}_{k}.txt " + " ".join(f"v(in_{t})" for t in tags),
                        AC, *lets, f"wrdata ac_{temp}_{k}.txt {gains}"]
            outputs += [f"op_{temp}_{k}.txt", f"ac_{temp}_{k}.txt"]
    return _deck("bias sweep of sizing candidates", models, body, control), outputs, tags


def _corner(path, frequency, gain):
    try:
        return analysis.corner_frequency(frequency, gain)
    except analysis.AnalysisError:
        return math.nan


def read_sweep(folder, temps, tags, biases=SWEEP_BIASES):
    """{(tag, temp): [(bias, fc, gain, v_in)]}; fc is NaN where the sweep cannot resolve it."""
    folder = Path(folder)
    found = {}
    for temp in temps:
        for k, bias in enumerate(biases):
            op_path, ac_path = folder / f"op_{temp}_{k}.txt", folder / f"ac_{temp}_{k}.txt"
            op, ac = ngspice.read_table(op_path), ngspice.read_table(ac_path)
            frequency = ngspice.column(ac, "frequency", ac_path)
            for t in tags:
                gain = ngspice.column(ac, f"g_{t}", ac_path)
                v_in = ngspice.column(op, f"v(in_{t})", op_path)[0]
                found.setdefault((t, temp), []).append((bias, _corner(ac_path, frequency, gain),
                                                        gain[0], v_in))
    return found


def bias_for(points, target):
    """I_BIAS for the target corner from sweep points, or an error when out of the swept range."""
    usable = [(bias, fc) for bias, fc, _, _ in points if math.isfinite(fc)]
    rising = []
    for bias, fc in usable:
        if not rising or fc > rising[-1][1]:
            rising.append((bias, fc))
    return analysis.bias_for_corner(rising, target)


def corner_at(points, bias):
    """Corner at the given I_BIAS by log-log interpolation in the sweep, or an error outside it."""
    usable = sorted((b, fc) for b, fc, _, _ in points if math.isfinite(fc))
    for (b0, f0), (b1, f1) in zip(usable, usable[1:]):
        if b0 <= bias <= b1:
            share = math.log(bias / b0) / math.log(b1 / b0)
            return math.exp(math.log(f0) + share * math.log(f1 / f0))
    raise analysis.AnalysisError(f"{bias:.3g} A lies outside the resolved sweep")


def supply_shift(sweeps, bias):
    """Largest change in % of the corner at fixed bias over the sweeps, the first as reference.

    sweeps holds the sweep points of one candidate at one corner and temperature, from the
    corner's VDD up to 1.95 V."""
    reference = corner_at(sweeps[0], bias)
    return max(abs(100 * (corner_at(points, bias) / reference - 1)) for points in sweeps[1:])


# POINTS OF THE RATED RANGE

def point_deck(models, batch, temps, settings, vdds=VDDS):
    """State, supply, lowest and highest bias, headroom and leakage of every instance.

    settings[(tag, temp)] holds the I_BIAS of the 100 Hz setting, the lowest and the
    highest rated I_BIAS."""
    body, tags = _instances(batch, vdds)
    lets, gains = _gains(tags)
    supply = " ".join(f"i(vdd_{t}) i(vpp_{t}) i(vin_{t}) i(vout_{t}) i(vss_{t}) v(in_{t})"
                      for t in tags)
    # With no bias, all that flows into V1 leaves through the follower's channel.
    # Its drain current is read from the device, because the current into VSS
    # also carries the drain junction of the follower, which does not load V1.
    leaks = [f"let leak_{tag(i, vdd)} = @m.x{tag(i, vdd)}.xmf.m{KIT_PREFIX}{c.follower_kind}[id]"
             for i, c in enumerate(batch) for vdd in vdds]
    control, outputs = [], []

    def biases(which):
        return [f"alter Ib_{t} dc={settings[(t, temp)][which]:.6g}" for t in tags]

    def inputs(value):
        return [f"alter Isrc_{t} dc={value:g}" for t in tags]

    for temp in temps:
        control.append(f"option temp={temp}")
        for k, value in enumerate(STATE_INPUTS):
            control += biases("setting") + inputs(value)
            control += ["op", f"wrdata opstate_{temp}_{k}.txt {supply}", AC, *lets,
                        f"wrdata acstate_{temp}_{k}.txt {gains}"]
            outputs += [f"opstate_{temp}_{k}.txt", f"acstate_{temp}_{k}.txt"]
        for which in ("lowest", "highest"):
            control += biases(which) + inputs(INPUT_MEAN)
            control += ["op", AC, *lets, f"wrdata ac{which}_{temp}.txt {gains}"]
            outputs.append(f"ac{which}_{temp}.txt")
        control += biases("highest") + inputs(HEADROOM_INPUT)
        control += ["op", f"wrdata ophead_{temp}.txt {supply}"]
        control += [f"alter Ib_{t} dc=0" for t in tags] + inputs(INPUT_MEAN)
        control += ["op", *leaks, f"wrdata opleak_{temp}.txt " + " ".join(f"leak_{t}" for t in tags)]
        outputs += [f"ophead_{temp}.txt", f"opleak_{temp}.txt"]
    return _deck("rated points of sizing candidates", models, body, control), outputs, tags


def _first(path, name):
    table = ngspice.read_table(path)
    return ngspice.column(table, name, path)[0]


def read_points(folder, temps, tags):
    """Figures of each instance at each temperature from a point deck."""
    folder = Path(folder)
    found = {}
    for temp in temps:
        for t in tags:
            fcs = []
            for k, _ in enumerate(STATE_INPUTS):
                path = folder / f"acstate_{temp}_{k}.txt"
                table = ngspice.read_table(path)
                fcs.append(_corner(path, ngspice.column(table, "frequency", path),
                                   ngspice.column(table, f"g_{t}", path)))
            mean = folder / f"opstate_{temp}_{STATE_INPUTS.index(INPUT_MEAN)}.txt"
            cell_supply = -(_first(mean, f"i(vdd_{t})") + _first(mean, f"i(vpp_{t})"))
            through = _first(mean, f"i(vin_{t})") + _first(mean, f"i(vout_{t})")
            figures = {
                "state_fc_hz": fcs,
                "shift_pct": (100 * (max(fcs) / min(fcs) - 1) if all(map(math.isfinite, fcs))
                              else math.nan),
                "idd_na": cell_supply * 1e9,
                "bias_supply_na": (cell_supply - through) * 1e9,
                "in_head_v": _first(folder / f"ophead_{temp}.txt", f"v(in_{t})"),
                "leak_v1_a": _first(folder / f"opleak_{temp}.txt", f"leak_{t}"),
            }
            for which in ("lowest", "highest"):
                path = folder / f"ac{which}_{temp}.txt"
                table = ngspice.read_table(path)
                gain = ngspice.column(table, f"g_{t}", path)
                figures[f"fc_{which}_hz"] = _corner(path, ngspice.column(table, "frequency", path), gain)
                figures[f"gain_{which}"] = gain[0]
            found[(t, temp)] = figures
    return found


# TRANSIENTS

def step_waveform():
    s = STEP
    points = [(0, s["low"]), (s["up"], s["low"]), (s["up"] + s["edge"], s["high"]),
              (s["down"], s["high"]), (s["down"] + s["edge"], s["low"]), (s["stop"], s["low"])]
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")"


def thd_waveform():
    return f"dc {INPUT_MEAN:g} sin({INPUT_MEAN:g} {THD['modulation'] * INPUT_MEAN:g} {THD['frequency']:g})"


def transient_deck(models, batch, temps, settings, kind, vdds=TRANSIENT_VDDS):
    """THD at the 100 Hz setting, or the input step at the 100 Hz setting and the highest bias."""
    waveform = thd_waveform() if kind == "thd" else step_waveform()
    body, tags = _instances(batch, vdds, waveform)
    control, outputs = [], []
    runs = [("setting",)] if kind == "thd" else [("setting",), ("highest",)]
    for temp in temps:
        control.append(f"option temp={temp}")
        for (which,) in runs:
            control += [f"alter Ib_{t} dc={settings[(t, temp)][which]:.6g}" for t in tags]
            if kind == "thd":
                stop = THD["periods"] / THD["frequency"]
                control += [f"tran {THD['step']:g} {stop:g} 0 {THD['step']:g}",
                            "linearize " + " ".join(f"i(vin_{t}) i(vout_{t})" for t in tags)]
                vectors = " ".join(f"i(vout_{t})" for t in tags)
            else:
                control += [f"tran {STEP['step']:g} {STEP['stop']:g} 0 {STEP['step']:g}"]
                vectors = " ".join(f"v(in_{t})" for t in tags)
            name = f"{kind}_{which}_{temp}.txt"
            control.append(f"wrdata {name} {vectors}")
            outputs.append(name)
    return _deck(f"{kind} transient of sizing candidates", models, body, control), outputs, tags


def read_thd(folder, temps, tags):
    folder = Path(folder)
    found = {}
    per_period = round(1 / THD["frequency"] / THD["step"])
    start = (THD["periods"] - THD["analysed"]) * per_period
    count = THD["analysed"] * per_period
    for temp in temps:
        path = folder / f"thd_setting_{temp}.txt"
        table = ngspice.read_table(path)
        time = np.array(ngspice.column(table, "time", path))
        if len(time) < start + count or abs(time[start] - start * THD["step"]) > THD["step"] / 100:
            raise EvaluationError(f"{path}: samples are not {start + count} points on the "
                                  f"{THD['step']:g} s grid")
        for t in tags:
            samples = np.array(ngspice.column(table, f"i(vout_{t})", path))[start:start + count]
            thd, _, _ = fourier.harmonic_distortion(samples, THD["analysed"])
            found[(t, temp)] = {"thd_pct": 100 * thd}
    return found


def read_step(folder, temps, tags):
    folder = Path(folder)
    found = {}
    for temp in temps:
        for t in tags:
            lowest = []
            for which in ("setting", "highest"):
                path = folder / f"step_{which}_{temp}.txt"
                table = ngspice.read_table(path)
                time = np.array(ngspice.column(table, "time", path))
                if time[-1] < STEP["stop"] * 0.999:
                    raise EvaluationError(f"{path}: the run stops at {time[-1]:.4g} s")
                lowest.append(min(ngspice.column(table, f"v(in_{t})", path)))
            found[(t, temp)] = {"step_in_min_v": min(lowest)}
    return found


# MISMATCH SPREAD

def spread_models(corner="tt"):
    return f"{ngspice.models(corner)}\n.param MC_MM_SWITCH=1"


def spread_deck(models, candidate, bias, seeds=SPREAD_SEEDS, apart=False):
    """Corner of one candidate at each seed's mismatch draw, I_BIAS held at bias.

    The deck holds one candidate, so its draws do not depend on the others in a batch."""
    _, temp, vdd = SPREAD_POINT
    body, tags = _instances([candidate], (vdd,), bias=bias, apart=apart)
    t = tags[0]
    # The bias sits in the netlist and the temperature in .temp, because reset
    # re-reads the circuit and drops every alter and option of the run before.
    control = [f"foreach seed {' '.join(str(seed) for seed in seeds)}",
               "  setseed $seed", "  reset", f"  {SPREAD_AC}",
               f"  let g_{t} = mag(i(vout_{t})/i(vin_{t}))",
               f"  wrdata spread_{{$seed}}.txt g_{t}", "  destroy all", "end"]
    outputs = [f"spread_{seed}.txt" for seed in seeds]
    return _deck("mismatch spread of a sizing candidate", models, [f".temp {temp}", *body],
                 control), outputs, t


def read_spread(folder, seeds, t):
    """Sigma over mean of the corner over the seeds, the mean in Hz and every corner."""
    folder = Path(folder)
    corners = []
    for seed in seeds:
        path = folder / f"spread_{seed}.txt"
        table = ngspice.read_table(path)
        try:
            corners.append(analysis.corner_frequency(ngspice.column(table, "frequency", path),
                                                     ngspice.column(table, f"g_{t}", path)))
        except analysis.AnalysisError as error:
            raise EvaluationError(f"{path}: {error}") from error
    if len(corners) < 2:
        raise EvaluationError(f"{folder}: {len(corners)} samples give no spread")
    mean = statistics.fmean(corners)
    return {"spread": statistics.stdev(corners) / mean, "spread_mean_hz": mean, "spread_fc_hz": corners}


# SUPPLY SHIFT BY DIRECT RUNS

def shift_deck(models, candidate, temps, settings):
    """Corner of one candidate at every supply with I_BIAS held at each reference supply's setting.

    settings[(temp, vdd)] is the I_BIAS of the 100 Hz setting at that reference supply."""
    body, tags = _instances([candidate], VDDS)
    lets, gains = _gains(tags)
    control, outputs = [], []
    for temp in temps:
        control.append(f"option temp={temp}")
        for reference in sorted({vdd for _, vdd in settings}):
            control += [f"alter Ib_{t} dc={settings[(temp, reference)]:.6g}" for t in tags]
            name = f"shift_{temp}_{round(reference * 100)}.txt"
            control += [AC, *lets, f"wrdata {name} {gains}"]
            outputs.append(name)
    return _deck("supply shift of a sizing candidate", models, body, control), outputs, tags


def read_shift(folder, temps, references, tags):
    """{(temp, reference): {vdd: corner}} from a shift deck."""
    folder = Path(folder)
    found = {}
    for temp in temps:
        for reference in references:
            path = folder / f"shift_{temp}_{round(reference * 100)}.txt"
            table = ngspice.read_table(path)
            frequency = ngspice.column(table, "frequency", path)
            corners = {}
            for vdd, t in zip(VDDS, tags):
                try:
                    corners[vdd] = analysis.corner_frequency(frequency, ngspice.column(table, f"g_{t}", path))
                except analysis.AnalysisError as error:
                    raise EvaluationError(f"{path}: {t}: {error}") from error
            found[(temp, reference)] = corners
    return found
