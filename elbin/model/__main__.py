import argparse
import math
import sys

from elbin.model import card, integrate, readings
from elbin.sizing import predict, search, tables

CORNERS = ("tt", "ss", "ff")
TEMP = 27


def _row(name, result, reported=False):
    mean = "-" if math.isnan(result.mean_shift_pct) else f"{result.mean_shift_pct:+.2f}"
    return f"| {name}{' (reported)' if reported else ''} | {result.thd_pct:.2f} | {mean} |"


def report(corners=CORNERS, temp=TEMP):
    lines = [f"Eq. 8, eta = {readings.ETA}, modulation {readings.MODULATION}; the paper gives "
             f"{readings.PAPER_EQ8[0]}% and {readings.PAPER_EQ8[1]:+}%", "| Reading | THD (%) | Mean shift (%) |"]
    lines += [_row(reading.name, reading.result, reading.reported) for reading in readings.eq8_readings()]
    lines += ["", f"Eq. 15, hM = {readings.H_M}, modulation {readings.MODULATION}; the paper gives "
                  f"{readings.PAPER_EQ15[0]}% and {readings.PAPER_EQ15[1]:+}%", "| Reading | THD (%) | Mean shift (%) |"]
    lines += [_row(reading.name, reading.result, reading.reported) for reading in readings.eq15_readings()]
    lines += ["", "Other figures of the paper", "| Reading | THD (%) | Mean shift (%) | Paper THD (%) | Paper mean shift (%) |"]
    lines += [_row(reading.name, reading.result) + f" {thd} | {mean:+} |" for reading, (thd, mean) in readings.other_readings()]
    lines += ["", f"Chosen point at {temp} C, at the corner", "| Corner | hM | a | THD (%) | THD, a = 0 (%) |"]
    for corner in corners:
        h_m, share = card.slope_and_share(corner, temp)
        loaded = integrate.distortion(integrate.Eq15(h_m, share))
        plain = integrate.distortion(integrate.Eq15(h_m))
        lines.append(f"| {corner} | {h_m:.4f} | {share:.4f} | {loaded.thd_pct:.2f} | {plain.thd_pct:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.model",
                                     description="the paper's THD figures recomputed, and the chosen point's")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the chosen point, with commas")
    parser.add_argument("--temp", type=int, default=TEMP, help="C")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        print(report(args.corners.split(","), args.temp))
    except (integrate.ModelError, predict.PredictionError, search.SearchError, tables.TableError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
