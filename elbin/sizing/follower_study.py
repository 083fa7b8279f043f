import argparse
import datetime
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from elbin import tech
from elbin.sim import ngspice
from elbin.sizing import analysis, evaluate, geometry
from elbin.sizing.candidate import subcircuit
from elbin.sizing.devices import KIT_PREFIX, thermal_voltage
from elbin.sizing.search import SearchError, read_chosen

BUILD = ngspice.ROOT / "build" / "follower-study"
MAX_JOBS = 2
POINTS = (("tt", 27), ("ss", 0), ("ff", 70))
SUPPLIES = (1.4, 1.5, 1.8, 1.95)
REFERENCES = (1.5, 1.4)                # the locked row starts at 1.5 V, the stretch row at 1.4 V
HEADROOM_POINT = ("ss", 0, 1.4)
TARGET = 100.0                         # Hz
TARGET_TOLERANCE = 0.005               # relative, as the benches' corner search
ROUNDS = 3
SWEEP_BIASES = tuple(10.0 ** (k / 8) for k in range(-76, -55))     # 0.3 nA to 0.1 uA
HOLD_AC = "ac dec 40 1 1e4"            # finer than the sweep's, so interpolation adds no shift
HEADROOM_INPUT = evaluate.HEADROOM_INPUT
INPUT_TOLERANCE = 1e-3                 # relative, as benches/synapse/input_trim.spice
TRIMS = 4
TRIM_LIMIT = 1.5                       # reference over target; a saturated sink is a few percent off
SHIFT_MARGIN = 7.0                     # %, margin against the 10% supply_shift row
HEADROOM_TOLERANCE = 0.002             # V, equal followers of other finger counts differ by less

LVT, REGULAR = "pfet_01v8_lvt", "pfet_01v8"
WIDEST_FINGER = 20.0                   # um
LENGTHS = (1.0, 2.0, 4.0, 8.0)
CASCODE_SIZES = ((20.0, 0.35, 2), (20.0, 0.35, 4), (20.0, 0.35, 6), (20.0, 0.35, 12),
                 (20.0, 0.35, 24), (10.0, 1.0, 12))      # lvt M_C: finger W, L, fingers
PICK_POINT = ("ss", 0, 1.4)
PICK_INPUTS = (evaluate.INPUT_MEAN, HEADROOM_INPUT)
LEAST_VDS = 4 * thermal_voltage(PICK_POINT[1])         # V, 4 UT at 0 C


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float                           # finger W, um
    l: float
    fingers: int

    @property
    def area(self):
        return geometry.pfet_area(self.w, self.l, self.fingers, self.kind)

    def text(self):
        return f"{self.kind.replace('pfet_01v8', 'pfet')} {self.fingers} x W {self.w:g} L {self.l:g}"


@dataclass(frozen=True)
class Variant:
    name: str
    label: str
    follower: Device
    cascode: Device = None             # M_C between the follower's drain and VSS, gate on IN

    @property
    def area(self):
        """Area in um2 of the follower and its cascode, each in its own ring, for comparison only."""
        return round(self.follower.area + (self.cascode.area if self.cascode else 0.0), 1)


# VARIANTS

def fingers_for(squares, l, widest=WIDEST_FINGER):
    """Fewest fingers of W at most widest for the total W/L, and that finger W."""
    total = squares * l
    fingers = math.ceil(round(total / widest, 9))
    return round(total / fingers, 4), fingers


def variants(chosen, cascodes=None):
    """The first cell, the lvt follower at each length, and the two cascodes where sized."""
    first = Device(chosen.follower_kind, chosen.follower_w, chosen.follower_l, chosen.follower_fingers)
    squares = first.w * first.fingers / first.l
    found = [Variant("first_cell", "first cell", first)]
    for l in LENGTHS:
        w, fingers = fingers_for(squares, l)
        found.append(Variant(f"lvt_l{l:g}", f"lvt follower, L {l:g} um", Device(LVT, w, l, fingers)))
    for name, label, follower in cascode_followers(first):
        if cascodes and name in cascodes:
            found.append(Variant(name, label, follower, cascodes[name]))
    return found


def cascode_followers(first):
    """Name, label and follower of each cascode variant."""
    # The wide follower has half as many fingers again, to win back the VSG that its lower VDS costs.
    wide = replace(first, fingers=first.fingers * 3 // 2)
    return (("cascode_regular", "regular follower, lvt cascode", replace(first, kind=REGULAR)),
            ("cascode_lvt", "first cell's follower, short lvt cascode", first),
            ("cascode_lvt_wide", "wider lvt follower, short lvt cascode", wide))


def cascode_options(chosen):
    """For each cascode variant, the variants of every M_C size to pick from."""
    first = Device(chosen.follower_kind, chosen.follower_w, chosen.follower_l, chosen.follower_fingers)
    return {name: [Variant(name, label, follower, Device(LVT, *size)) for size in CASCODE_SIZES]
            for name, label, follower in cascode_followers(first)}


def candidate_of(chosen, variant):
    f = variant.follower
    return replace(chosen, follower_kind=f.kind, follower_w=f.w, follower_l=f.l, follower_fingers=f.fingers)


def cell_text(chosen, variant, name):
    """The cell of the chosen sizes with the variant's follower, and M_C where it has one."""
    text = subcircuit(candidate_of(chosen, variant), name)
    if variant.cascode is None:
        return text
    follower = "XMF VSS IN V1 VPP"
    if text.count(follower) != 1:
        raise StudyError(f"{name}: {text.count(follower)} lines '{follower}', one expected")
    c = variant.cascode
    junctions = geometry.per_finger(geometry.pfet_junctions(c.w, c.l, c.fingers), c.fingers)
    terms = " ".join(f"{key}={junctions[key]:.6g}" for key in geometry.TERMINALS)
    cascode = (f"XMC VSS IN VC VPP {KIT_PREFIX}{c.kind} W={c.w:g} L={c.l:g} m={c.fingers} mult={c.fingers} "
               f"{terms}")
    lines = text.replace(follower, "XMF VC IN V1 VPP").splitlines()
    return "\n".join(lines[:-1] + [cascode, lines[-1]])


# DECKS

def instances(chosen, found, vdds):
    """Every variant at every supply in the bench of evaluate.py, tags by variant name."""
    lines, tags = evaluate._instances([candidate_of(chosen, variant) for variant in found], vdds)
    for index, variant in enumerate(found):
        lines[index] = cell_text(chosen, variant, f"cand{index}")
    named = {(variant.name, vdd): evaluate.tag(index, vdd)
             for index, variant in enumerate(found) for vdd in vdds}
    if sorted(named.values()) != sorted(tags):
        raise StudyError("the bench's tags do not match the variants")
    return lines, named


def _node_lets(found, named):
    """V(IN), V1 and the follower's VDS of every instance as named vectors."""
    lets, names = [], []
    cascoded = {variant.name for variant in found if variant.cascode}
    for (name, _), t in named.items():
        drain = f"v(x{t}.vc)" if name in cascoded else f"v(vss_{t})"
        lets += [f"let in_{t} = v(in_{t})", f"let v1_{t} = v(x{t}.v1)", f"let vds_{t} = v(x{t}.v1) - {drain}",
                 f"let input_{t} = i(vin_{t})"]
        names += [f"in_{t}", f"v1_{t}", f"vds_{t}", f"input_{t}"]
    return lets, " ".join(names)


def sweep_deck(models, chosen, found, temp, biases=SWEEP_BIASES):
    """Corner of every variant at each reference supply over the bias grid."""
    body, named = instances(chosen, found, REFERENCES)
    lets, gains = evaluate._gains(named.values())
    control, outputs = [f"option temp={temp}"], []
    for k, bias in enumerate(biases):
        control += [f"alter Ib_{t} dc={bias:.6g}" for t in named.values()]
        control += [evaluate.AC, *lets, f"wrdata sweep_{k}.txt {gains}"]
        outputs.append(f"sweep_{k}.txt")
    return evaluate._deck("follower study, bias sweep", models, body, control), outputs, named


def hold_deck(models, chosen, found, temp, biases):
    """Operating point and corner at every supply with I_BIAS held at biases[(name, reference)]."""
    body, named = instances(chosen, found, SUPPLIES)
    gain_lets, gains = evaluate._gains(named.values())
    node_lets, nodes = _node_lets(found, named)
    control, outputs = [f"option temp={temp}"], []
    for reference in REFERENCES:
        control += [f"alter Ib_{t} dc={biases[(name, reference)]:.6g}" for (name, _), t in named.items()]
        suffix = round(reference * 100)
        control += ["op", *node_lets, f"wrdata hold_op_{suffix}.txt {nodes}",
                    HOLD_AC, *gain_lets, f"wrdata hold_ac_{suffix}.txt {gains}"]
        outputs += [f"hold_op_{suffix}.txt", f"hold_ac_{suffix}.txt"]
    return evaluate._deck("follower study, supply at fixed bias", models, body, control), outputs, named


def headroom_deck(models, chosen, found, temp, vdd, bias, references):
    """Operating point at the highest rated I_BIAS with each sink reference of references[name]."""
    body, named = instances(chosen, found, (vdd,))
    node_lets, nodes = _node_lets(found, named)
    control = [f"option temp={temp}"]
    control += [f"alter Ib_{t} dc={bias:.6g}" for t in named.values()]
    control += [f"alter Isrc_{t} dc={references[name]:.6g}" for (name, _), t in named.items()]
    control += ["op", *node_lets, f"wrdata head.txt {nodes}"]
    return evaluate._deck("follower study, IN headroom", models, body, control), ["head.txt"], named


def pick_runs(rated):
    """(I_BIAS, input) of every operating point of the cascode pick, over the rated range."""
    lowest, highest = rated
    return tuple((bias, value) for bias in (lowest, 1e-9, 1e-8, highest) for value in PICK_INPUTS)


def pick_deck(models, chosen, found, runs):
    """Operating points of every cascode option at PICK_POINT, one for each (I_BIAS, input) of runs."""
    _, temp, vdd = PICK_POINT
    body, named = instances(chosen, found, (vdd,))
    node_lets, nodes = _node_lets(found, named)
    control, outputs = [f"option temp={temp}"], []
    for k, (bias, value) in enumerate(runs):
        control += [f"alter Ib_{t} dc={bias:.6g}" for t in named.values()]
        control += [f"alter Isrc_{t} dc={value:.6g}" for t in named.values()]
        control += ["op", *node_lets, f"wrdata pick_{k}.txt {nodes}"]
        outputs.append(f"pick_{k}.txt")
    return evaluate._deck("follower study, cascode sizes", models, body, control), outputs, named


# READING

def _one(table, name, path):
    values = ngspice.column(table, name, path)
    if len(values) != 1:
        raise StudyError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


def corner_or_nan(frequency, gain):
    """Corner in Hz, NaN where the sweep does not resolve it (ends of the bias grid)."""
    try:
        return analysis.corner_frequency(frequency, gain)
    except analysis.AnalysisError:
        return math.nan


def read_sweep(folder, named, biases=SWEEP_BIASES):
    """{(name, vdd): [(bias, corner)]} over the grid."""
    folder = Path(folder)
    found = {key: [] for key in named}
    for k, bias in enumerate(biases):
        path = folder / f"sweep_{k}.txt"
        table = ngspice.read_table(path)
        frequency = ngspice.column(table, "frequency", path)
        for key, t in named.items():
            found[key].append((bias, corner_or_nan(frequency, ngspice.column(table, f"g_{t}", path))))
    return found


def setting_of(points, target=TARGET):
    """I_BIAS of the target corner and d ln fc / d ln I_BIAS there, from the rising part of a sweep."""
    rising = []
    for bias, fc in sorted(points):
        if math.isfinite(fc) and (not rising or fc > rising[-1][1]):
            rising.append((bias, fc))
    bias = analysis.bias_for_corner(rising, target)
    for (b0, f0), (b1, f1) in zip(rising, rising[1:]):
        if b0 <= bias <= b1:
            return bias, math.log(f1 / f0) / math.log(b1 / b0)
    raise analysis.AnalysisError(f"{bias:.3g} A lies outside the rising sweep")


def read_hold(folder, named):
    """{(name, reference): {"corner", "v1", "vds": {vdd: value}}}; an unresolved corner is NaN."""
    folder = Path(folder)
    found = {}
    for reference in REFERENCES:
        suffix = round(reference * 100)
        op_path, ac_path = folder / f"hold_op_{suffix}.txt", folder / f"hold_ac_{suffix}.txt"
        op, ac = ngspice.read_table(op_path), ngspice.read_table(ac_path)
        frequency = ngspice.column(ac, "frequency", ac_path)
        for (name, vdd), t in named.items():
            figures = found.setdefault((name, reference), {"corner": {}, "v1": {}, "vds": {}})
            figures["corner"][vdd] = corner_or_nan(frequency, ngspice.column(ac, f"g_{t}", ac_path))
            figures["v1"][vdd] = _one(op, f"v1_{t}", op_path)
            figures["vds"][vdd] = _one(op, f"vds_{t}", op_path)
    return found


def read_nodes(path, named):
    """{name: (V(IN), V1, VDS, input current)} of one operating point."""
    table = ngspice.read_table(path)
    return {name: tuple(_one(table, f"{quantity}_{t}", path) for quantity in ("in", "v1", "vds", "input"))
            for (name, _), t in named.items()}


# PICKING

def shift(corners, reference):
    """Largest change in % of the corner from the reference supply to every supply above it."""
    if reference not in corners:
        raise StudyError(f"no corner at the reference supply {reference:g} V")
    above = [vdd for vdd in corners if vdd > reference]
    if not above:
        raise StudyError(f"no supply above {reference:g} V")
    values = [corners[reference]] + [corners[vdd] for vdd in above]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise StudyError(f"unresolved corner among {values}")
    return max(abs(100 * (corners[vdd] / corners[reference] - 1)) for vdd in above)


def least_vds(runs):
    """The least follower VDS of each option over its runs, {name: [vds, ...]} to {name: vds}."""
    return {name: min(values) for name, values in runs.items()}


def pick_cascode(options, vds):
    """The option of least area whose follower keeps at least LEAST_VDS; ties go to the first listed."""
    holding = [option for option in options if vds[option] >= LEAST_VDS]
    if not holding:
        raise StudyError(f"no cascode size keeps {1e3 * LEAST_VDS:.1f} mV across the follower")
    return min(holding, key=lambda option: (option.area, options.index(option)))


def worst_shift(rows, reference):
    """Largest shift over the points of one variant and the point, the first point on a tie."""
    worst = None
    for point in POINTS:
        row = rows[point]
        if row.get("failure"):
            return math.inf, point
        value = row["shift"][reference]
        if worst is None or value > worst[0]:
            worst = (value, point)
    return worst


def headroom_cost(first, other):
    """V(IN) lost against the first cell at the headroom point, infinite where the sink falls out."""
    if first["input_off"]:
        raise StudyError("the first cell's sink misses its input at the headroom point")
    if other["input_off"]:
        return math.inf
    return first["in_v"] - other["in_v"]


def recommend(results, areas):
    """Variant of least area with the shift within SHIFT_MARGIN at every point and no headroom cost."""
    first = results["first_cell"]["headroom"]
    holding = []
    for order, (name, result) in enumerate(results.items()):
        if worst_shift(result["rows"], REFERENCES[0])[0] > SHIFT_MARGIN:
            continue
        if headroom_cost(first, result["headroom"]) > HEADROOM_TOLERANCE:
            continue
        holding.append((areas[name], order, name))
    return min(holding)[2] if holding else None


# RUNS

def _folder(build, stage, corner, temp):
    return Path(build) / f"{stage}_{corner}_{temp}"


def pick_cascodes(chosen, rated, build, jobs):
    """M_C of each cascode variant and the least follower VDS it leaves at PICK_POINT."""
    corner = PICK_POINT[0]
    picks = {}
    for name, options in cascode_options(chosen).items():
        sized = [replace(option, name=f"{name}_{k}") for k, option in enumerate(options)]
        deck, outputs, named = pick_deck(ngspice.models(corner), chosen, sized, pick_runs(rated))
        folder = Path(build) / f"pick_{name}"
        ngspice.run_all([(deck, folder, outputs)], jobs)
        runs = {option.name: [] for option in sized}
        for path in outputs:
            for option, (_, _, vds, _) in read_nodes(folder / path, named).items():
                runs[option].append(vds)
        vds = least_vds(runs)
        picked = pick_cascode(sized, {option: vds[option.name] for option in sized})
        picks[name] = (picked.cascode, {option.cascode: vds[option.name] for option in sized})
    return picks


def settings(chosen, found, build, jobs):
    """{(corner, temp): {(name, reference): (bias, slope) or failure text}} from the bias sweeps."""
    jobs_list, named = [], {}
    for corner, temp in POINTS:
        deck, outputs, named[(corner, temp)] = sweep_deck(ngspice.models(corner), chosen, found, temp)
        jobs_list.append((deck, _folder(build, "sweep", corner, temp), outputs))
    ngspice.run_all(jobs_list, jobs)
    found_settings = {}
    for corner, temp in POINTS:
        sweep = read_sweep(_folder(build, "sweep", corner, temp), named[(corner, temp)])
        point = found_settings.setdefault((corner, temp), {})
        for variant in found:
            for reference in REFERENCES:
                try:
                    point[(variant.name, reference)] = setting_of(sweep[(variant.name, reference)])
                except analysis.AnalysisError as error:
                    point[(variant.name, reference)] = f"no 100 Hz setting at {reference:g} V ({error})"
    return found_settings


def hold(chosen, found, build, jobs, start):
    """Held-bias figures of every variant that has a setting, the bias trimmed to the target corner."""
    biases = {point: {key: value for key, value in values.items() if not isinstance(value, str)}
              for point, values in start.items()}
    results = {}
    for round_number in range(ROUNDS):
        jobs_list, named, runs = [], {}, {}
        for corner, temp in POINTS:
            runs[(corner, temp)] = [variant for variant in found
                                    if all((variant.name, r) in biases[(corner, temp)] for r in REFERENCES)]
            held = {key: bias for key, (bias, _) in biases[(corner, temp)].items()}
            deck, outputs, named[(corner, temp)] = hold_deck(ngspice.models(corner), chosen, runs[(corner, temp)],
                                                             temp, held)
            jobs_list.append((deck, _folder(build, f"hold{round_number}", corner, temp), outputs))
        ngspice.run_all(jobs_list, jobs)
        settled = True
        for corner, temp in POINTS:
            found_hold = read_hold(_folder(build, f"hold{round_number}", corner, temp), named[(corner, temp)])
            for (name, reference), figures in found_hold.items():
                bias, slope = biases[(corner, temp)][(name, reference)]
                fc = figures["corner"][reference]
                results[(corner, temp, name, reference)] = dict(figures, bias=bias)
                if not math.isfinite(fc):
                    raise StudyError(f"{name} at {corner}, {temp} C: no corner at {reference:g} V at its setting")
                if abs(fc / TARGET - 1) > TARGET_TOLERANCE:
                    settled = False
                    biases[(corner, temp)][(name, reference)] = (bias * (TARGET / fc) ** (1 / slope), slope)
        if settled:
            return results
    raise StudyError(f"the held corners are not within {100 * TARGET_TOLERANCE:g}% of {TARGET:g} Hz "
                     f"after {ROUNDS} rounds")


def trimmed(reference, sunk, target=HEADROOM_INPUT):
    """The sink reference for the target input, held where the sink has fallen out of saturation."""
    # A reference scaled after such a sink grows without end and stops ngspice's operating point.
    scaled = reference * target / sunk
    return scaled if scaled <= TRIM_LIMIT * target else reference


def headroom(chosen, found, build, jobs, highest):
    """{(corner, temp): {name: figures}} at 1.4 V, 75 nA into IN trimmed, highest rated I_BIAS."""
    vdd = HEADROOM_POINT[2]
    references = {point: {variant.name: HEADROOM_INPUT for variant in found} for point in POINTS}
    nodes = {}
    for round_number in range(TRIMS):
        jobs_list, named = [], {}
        for corner, temp in POINTS:
            deck, outputs, named[(corner, temp)] = headroom_deck(
                ngspice.models(corner), chosen, found, temp, vdd, highest, references[(corner, temp)])
            jobs_list.append((deck, _folder(build, f"head{round_number}", corner, temp), outputs))
        ngspice.run_all(jobs_list, jobs)
        for corner, temp in POINTS:
            nodes[(corner, temp)] = read_nodes(_folder(build, f"head{round_number}", corner, temp) / "head.txt",
                                               named[(corner, temp)])
            for name, (_, _, _, sunk) in nodes[(corner, temp)].items():
                if not sunk > 0:
                    raise StudyError(f"{name} at {corner}, {temp} C: the sink carries {sunk:g} A")
                references[(corner, temp)][name] = trimmed(references[(corner, temp)][name], sunk)
        if all(abs(sunk / HEADROOM_INPUT - 1) <= INPUT_TOLERANCE
               for values in nodes.values() for _, _, _, sunk in values.values()):
            break
    return {point: {name: {"in_v": in_v, "v1_v": v1, "vds_v": vds, "input_a": sunk,
                           "input_off": abs(sunk / HEADROOM_INPUT - 1) > INPUT_TOLERANCE}
                    for name, (in_v, v1, vds, sunk) in values.items()}
            for point, values in nodes.items()}


def assemble(found, start, held, head):
    """{name: {"rows": {point: row}, "headroom": figures at HEADROOM_POINT}} with every figure of the table."""
    results = {}
    for variant in found:
        rows = {}
        for corner, temp in POINTS:
            failures = [value for (name, _), value in start[(corner, temp)].items()
                        if name == variant.name and isinstance(value, str)]
            if failures:
                rows[(corner, temp)] = {"failure": "; ".join(failures)}
                continue
            figures = {reference: held[(corner, temp, variant.name, reference)] for reference in REFERENCES}
            first = figures[REFERENCES[0]]
            rows[(corner, temp)] = {
                "failure": None,
                "bias": {reference: figures[reference]["bias"] for reference in REFERENCES},
                "corner": {reference: figures[reference]["corner"] for reference in REFERENCES},
                "shift": {reference: shift(figures[reference]["corner"], reference) for reference in REFERENCES},
                "v1": first["v1"], "vds": first["vds"],
                "head": head[(corner, temp)][variant.name]}
        results[variant.name] = {"rows": rows, "headroom": head[HEADROOM_POINT[:2]][variant.name]}
    return results


# TABLE

def _series(values, vdds, digits):
    return " / ".join(f"{values[vdd]:.{digits}f}" for vdd in vdds)


def _head_text(figures):
    if figures["input_off"]:
        return f"{figures['in_v']:.3f} ({1e9 * figures['input_a']:.1f} nA sunk)"
    return f"{figures['in_v']:.3f}"


def table(found, results):
    rows = ["| Variant | Follower | Area (um2) | Point | I_BIAS at 1.5 V (nA) | Corner at 1.5 / 1.8 / 1.95 V (Hz) "
            "| Shift from 1.5 V (%) | I_BIAS at 1.4 V (nA) | Corner at 1.4 / 1.5 / 1.8 / 1.95 V (Hz) "
            "| Shift from 1.4 V (%) | V1 at 1.4 / 1.5 / 1.8 / 1.95 V (V) | VDS of M_F at 1.4 / 1.5 / 1.8 / 1.95 V (V) "
            "| IN at 75 nA, 1.4 V (V) |",
            "|" + "---|" * 13]
    for variant in found:
        devices = variant.follower.text() + (f", M_C {variant.cascode.text()}" if variant.cascode else "")
        for corner, temp in POINTS:
            row = results[variant.name]["rows"][(corner, temp)]
            where = f"{corner}, {temp} C"
            if row["failure"]:
                rows.append(f"| {variant.name} | {devices} | {variant.area:.0f} | {where} | {row['failure']} |"
                            + " |" * 8)
                continue
            low, high = REFERENCES[1], REFERENCES[0]
            rows.append(
                f"| {variant.name} | {devices} | {variant.area:.0f} | {where} | {1e9 * row['bias'][high]:.3f} "
                f"| {_series(row['corner'][high], SUPPLIES[1:], 1)} | {row['shift'][high]:.2f} "
                f"| {1e9 * row['bias'][low]:.3f} | {_series(row['corner'][low], SUPPLIES, 1)} "
                f"| {row['shift'][low]:.2f} | {_series(row['v1'], SUPPLIES, 3)} | {_series(row['vds'], SUPPLIES, 3)} "
                f"| {_head_text(row['head'])} |")
    return rows


def summary(found, results, picks, runs):
    areas = {variant.name: variant.area for variant in found}
    first = results["first_cell"]["headroom"]
    corner, temp, vdd = HEADROOM_POINT
    lines = ["", f"Worst shift, and IN headroom cost at {corner}, {temp} C, {vdd:g} V against the first cell:", ""]
    for variant in found:
        result = results[variant.name]
        locked, where = worst_shift(result["rows"], REFERENCES[0])
        stretch, stretch_where = worst_shift(result["rows"], REFERENCES[1])
        cost = headroom_cost(first, result["headroom"])
        cost_text = "sink out of saturation" if math.isinf(cost) else f"{1e3 * cost:+.1f} mV"
        if math.isinf(locked):
            shifts = f"no 100 Hz setting at {where[0]}, {where[1]} C"
        else:
            shifts = (f"{locked:.2f}% from 1.5 V ({where[0]}, {where[1]} C), {stretch:.2f}% from 1.4 V "
                      f"({stretch_where[0]}, {stretch_where[1]} C)")
        lines.append(f"- {variant.name}: {shifts}, headroom cost {cost_text}, "
                     f"VDS of M_F {result['headroom']['vds_v']:.3f} V there")
    lines += ["", f"M_C sizes at {PICK_POINT[0]}, {PICK_POINT[1]} C, {PICK_POINT[2]:g} V, least VDS of M_F over "
              f"I_BIAS {', '.join(f'{b:g}' for b in sorted({b for b, _ in runs}))} A and "
              f"{', '.join(f'{1e9 * i:g}' for i in sorted({i for _, i in runs}))} nA in "
              f"(at least {1e3 * LEAST_VDS:.1f} mV):", ""]
    for name, (picked, options) in picks.items():
        sizes = ", ".join(f"{device.text()} {1e3 * vds:.1f} mV" for device, vds in options.items())
        lines.append(f"- {name}: {sizes}; picked {picked.text()}")
    best = recommend(results, areas)
    lines += ["", f"Least area with the shift at {SHIFT_MARGIN:g}% or less and no headroom cost: "
              f"{best if best else 'none'}"]
    return lines


# COMMAND

def study(build, jobs):
    chosen, rated = read_chosen()
    picks = pick_cascodes(chosen, rated, build, jobs)
    found = variants(chosen, {name: picked for name, (picked, _) in picks.items()})
    start = settings(chosen, found, build, jobs)
    held = hold(chosen, found, build, jobs, start)
    head = headroom(chosen, found, build, jobs, rated[1])
    results = assemble(found, start, held, head)
    return "\n".join(table(found, results) + summary(found, results, picks, pick_runs(rated))), results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.sizing.follower_study",
                                     description="supply shift and IN headroom of follower variants of the synapse")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice processes at once (at most {MAX_JOBS})")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie from 1 to {MAX_JOBS}")
    begun = time.monotonic()
    try:
        text, _ = study(args.build.resolve(), args.jobs)
    except (StudyError, SearchError, ngspice.SpiceError, analysis.AnalysisError, tech.TechError) as error:
        print(f"follower_study: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - begun) / 60
    command = " ".join(["python -m elbin.sizing.follower_study", *(sys.argv[1:] if argv is None else argv)])
    text += f"\n\nWritten by `{command}` on {datetime.date.today().isoformat()} in {minutes:.1f} min.\n"
    (args.build.resolve() / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
