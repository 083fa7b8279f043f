import math
import os
import sys
from pathlib import Path

from elbin.sim import ngspice
from elbin.sizing import analysis, predict, search
from elbin.sizing.candidate import mim_capacitance
from elbin.sizing.chosen_tables import FOLDER
from elbin.sizing.devices import VDD

CORNERS_FILE = "tune_corners.txt"


class PredictionError(RuntimeError):
    pass


def read_corners(path):
    """(I_BIAS, fc) points that the tune bench wrote."""
    table = ngspice.read_table(path)
    points = list(zip(ngspice.column(table, "bias_a", path), ngspice.column(table, "fc_hz", path)))
    if len(points) < 2:
        raise PredictionError(f"{path}: fewer than two bias points")
    return points


def worst_ratio(points, corner, temp, chosen=search.CHOSEN, folder=FOLDER):
    """Worst ratio either way of the predicted to the simulated corner, and the bias where it lies."""
    c, _ = search.read_chosen(chosen)
    capacitance = mim_capacitance(c.mim_unit, c.mim_units)
    compared = [(bias, predict.corner_frequency(bias, corner, temp, c.arrangement, c.k_b, capacitance,
                                                c.follower, c.resistor, folder), fc)
                for bias, fc in points]
    worst, bias, _ = analysis.worst_ratio(compared)
    return worst, bias


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_PROCESS"]
        temp = int(round(float(os.environ["SIGNOFF_TEMP"])))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"prediction: {error} is not set", file=sys.stderr)
        return 2
    points = read_corners(folder / CORNERS_FILE)
    # The device tables hold one supply, so the predictor is compared at that supply alone.
    if not math.isclose(vdd, VDD):
        print(f"prediction: device tables extracted at {VDD:g} V, none at {vdd:g} V")
        return 0
    ratio, bias = worst_ratio(points, corner, temp)
    print(f"prediction: worst at I_BIAS {bias:.4g} A")
    print(f"prediction_ratio = {ratio:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
