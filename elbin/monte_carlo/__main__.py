import argparse
import datetime
import sys
import time
from pathlib import Path

from elbin import tech
from elbin.monte_carlo import report, runs, samples as sample_file, statistics
from elbin.sim import ngspice
from elbin.sizing import evaluate

DOCUMENT = ngspice.ROOT / "doc" / "monte_carlo.md"
DOCUMENT_SAMPLES = 400


def routes(found, results, signoff_gain):
    """The check seed alone against its worker's loop, and the nominal deck against signoff's tt gain."""
    samples = {job.folder.name: dict(zip(job.seeds, result)) for job, result in zip(found, results)}
    alone = samples["alone"][runs.CHECK_SEED]
    worker = next(name for name in samples if name.startswith("worker_") and runs.CHECK_SEED in samples[name])
    looped = samples[worker][runs.CHECK_SEED]
    check = f"seed {runs.CHECK_SEED} alone against {worker.replace('_', ' ')}'s loop"
    pairs = [("gain", looped.gain, alone.gain), ("corner (Hz)", looped.corner_hz, alone.corner_hz),
             ("IN voltage (V)", looped.in_v, alone.in_v)]
    if looped.thd_pct is not None:
        pairs.append(("THD (%)", looped.thd_pct, alone.thd_pct))
    found_routes = [report.Route(check, name, first, second,
                                 statistics.agree(f"{check}, {name}", first, second, runs.ALONE_TOLERANCE),
                                 runs.ALONE_TOLERANCE)
                    for name, first, second in pairs]
    nominal = samples["nominal"][1]
    check = "both switches off against signoff sim of the gain bench at tt"
    found_routes.append(report.Route(
        check, "gain", nominal.gain, signoff_gain,
        statistics.agree(f"{check}, gain", nominal.gain, signoff_gain, runs.NOMINAL_TOLERANCE),
        runs.NOMINAL_TOLERANCE))
    return found_routes, nominal


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.monte_carlo",
                                     description="global and mismatch Monte Carlo of the extracted synapse")
    parser.add_argument("--samples", type=int, default=40, help="seeds 1 to this")
    parser.add_argument("--jobs", type=int, default=2, help="workers, one ngspice process each (at most 3)")
    parser.add_argument("--build", type=Path, default=ngspice.ROOT / "build" / "monte-carlo")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.samples < runs.CHECK_SEED:
        parser.error(f"--samples must reach the check seed {runs.CHECK_SEED}")
    if not 1 <= args.jobs <= ngspice.MAX_JOBS:
        parser.error(f"--jobs must lie from 1 to {ngspice.MAX_JOBS}")
    start = time.monotonic()
    try:
        point = runs.operating_point()
        cell = runs.check_cell()
        build = (args.build / str(args.samples)).resolve()
        (build / sample_file.FILE_NAME).unlink(missing_ok=True)
        found = runs.jobs(build, args.samples, args.jobs, point, cell)
        results = runs.run(found, args.jobs)
        samples = sorted((sample for job, result in zip(found, results) if job.folder.name.startswith("worker_")
                          for sample in result), key=lambda sample: sample.seed)
        statistics.distinct((s.seed, (s.gain, s.corner_hz, s.in_v)) for s in samples)
        found_routes, nominal = routes(found, results, runs.signoff_gain(build, point))
        result = report.Result(samples, args.jobs, point, nominal, found_routes,
                               build.relative_to(ngspice.ROOT).as_posix(), time.monotonic() - start)
        command = sample_file.command(args.samples)
        date = datetime.date.today().isoformat()
        text = report.text(result, command, date)
        figures = report.summary(result)
    except (runs.MonteCarloError, statistics.StatisticsError, report.ReportError, ngspice.SpiceError,
            tech.TechError) as error:
        print(f"monte_carlo: {error}", file=sys.stderr)
        return 1
    (build / "report.md").write_text(text)
    (build / sample_file.FILE_NAME).write_text(sample_file.text(samples, args.samples, date))
    written = [build / "report.md", build / sample_file.FILE_NAME]
    if args.samples == DOCUMENT_SAMPLES:
        DOCUMENT.write_text(text)
        written.append(DOCUMENT)
    count, inside, corner, current = figures["count"], figures["inside"], figures["corner"], figures["input"]
    print(f"monte_carlo: {count} samples, gain yield {inside}/{count} ({100 * inside / count:.1f}%) "
          f"in {point.gain_min:g} to {point.gain_max:g}")
    print(f"monte_carlo: corner mean {corner.mean:.4g} Hz, sigma {corner.sigma:.3g} Hz, "
          f"min {corner.low:.4g} Hz (seed {corner.low_seed}), max {corner.high:.4g} Hz (seed {corner.high_seed})")
    print(f"monte_carlo: input into IN mean {current.mean:.9g} nA, min {current.low:.9g} nA "
          f"(seed {current.low_seed}), max {current.high:.9g} nA (seed {current.high_seed}), "
          f"stated {1e9 * evaluate.INPUT_MEAN:g} nA")
    print(f"monte_carlo: worst seeds by gain {', '.join(map(str, figures['worst']))}")
    for route in found_routes:
        print(f"monte_carlo: {route.check}, {route.figure}: {route.run:.9g} against {route.second:.9g}")
    print(f"monte_carlo: {report.duration(result.seconds)}; report in {', '.join(map(str, written))}")
    if not figures["passes"]:
        print(f"monte_carlo: gain yield below {statistics.YIELD_BAR_PCT}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
