import math

import pytest

from elbin.sizing import predict, tables
from elbin.sizing.devices import FOLLOWER, RESISTOR, Device

BIAS = 2e-9                            # I_BIAS, A, near the 100 Hz setting at tt and 27 C
CAP = 2e-12
UT = 8.617333262e-5 * (27 + 273.15)


def rows(kind, **wanted):
    return [row for row in tables.read_table(kind) if all(row[key] == value for key, value in wanted.items())]


def bracket(points, value):
    return next((low, high) for low, high in zip(points, points[1:]) if low[0] <= value <= high[0])


def hand_share():
    resistor, = rows("device", corner="tt", temp_c=27, device=RESISTOR, source="v1", body="vpp", range="weak")
    follower, = rows("device", corner="tt", temp_c=27, device=FOLLOWER, source="v1", body="vpp", range="weak")
    return resistor["i0_a"] / follower["i0_a"]


def hand_frequency(current):
    """Corner at tt and 27 C in the island from the committed rows, M_F read at this current."""
    curve = sorted((row["current_a"], row["vsg_v"])
                   for row in rows("follower", corner="tt", temp_c=27, device=FOLLOWER, body="vpp"))
    (i_low, v_low), (i_high, v_high) = bracket(curve, current)
    vsg = v_low + (v_high - v_low) * math.log(current / i_low) / math.log(i_high / i_low)
    conductance = sorted((row["vsg_v"], row["g_ut_a"])
                         for row in rows("resistor", corner="tt", temp_c=27, device=RESISTOR, body="vpp"))
    (v_low, g_low), (v_high, g_high) = bracket(conductance, vsg)
    g_ut = g_low * (g_high / g_low) ** ((vsg - v_low) / (v_high - v_low))
    point, = rows("operating", corner="tt", temp_c=27)
    capacitance = CAP + point["c_gate_quad_f"] + point["c_drain_resistor_vpp_f"]
    return g_ut / (2 * math.pi * capacitance * UT)


def test_prediction_against_a_hand_calculation():
    predicted = predict.corner_frequency(BIAS, "tt", 27, "island", k_b=1.0, cap=CAP)
    assert predicted == pytest.approx(hand_frequency(BIAS), rel=1e-3)
    # the curve read at I_B / (1 + a) lies outside the tolerance
    assert abs(hand_frequency(BIAS / (1 + hand_share())) / predicted - 1) > 0.01


def test_share_from_the_device_rows():
    assert predict.share("tt", 27, "island") == pytest.approx(hand_share(), rel=1e-12)


def test_missing_device_row_fails_with_its_name():
    wide = Device("pfet_01v8_lvt", 40, 1)
    with pytest.raises(predict.PredictionError, match="no table rows .* pfet_01v8_lvt_w40_l1"):
        predict.share("tt", 27, "island", follower=wide)
    with pytest.raises(predict.PredictionError, match="no table rows .* pfet_01v8_lvt_w40_l1"):
        predict.corner_frequency(BIAS, "tt", 27, follower=wide)
