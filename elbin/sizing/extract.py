import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elbin.sim import ngspice
from elbin.sizing import spice, tables
from elbin.sizing.devices import (CORNERS, DEVICES, FOLLOWERS, INPUT_MEAN, KIT_PREFIX, QUAD, QUADS, RESISTORS,
                                  TEMPS, VDD, VPP, thermal_voltage)

VSG_MIN = -0.45
VSG_MAX = 1.5
# Each sweep point starts from the solution of the one before, and below abstol ngspice
# accepts a current that is still off by about the square of the step in units of
# eta UT. A 0.5 mV step keeps that under 0.01% (it was 0.7% at 5 mV).
VSG_STEP = 0.0005
FIT_VSD = 0.2                          # V, above 4 UT at 70 C
CONDUCTANCE_STEP = 1e-3                # V either side of VSD = 0
CONDUCTANCE_FLOOR = 1e-15              # A
# ngspice stops its Newton steps a few uV from V1 with a wide quad (3 uV with W 40 um), and
# 10 uV of spread over a sweep moves a current by at most 0.05% at 0 C.
V1_SPREAD = 1e-5                       # V
PROBE_FREQUENCY = 1e3
# Source and body of the fits. With the source at the body only VSB = 0 matters, so one
# row stands for a device at VDD in the VDD well and at VPP in the island alike.
FIT_BIASES = (("vdd", "vdd"), ("v1", "vdd"), ("v1", "vpp"))
INPUT_RANGE = (5e-9, 15e-9)            # A, mean 10 nA with modulation 0.5
CURVE_BODIES = ("vpp", "vdd")
CONDUCTANCE_BODIES = ("vpp", "vdd", "v1")

# Weak-inversion window of the fit, in drain current per square of W/L. The floor keeps
# the fit clear of the leakage and gmin currents near 10 fA.
WINDOW_PER_SQUARE = (1e-11, 1e-9)
WINDOW_FLOOR = 1e-12
WINDOW_POINTS = 8

FOLLOWER_CURRENTS = tuple(10.0 ** (k / 8) for k in range(-96, -39))   # 1 pA to 10 uA
RESISTOR_VSG = tuple(round(0.02 * k, 2) for k in range(-20, 51))        # -0.4 V to 1 V


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    role: str                          # fit, follower, plus or minus
    device: object
    source: str
    body: str

    @property
    def vsd(self):
        return {"fit": FIT_VSD, "plus": CONDUCTANCE_STEP, "minus": -CONDUCTANCE_STEP}.get(self.role)


def sweeps(devices=DEVICES, followers=FOLLOWERS, resistors=RESISTORS):
    found = [Sweep("fit", device, source, body) for device in devices for source, body in FIT_BIASES]
    found += [Sweep("follower", device, "v1", body) for device in followers for body in CURVE_BODIES]
    found += [Sweep(role, device, "v1", body) for device in resistors
              for body in CONDUCTANCE_BODIES for role in ("plus", "minus")]
    return found


def _sweep_lines(index, sweep, prefix):
    source, gate, drain = f"s{index}", f"g{index}", f"d{index}"
    body = source if sweep.body == sweep.source else sweep.body
    lines = [f"Es{index} {source} 0 {sweep.source} 0 1",
             f"Eg{index} {gate} {source} sw 0 -1",
             sweep.device.instance(f"m{index}", drain, gate, source, body, prefix)]
    if sweep.role == "follower":
        lines.append(f"Vd{index} {drain} 0 0")
    else:
        lines.append(f"Vd{index} {source} {drain} {sweep.vsd:g}")
    return lines


def _probe_lines(prefix, quad, resistor):
    return "\n".join([
        "Ecq gq0 0 v1 0 1",
        "Vcq gq gq0 dc 0 ac 1",
        quad.instance("cq", "dcq", "gq", "vdd", "vdd", prefix, junctions=True),
        "Vcqd dcq 0 0.4",
        "Ecrs sr 0 v1 0 1",
        "Vcrg sr gr 0.3",
        "Ecrd dr0 0 v1 0 1",
        "Vcr dr dr0 dc 0 ac 1",
        resistor.instance("cr", "dr", "gr", "sr", "vpp", prefix, junctions=True),
        "Vcrv dv dr0 dc 0 ac 1",
        resistor.instance("cv", "dv", "gr", "sr", "vdd", prefix, junctions=True),
    ])


PROBES = ("c_gate_quad", "c_drain_resistor_vpp", "c_drain_resistor_vdd")


def device_deck(models, temps, sweep_list, prefix=KIT_PREFIX, reference=QUAD,
                resistor=RESISTORS[0], vdd=VDD, vpp=VPP, input_mean=INPUT_MEAN):
    devices = []
    for index, sweep in enumerate(sweep_list):
        devices += _sweep_lines(index, sweep, prefix)
    omega = f"(2*pi*{PROBE_FREQUENCY:g})"
    lets = [f"let c_gate_quad = -imag(i(Vcq))/{omega}",
            f"let c_drain_resistor_vpp = -imag(i(Vcr))/{omega}",
            f"let c_drain_resistor_vdd = -imag(i(Vcrv))/{omega}"]
    reference_line = f"{reference.model(prefix)} W={reference.w:g} L={reference.l:g}"
    return spice.render(
        "device.spice", models=models, vdd=vdd, vpp=vpp, reference=reference_line,
        input=f"{input_mean:g}", devices="\n".join(devices),
        probes=_probe_lines(prefix, reference, resistor), temps=" ".join(str(t) for t in temps),
        vsg_min=VSG_MIN, vsg_max=VSG_MAX, vsg_step=VSG_STEP,
        currents=" ".join(f"i(Vd{index})" for index in range(len(sweep_list))),
        probe_frequency=f"{PROBE_FREQUENCY:g}", probe_lets="\n  ".join(lets),
        probe_vectors=" ".join(PROBES))


def device_outputs(temps):
    return [f"{kind}_{t}.txt" for t in temps for kind in ("dc", "ac")]


def read_sweeps(folder, temps, sweep_list, vdd=VDD):
    """Return per temperature: V1, the swept VSG, the drain current of each sweep and the probes."""
    results = {}
    for t in temps:
        path = folder / f"dc_{t}.txt"
        table = ngspice.read_table(path)
        vsg = np.array(ngspice.column(table, "v-sweep", path))
        v1 = np.array(ngspice.column(table, "v(v1)", path))
        currents = []
        for index, sweep in enumerate(sweep_list):
            raw = np.array(ngspice.column(table, f"i(vd{index})", path))
            currents.append(raw if sweep.role == "follower" else -raw)
        if len(vsg) < 3 or np.any(np.diff(vsg) <= 0):
            raise ExtractionError(f"{path}: sweep is not increasing")
        if not (0 < v1.min() and v1.max() < vdd) or np.ptp(v1) > V1_SPREAD:
            raise ExtractionError(f"{path}: V1 of {v1[0]:.4g} V is not a steady point inside the supply")
        ac_path = folder / f"ac_{t}.txt"
        ac = ngspice.read_table(ac_path)
        probes = {name: ngspice.column(ac, name, ac_path)[0] for name in PROBES}
        results[t] = {"v1": float(v1[0]), "vsg": vsg, "currents": currents, "probes": probes}
    return results


def fit_weak_inversion(vsg, current, vs, vb, vsd, ut, window):
    """Slope factor and body-referred I0 from a saturated sweep, fitted inside the window.

    Every pfet is described in weak inversion with its voltages and I0 referred to its
    own body (the n-well under it):

        I = I0 exp((VB - VG)/(eta UT)) [exp(-(VB - VS)/UT) - exp(-(VB - VD)/UT)]

    so I0 is the current of a saturated device with its gate and source at the body
    potential, and eta is the inverse slope of ln I against VG in units of UT.
    """
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    low, high = window
    inside = (current >= low) & (current <= high)
    if np.count_nonzero(inside) < WINDOW_POINTS:
        raise ExtractionError(f"only {np.count_nonzero(inside)} points between {low:.3g} A and {high:.3g} A")
    if current[inside].min() > 2 * low or current[inside].max() < high / 2:
        raise ExtractionError("sweep does not span the weak-inversion window")
    slope, intercept = np.polyfit(vsg[inside], np.log(current[inside]), 1)
    if slope <= 0:
        raise ExtractionError("current does not rise with the source-gate voltage")
    eta = 1.0 / (slope * ut)
    # ln I = ln I0 + (VB - VG)/(eta UT) - (VB - VS)/UT + ln(1 - exp(-VSD/UT)), VB - VG = VB - VS + VSG
    ln_i0 = intercept - (vb - vs) / (eta * ut) + (vb - vs) / ut - math.log1p(-math.exp(-vsd / ut))
    return math.exp(ln_i0), eta


def fit_window(device):
    low, high = WINDOW_PER_SQUARE
    squares = device.squares
    return max(low * squares, WINDOW_FLOOR), max(high * squares, 100 * WINDOW_FLOOR)


def _rising_tail(current):
    """Index where the positive, strictly rising end of the sweep starts."""
    start = len(current) - 1
    if start < 0 or current[start] <= 0:
        raise ExtractionError("sweep ends in a current that is not positive")
    while start > 0 and 0 < current[start - 1] < current[start]:
        start -= 1
    return start


def follower_curve(vsg, current, grid=FOLLOWER_CURRENTS):
    """Grid currents that the sweep covers and the source-gate voltage at each."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    start = _rising_tail(current)
    vsg, current = vsg[start:], current[start:]
    grid = np.asarray(grid)
    covered = grid[(grid >= current[0]) & (grid <= current[-1])]
    if len(covered) < 2:
        raise ExtractionError(f"follower sweep spans {current[0]:.3g} A to {current[-1]:.3g} A only")
    return covered, np.interp(np.log(covered), np.log(current), vsg)


def conductance_curve(vsg, plus, minus, ut, grid=RESISTOR_VSG):
    """Grid voltages and UT times the channel conductance at VSD = 0 (the current-like G_R).

    The difference of the two sweeps at VSD = +-1 mV cancels the junction and gmin
    currents, which do not change sign with VSD. Below G_R = CONDUCTANCE_FLOOR that
    difference is noise, so the curve starts where G_R rises above it for good.
    """
    vsg = np.asarray(vsg, dtype=float)
    g_ut = (np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)) / (2 * CONDUCTANCE_STEP) * ut
    start = _rising_tail(np.where(g_ut > CONDUCTANCE_FLOOR, g_ut, 0.0))
    vsg, g_ut = vsg[start:], g_ut[start:]
    grid = np.asarray(grid)
    covered = grid[(grid >= vsg[0]) & (grid <= vsg[-1])]
    if len(covered) < 2:
        raise ExtractionError("conductance sweep covers less than two grid points")
    return covered, np.exp(np.interp(covered, vsg, np.log(g_ut)))


def node_voltage(node, v1, vdd=VDD, vpp=VPP):
    return {"vdd": vdd, "vpp": vpp, "v1": v1}[node]


def extract_point(corner, temp, point, sweep_list, vdd=VDD, vpp=VPP, quads=QUADS):
    """Rows of the device table, follower curve and resistor curve for one corner and temperature."""
    ut = thermal_voltage(temp)
    v1 = point["v1"]
    vsg = point["vsg"]
    fits, followers, resistors = [], [], []
    pairs = {}
    for sweep, current in zip(sweep_list, point["currents"]):
        if sweep.role == "fit":
            vs = node_voltage(sweep.source, v1, vdd, vpp)
            vb = vs if sweep.body == sweep.source else node_voltage(sweep.body, v1, vdd, vpp)
            windows = [("weak", fit_window(sweep.device))]
            if sweep.device in quads and sweep.body == sweep.source:
                windows.append(("input", INPUT_RANGE))
            for name, window in windows:
                try:
                    i0, eta = fit_weak_inversion(vsg, current, vs, vb, FIT_VSD, ut, window)
                except ExtractionError as error:
                    raise ExtractionError(f"{corner} {temp} C {sweep.device.name} source {sweep.source} "
                                          f"body {sweep.body} {name} range: {error}") from error
                fits.append(dict(corner=corner, temp=temp, device=sweep.device, source=sweep.source,
                                 body=sweep.body, vs=vs, vb=vb, range=name, low=window[0],
                                 high=window[1], i0=i0, eta=eta))
        elif sweep.role == "follower":
            grid, curve = follower_curve(vsg, current)
            followers += [dict(corner=corner, temp=temp, device=sweep.device, body=sweep.body,
                               current=i, vsg=v) for i, v in zip(grid, curve)]
        else:
            pairs.setdefault((sweep.device, sweep.body), {})[sweep.role] = current
    for (device, body), pair in pairs.items():
        if set(pair) != {"plus", "minus"}:
            raise ExtractionError(f"{device.name} body {body}: conductance pair incomplete")
        grid, curve = conductance_curve(vsg, pair["plus"], pair["minus"], ut)
        resistors += [dict(corner=corner, temp=temp, device=device, body=body, vsg=v, g_ut=g)
                      for v, g in zip(grid, curve)]
    probes = dict(corner=corner, temp=temp, v1=v1, **point["probes"])
    return fits, followers, resistors, probes


# TABLES OF A DEVICE LIST
def extraction_jobs(build, sweep_list, corners=CORNERS, temps=TEMPS, reference=QUAD,
                    resistor=RESISTORS[0]):
    return [(device_deck(ngspice.models(corner), temps, sweep_list, reference=reference, resistor=resistor),
             Path(build) / f"device_{corner}", device_outputs(temps)) for corner in corners]


def write_tables(build, sweep_list, folder, corners=CORNERS, temps=TEMPS, quads=QUADS,
                 header=tables.HEADER):
    rows = {kind: [] for kind in tables.FILES}
    for corner in corners:
        results = read_sweeps(Path(build) / f"device_{corner}", temps, sweep_list)
        for temp in temps:
            fits, followers, resistors, probes = extract_point(corner, temp, results[temp], sweep_list,
                                                               quads=quads)
            rows["device"] += fits
            rows["follower"] += followers
            rows["resistor"] += resistors
            rows["operating"].append(probes)
    return [tables.write_table(kind, found, folder, header) for kind, found in rows.items()]


def candidate_sweeps(quad, followers, resistors):
    """Sweeps with fit rows for the quad, every follower and every resistor, each device once."""
    devices = tuple(dict.fromkeys((quad, *followers, *resistors)))
    return sweeps(devices, tuple(followers), tuple(resistors))


def extract_tables(folder, build, quad, followers, resistors, corners=CORNERS, temps=TEMPS, jobs=2,
                   header=tables.HEADER):
    """Paths of the four tables for these devices, a multi-finger device given by its total W."""
    if not followers or not resistors:
        raise ExtractionError("extraction needs at least one follower and one resistor")
    sweep_list = candidate_sweeps(quad, followers, resistors)
    # drain probe on the first resistor
    ngspice.run_all(extraction_jobs(build, sweep_list, corners, temps, quad, resistors[0]), jobs)
    return write_tables(build, sweep_list, folder, corners, temps, quads=(quad,), header=header)
