import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from elbin.sizing import tables
from elbin.sizing.devices import FOLLOWER, RESISTOR, VDD, VPP, thermal_voltage


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Arrangement:
    name: str
    vpp: float
    follower_body: str                 # vpp or vdd, as the curves name them
    resistor_body: str


ARRANGEMENTS = {
    "island": Arrangement("island", VPP, "vpp", "vpp"),
    "vdd_well": Arrangement("vdd_well", VPP, "vpp", "vdd"),
    "vpp_at_vdd": Arrangement("vpp_at_vdd", VDD, "vdd", "vdd"),
}


@lru_cache(maxsize=None)
def _tables(folder):
    return {kind: tables.read_table(kind, folder) for kind in tables.FILES}


def reload():
    _tables.cache_clear()


def load(folder=tables.TABLES):
    return _tables(str(folder))


def _select(rows, **wanted):
    found = [row for row in rows if all(row[key] == value for key, value in wanted.items())]
    if not found:
        named = " ".join(f"{key} {getattr(value, 'name', value)}" for key, value in wanted.items())
        raise PredictionError(f"no table rows for {named}")
    return found


def operating_point(corner, temp, folder=tables.TABLES):
    rows = _select(load(folder)["operating"], corner=corner, temp_c=temp)
    if len(rows) != 1:
        raise PredictionError(f"{len(rows)} operating rows for {corner} {temp} C")
    return rows[0]


def follower_vsg(i_b, corner, temp, body, device=FOLLOWER, folder=tables.TABLES):
    rows = _select(load(folder)["follower"], corner=corner, temp_c=temp, device=device, body=body)
    current = np.array([row["current_a"] for row in rows])
    vsg = np.array([row["vsg_v"] for row in rows])
    order = np.argsort(current)
    current, vsg = current[order], vsg[order]
    if not current[0] <= i_b <= current[-1]:
        raise PredictionError(f"I_B = {i_b:.3g} A outside the follower curve "
                              f"({current[0]:.3g} A to {current[-1]:.3g} A) at {corner} {temp} C")
    return float(np.interp(math.log(i_b), np.log(current), vsg))


def resistor_g_ut(vsg, corner, temp, body, device=RESISTOR, folder=tables.TABLES):
    rows = _select(load(folder)["resistor"], corner=corner, temp_c=temp, device=device, body=body)
    grid = np.array([row["vsg_v"] for row in rows])
    g_ut = np.array([row["g_ut_a"] for row in rows])
    order = np.argsort(grid)
    grid, g_ut = grid[order], g_ut[order]
    if not grid[0] <= vsg <= grid[-1]:
        raise PredictionError(f"VSG = {vsg:.3f} V outside the resistor curve at {corner} {temp} C")
    return float(math.exp(np.interp(vsg, grid, np.log(g_ut))))


def total_capacitance(cap, corner, temp, resistor_body, folder=tables.TABLES):
    point = operating_point(corner, temp, folder)
    return cap + point["c_gate_quad_f"] + point[f"c_drain_resistor_{resistor_body}_f"]


def share(corner, temp, arrangement="island", follower=FOLLOWER, resistor=RESISTOR, folder=tables.TABLES):
    """Share a = I0R / I0F of the weak-inversion fits with the source at V1 and each device's body."""
    setup = ARRANGEMENTS[arrangement]
    f_row = device_row(corner, temp, follower, "v1", setup.follower_body, folder=folder)
    r_row = device_row(corner, temp, resistor, "v1", setup.resistor_body, folder=folder)
    return r_row["i0_a"] / f_row["i0_a"]


def corner_frequency(i_bias, corner, temp, arrangement="island", k_b=1.0, cap=2e-12,
                     follower=FOLLOWER, resistor=RESISTOR, folder=tables.TABLES):
    """Predicted corner frequency in Hz at a bias reference current I_BIAS (I_B = k_B I_BIAS).

    M_F carries I_B at the source-gate voltage read from its curve. M_R sees the same
    voltage, as its gate is on IN and its source on V1, and UT times its conductance at
    VSD = 0 is G_R. Then fc = G_R / (2 pi C UT), with C the capacitor plus the gate of
    M_OUT and the drain of M_R.
    """
    setup = ARRANGEMENTS[arrangement]
    vsg = follower_vsg(k_b * i_bias, corner, temp, setup.follower_body, follower, folder)
    g_ut = resistor_g_ut(vsg, corner, temp, setup.resistor_body, resistor, folder)
    capacitance = total_capacitance(cap, corner, temp, setup.resistor_body, folder)
    return g_ut / (2 * math.pi * capacitance * thermal_voltage(temp))


def device_row(corner, temp, device, source, body, window="weak", folder=tables.TABLES):
    rows = _select(load(folder)["device"], corner=corner, temp_c=temp, device=device,
                   source=source, body=body, range=window)
    if len(rows) != 1:
        raise PredictionError(f"{len(rows)} device rows for {device.name} {source} {body}")
    return rows[0]


def closed_form_tau(i_b, corner, temp, arrangement="island", cap=2e-12,
                    follower=FOLLOWER, resistor=RESISTOR, folder=tables.TABLES):
    """Weak-inversion tau from the fitted I0 and eta, with unequal slope factors.

    G_R = I0R (I_B/I0F)^r exp[(VBR - VBF)/(eta_R UT)] exp[r (VBF - V1)/UT] exp[-(VBR - V1)/UT],
    r = eta_F/eta_R, tau = C UT / G_R. VBR = VDD and VBF = VPP give the relation of the
    architecture, whose well term lengthens tau as VPP falls.
    """
    setup = ARRANGEMENTS[arrangement]
    ut = thermal_voltage(temp)
    v1 = operating_point(corner, temp, folder)["v1_v"]
    bodies = {"vdd": VDD, "vpp": setup.vpp}
    vbf, vbr = bodies[setup.follower_body], bodies[setup.resistor_body]
    f_row = device_row(corner, temp, follower, "v1", setup.follower_body, folder=folder)
    r_row = device_row(corner, temp, resistor, "v1", setup.resistor_body, folder=folder)
    ratio = f_row["eta"] / r_row["eta"]
    ln_g = (math.log(r_row["i0_a"]) + ratio * math.log(i_b / f_row["i0_a"])
            + (vbr - vbf) / (r_row["eta"] * ut) + ratio * (vbf - v1) / ut - (vbr - v1) / ut)
    capacitance = total_capacitance(cap, corner, temp, setup.resistor_body, folder)
    return capacitance * ut / math.exp(ln_g)
