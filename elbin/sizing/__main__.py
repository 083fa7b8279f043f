import argparse
import math
import sys
from pathlib import Path

from elbin.sim import fourier, ngspice
from elbin.sizing import analysis, cellbench, eq15, extract, predict, report, tables
from elbin.sizing.devices import CORNERS, QUAD, TEMPS

TARGET = 100.0                         # Hz, the setting of the distortion check


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m elbin.sizing")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (at most 3)")
    parser.add_argument("--build", type=Path, default=Path("build/sizing"))
    parser.add_argument("--tables", type=Path, default=tables.TABLES)
    parser.add_argument("--report", type=Path, default=ngspice.ROOT / "doc" / "sizing_results.md")
    return parser.parse_args(argv)


def cell_jobs(build):
    jobs = []
    for corner in CORNERS:
        text, outputs = cellbench.tune_deck(ngspice.models(corner), TEMPS)
        jobs.append((text, build / f"tune_{corner}", outputs))
        text, outputs = cellbench.basic_deck(ngspice.models(corner), TEMPS)
        jobs.append((text, build / f"basic_{corner}", outputs))
    return jobs


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    build = args.build.resolve()
    sweep_list = extract.sweeps()
    ngspice.run_all(extract.extraction_jobs(build, sweep_list) + cell_jobs(build), args.jobs)
    extract.write_tables(build, sweep_list, args.tables)
    predict.reload()

    tune, basic = {}, {}
    for corner in CORNERS:
        for key, value in cellbench.read_cell_runs(build / f"tune_{corner}", TEMPS, cellbench.BIASES,
                                                   tuple(predict.ARRANGEMENTS)).items():
            tune[(corner,) + key] = value
        for key, value in cellbench.read_cell_runs(build / f"basic_{corner}", TEMPS, cellbench.BASIC_INPUTS,
                                                   tuple(cellbench.BASIC_WELLS)).items():
            basic[(corner,) + key] = value

    settings = {}
    for corner in CORNERS:
        settings[corner] = []
        for temp in TEMPS:
            points = [(bias, tune[(corner, "island", temp, bias)]["fc"]) for bias in cellbench.BIASES]
            settings[corner].append((temp, analysis.bias_for_corner(points, TARGET)))
    transient_jobs = []
    for corner in CORNERS:
        text, outputs = cellbench.transient_deck(ngspice.models(corner), settings[corner])
        transient_jobs.append((text, build / f"transient_{corner}", outputs))
    ngspice.run_all(transient_jobs, args.jobs)

    distortion = {}
    frequency = cellbench.TRANSIENT["frequency"]
    analysed = cellbench.TRANSIENT["analysed"]
    for corner in CORNERS:
        for temp, bias in settings[corner]:
            current_in, current_out = cellbench.read_transient(build / f"transient_{corner}" / f"tran_{temp}.txt")
            thd_out, mean_out, _ = fourier.harmonic_distortion(current_out, analysed)
            thd_in, mean_in, _ = fourier.harmonic_distortion(current_in, analysed)
            quad = predict.device_row(corner, temp, QUAD, "vdd", "vdd", window="input", folder=args.tables)
            model_thd, model_mean = eq15.distortion(quad["eta"], 1 / (2 * math.pi * TARGET), frequency,
                                                    cellbench.TRANSIENT["modulation"],
                                                    cellbench.TRANSIENT["periods"], analysed)
            nearest = min(cellbench.BIASES, key=lambda value: (abs(math.log(value / bias)), value))
            point = tune[(corner, "island", temp, nearest)]
            dc_gain = point["vout"] / point["vin"]
            distortion[(corner, temp)] = dict(bias=bias, thd_in=thd_in, thd_out=thd_out, mean_in=mean_in,
                                              mean_out=mean_out, dc_gain=dc_gain, h_m=quad["eta"], model_thd=model_thd,
                                              model_mean=model_mean)
    text = report.build(tune, basic, distortion, args.tables)
    args.report.write_text(text)
    print(f"sizing: tables in {args.tables}, report in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
