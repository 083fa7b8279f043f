import math
import re
import sys
import time
import tomllib
from pathlib import Path

from elbin import lef
from elbin.datasheet import figures, runs
from elbin.datasheet.runs import (CORNERS, DISTORTION, NOISE, NOMINAL_TEXT, RESPONSE, RUNS, STEP,
                                  TUNE, signoff_place)
from elbin.datasheet.spec import (DatasheetError, place, read_report, read_table, read_values,
                                  spec_rows)
from elbin.layout.synapse import NAME
from elbin.monte_carlo import report as monte_carlo_report
from elbin.monte_carlo import runs as monte_carlo_runs
from elbin.monte_carlo import samples as sample_file
from elbin.monte_carlo import statistics
from elbin.post import knee, waveform
from elbin.sim import raw_file

AGREEMENT = 0.01                       # relative, between a datasheet run and the sign-off run
SIGNOFF = Path("build/signoff/synapse")
SIGNOFF_RUN = "signoff run signoff/synapse.toml"
LIMITS = Path("signoff/synapse.limits.toml")
BIAS = Path("benches/synapse/synapse_bias.spice")
LEF = Path(f"lef/{NAME}.lef")
GDS = Path(f"build/gds/{NAME}.gds")
DOCUMENT = Path("doc/datasheet.md")
FIGURES = Path("doc/datasheet")
GENERATOR = "`make datasheet` (`python -m elbin.datasheet --block synapse`)"
MONTE_CARLO_COUNT = 400
MONTE_CARLO_RUN = sample_file.command(MONTE_CARLO_COUNT)
MONTE_CARLO = Path(f"build/monte-carlo/{MONTE_CARLO_COUNT}") / sample_file.FILE_NAME
MONTE_CARLO_REPORT = Path("doc/monte_carlo.md")

INPUT_RANGE = "2.5 nA to 75 nA"
PORT_FUNCTIONS = {
    "VDD": "positive supply, n-well of the quad and the bias mirror, bottom plate of C",
    "VPP": "n-well of the island that holds M_F and M_R, draws leakage only",
    "VSS": "ground, guard ring and drain of the follower",
    "IN": "input current, sunk by the driver's nfet",
    "OUT": "output current, sourced into the next stage",
    "IBIAS": "follower bias reference, sunk by the bias generator",
}
RESPONSE_BIASES = (("lowest", "lowest_a"), ("setting", "setting_a"), ("highest", "highest_a"))


# INPUTS

def bias_parameters(path=BIAS):
    """The .param values of the bias include, which make bench-params writes."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make bench-params")
    found = dict(re.findall(r"^\.param (\w+) = (\S+)$", path.read_text(), re.M))
    wanted = ("lowest_a", "highest_a", "setting_a")
    if any(name not in found for name in wanted):
        raise DatasheetError(f"{path} lacks one of {', '.join(wanted)}")
    return {name: float(found[name]) for name in wanted}


def operating_range(limits=LIMITS):
    """Corners, temperatures and supplies of the rated and the stretch rows."""
    if not limits.is_file():
        raise DatasheetError(f"{limits} is missing")
    config = tomllib.loads(limits.read_text())
    corners = config["corner"]
    temperatures, rated, stretch = set(), set(), set()
    for corner in corners:
        rated.add(corner["vdd"])
        temperatures.add(corner["temp"])
    for row in config["spec"]:
        at = row.get("at", {})
        temperatures.update(at.get("temp", []))
        supplies = at.get("vdd", [])
        supplies = supplies if isinstance(supplies, list) else [supplies]
        (stretch if row.get("stretch") else rated).update(supplies)
    offsets = {corner["params"]["vpp_offset"] for corner in corners}
    if len(offsets) != 1:
        raise DatasheetError(f"{limits}: the corners set {len(offsets)} VPP offsets")
    limits_by_name = {row["name"]: row for row in config["spec"]}
    return {"corners": [corner["name"] for corner in corners], "temperatures": sorted(temperatures),
            "rated": sorted(rated), "stretch": sorted(stretch - rated), "vpp_offset": offsets.pop(),
            "rows": limits_by_name}


# FORMATTING

def figure_text(value, unit=""):
    text = f"{value:.4g}"
    return f"{text} {unit}".strip() if unit not in ("", "%") else f"{text}{unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def picture(name, caption, made):
    return f"![{caption}](datasheet/{name})\n\n{caption} Made by {made}."


def command(run):
    return f"`{run}`"


def overshoot_text(percent):
    return "under 0.001%" if abs(percent) < 0.001 else f"{percent:.3g}%"


def condition(row, specs):
    """The row's own words, or what sets it apart from the row it stretches."""
    if row.about:
        return row.about
    spec = specs[row.name]
    base = row.name.rsplit("_", 1)[0]
    vdd = spec.get("at", {}).get("vdd")
    if base in specs and isinstance(vdd, (int, float)):
        return f"as `{base}`, at {vdd:g} V"
    return f"figure `{spec['figure']}`"


def loop_bump(frequency, gain, corner_hz):
    """The highest local peak of the gain above the corner, as (frequency, gain), or None."""
    peaks = [(frequency[k], gain[k]) for k in range(1, len(gain) - 1)
             if frequency[k] > corner_hz and gain[k - 1] < gain[k] >= gain[k + 1]]
    return max(peaks, key=lambda peak: peak[1]) if peaks else None


def signoff_figure(values, row, where):
    found = [value for name, place_of, value, _ in values if name == row and place_of == where]
    if len(found) != 1:
        raise DatasheetError(f"the sign-off run holds {len(found)} {row} figures at {where}, one expected")
    return found[0]


def agree(name, ours, theirs):
    """A datasheet run must repeat the sign-off run's figure at the same point."""
    if abs(ours - theirs) > AGREEMENT * abs(theirs):
        raise DatasheetError(f"{name}: {ours:g} in the datasheet's run against {theirs:g} in the "
                             "sign-off run")


def edge(box, width, height):
    if box.left <= 0:
        return "left"
    if box.right >= width:
        return "right"
    return "bottom" if box.bottom <= 0 else "top"


# SECTIONS

def vpp_range(ranges):
    return f"VDD - {ranges['vpp_offset']:g} V, rising with VDD or before it and following it"


def ports_section(macro, ranges, bias, rows):
    low, high = ranges["rated"][0], ranges["rated"][-1]
    headroom = rows["in_headroom"]["min"]
    limits = {
        "VDD": f"{low:g} V to {high:g} V",
        "VPP": vpp_range(ranges),
        "VSS": "0 V",
        "IN": f"{INPUT_RANGE}, with IN at {headroom:g} V or more",
        "OUT": "follows the input current",
        "IBIAS": f"{bias['lowest_a'] * 1e12:g} pA to {bias['highest_a'] * 1e9:g} nA",
    }
    body = []
    for pin in macro.pins:
        metal, box = pin.shapes[0]
        body.append((pin.name, pin.direction.lower(), pin.use.lower(), metal,
                     edge(box, macro.width, macro.height), PORT_FUNCTIONS[pin.name], limits[pin.name]))
    return "\n".join([
        "## Ports",
        "",
        f"The ports are listed in the order of the schematic's `.subckt` line and of `lef/{NAME}.lef`. "
        "Every pin lies on the edge of the cell, and the pins on the left and right edges are at "
        "different heights.",
        "",
        table(["Port", "Direction", "Use", "Layer", "Edge", "Function", "Range"], body),
    ])


def range_section(ranges, bias):
    temperatures = ranges["temperatures"]
    stretch = ", ".join(f"{vdd:g} V" for vdd in ranges["stretch"]) or "none"
    rows = [
        ("VDD", f"{ranges['rated'][0]:g} V to {ranges['rated'][-1]:g} V", f"{stretch} on the stretch rows"),
        ("VPP", vpp_range(ranges), "n-well bias only"),
        ("Temperature", f"{temperatures[0]:g} C to {temperatures[-1]:g} C",
         "rows judged at " + ", ".join(f"{t:g}" for t in temperatures) + " C"),
        ("Process", ", ".join(ranges["corners"]), "corners of every row"),
        ("I_BIAS", f"{bias['lowest_a'] * 1e12:g} pA to {bias['highest_a'] * 1e9:g} nA",
         f"{bias['setting_a'] * 1e9:g} nA for the 100 Hz setting at tt, {NOMINAL_TEXT}"),
        ("Input current", INPUT_RANGE, "10 nA mean on the rows unless they name another"),
    ]
    return "\n".join([
        "## Operating range",
        "",
        "The rows of the specification are judged over the rated range on the extracted cell. The benches "
        "sink IN through an nfet_01v8 mirror and load OUT with an nfet_01v8 diode, as the neighbouring "
        "stages would.",
        "",
        table(["Quantity", "Rated", "Note"], rows),
    ])


def spec_section(table_rows, specs, verdict, version):
    missed = [row.name for row in table_rows if not row.stretch and row.status != "met"]
    outcome = (f"Rows not met in that run: {', '.join(missed)}." if missed
               else "Every row that gates the cell is met.")
    body = []
    for row in table_rows:
        body.append((f"`{row.name}`", condition(row, specs), row.limit, figure_text(row.worst, row.unit),
                     place(row.where), row.status))
    return "\n".join([
        "## Specification",
        "",
        f"The table is signoff's own, from `{SIGNOFF_RUN}` (signoff {version}), which ended in "
        f"SIGNOFF {verdict}. Each row gives its worst figure over the corners, temperatures and "
        "supplies it names, on the extracted netlist. Stretch rows gate nothing and are printed for "
        f"information. {outcome}",
        "",
        table(["Row", "Condition", "Limit", "Worst", "Where", "Status"], body),
    ])


def tuning_section(curves, limits):
    name = figures.tuning(FIGURES / "tuning.png", curves, limits["tuning_low"]["max"],
                          limits["tuning_high"]["min"], TUNE.shown()).name
    body = [(corner, figures.hertz(corner_hz[0]), figures.hertz(corner_hz[-1]),
             f"{corner_hz[-1] / corner_hz[0]:.0f}") for corner, (_, corner_hz) in curves.items()]
    return "\n".join([
        "## Tuning",
        "",
        "One bias current sets the corner frequency. The tune bench sweeps I_BIAS in equal steps on a "
        f"log scale and takes the -3 dB point of the current gain at each step, here at {NOMINAL_TEXT}.",
        "",
        picture(name, "Corner frequency against I_BIAS at tt, ss and ff.", command(TUNE.shown())),
        "",
        table(["Corner", "At the lowest rated I_BIAS", "At the highest rated I_BIAS", "Ratio"], body),
    ])


def response_section(curves, bias):
    name = figures.response(FIGURES / "response.png", curves, RESPONSE.shown()).name
    starts = {frequency[0] for frequency, _, _ in curves.values()}
    if len(starts) != 1:
        raise DatasheetError(f"the response sweeps start at {len(starts)} frequencies")
    body = []
    for label, (frequency, gain, corner_hz) in curves.items():
        bump = loop_bump(frequency, gain, corner_hz)
        shown = f"{20 * math.log10(bump[1]):.1f} dB at {figures.hertz(bump[0])}" if bump else "none"
        body.append((label, f"{gain[0]:.3f}", figures.hertz(corner_hz), shown))
    setting = curves[figures.amperes(bias["setting_a"])][2]
    return "\n".join([
        "## Current gain against frequency",
        "",
        "The cell is a first-order lowpass for the input current. The figure shows its current gain at "
        "the lowest rated I_BIAS, at the 100 Hz setting and at the highest rated I_BIAS, at tt, "
        f"{NOMINAL_TEXT} with a 10 nA mean input. The 100 Hz setting is the I_BIAS that the sizing "
        f"search found for 100 Hz at tt, {figures.amperes(bias['setting_a'])}, which puts the "
        f"corner of the extracted cell at {figures.hertz(setting)}. Far above the corner the input "
        "loop shows as a bump in the gain, whose highest peak the table gives.",
        "",
        picture(name, "Current gain against frequency at three biases.", command(RESPONSE.shown())),
        "",
        table(["I_BIAS", f"Gain at {starts.pop():g} Hz", "Corner", "Input loop's bump"], body),
    ])


def distortion_section(curves, limit):
    first, last = DISTORTION[0], DISTORTION[-1]
    run = (f"{first.shown()}, and so on to {last.name}, with target_hz and signal_hz at each corner "
           "frequency and step_s a thousandth of its period")
    name = figures.distortion(FIGURES / "distortion.png", curves, limit, run).name
    body = []
    for k, run_one in enumerate(DISTORTION):
        frequency = dict(run_one.at)["signal_hz"]
        body.append((figures.hertz(frequency), *(f"{curves[corner][1][k]:.2f}%" for corner in CORNERS)))
    worst = max(max(thd) for _, thd in curves.values())
    return "\n".join([
        "## Distortion against corner",
        "",
        "I_BIAS is searched for each corner frequency, and a sine at that frequency modulates a 10 nA "
        "mean input by 0.5, as in the thd row. THD is taken by FFT of the output current over the last "
        f"8 of 12 periods, at {NOMINAL_TEXT}. The worst figure over the sweep is {worst:.2f}%.",
        "",
        picture(name, "THD of the output current against the corner frequency, the input at the corner.",
                f"`{first.shown()}`, and so on to `{last.name}` with target_hz and signal_hz at each "
                "corner frequency and step_s a thousandth of its period"),
        "",
        table(["Corner frequency", *CORNERS], body),
    ])


def monte_carlo_section(found):
    run, point, gains, inside, spread = (found[key] for key in ("run", "point", "gains", "inside", "spread"))
    count = len(gains)
    window = f"{point.gain_min:g} to {point.gain_max:g}"
    share = f"{100 * inside / count:.1f}%"
    name = figures.gain_histogram(FIGURES / "gain_histogram.png", list(gains.values()), point.gain_min,
                                  point.gain_max, f"{run.command} on {run.date} (python -m elbin.monte_carlo), "
                                  f"samples in {MONTE_CARLO.as_posix()}").name
    body = [(count, inside, share, f"{spread.mean:.4g}", f"{spread.sigma:.3g}",
             f"{spread.low:.4g} ({spread.low_seed})", f"{spread.high:.4g} ({spread.high_seed})")]
    return "\n".join([
        "## Gain over global and mismatch variation",
        "",
        f"`{run.command}` simulates the extracted cell at seeds 1 to {count} with the kit's `mc` section, "
        f"which draws the process, and the mismatch switch on, at {point.temp:g} C and {point.vdd:g} V with "
        "I_BIAS at the 100 Hz setting and a 10 nA mean input. `doc/monte_carlo.md` is its report, with the "
        f"spread of the corner and the worst seeds. {inside} of the {count} samples have their passband "
        f"gain in the window {window} of the `gain` row. The `gain_yield` row above is signoff's own, "
        "40 fixed-seed mismatch samples at each process corner.",
        "",
        picture(name, f"Passband gain of {count} samples, global and mismatch, with the window {window} "
                f"dashed on the left: {inside} of {count} inside, a yield of {share}.",
                f"`{run.command}` on {run.date}, from its samples in `{MONTE_CARLO.as_posix()}`"),
        "",
        table(["Samples", f"Inside {window}", "Yield", "Mean", "Sigma", "Least (seed)", "Greatest (seed)"],
              body),
    ])


def step_section(measured, trace, delays):
    name = figures.step(FIGURES / "step.png", *trace, delays, STEP.shown()).name
    body = [(corner, f"{figures_of['delay_ms']:.3g} ms", overshoot_text(figures_of["overshoot"]),
             f"{figures_of['in_min_v']:.3g} V") for corner, figures_of in measured.items()]
    return "\n".join([
        "## Step response",
        "",
        f"The step bench steps the input from 5 nA to 75 nA and back at {NOMINAL_TEXT}, once at the "
        "100 Hz setting and once at the highest rated I_BIAS. The delay is the time from the input's "
        "edge to the output's half way point, the worst of both edges and both biases, and the "
        "overshoot is given in percent of the step. The lowest IN voltage must stay above the "
        "driver's compliance.",
        "",
        picture(name, f"Input and output current of the step at the 100 Hz setting at tt, {NOMINAL_TEXT}.",
                command(STEP.shown())),
        "",
        table(["Corner", "Delay to half way", "Overshoot", "Lowest IN"], body),
    ])


def noise_section(spectrum, knee_hz, values):
    name = figures.noise(FIGURES / "noise.png", *spectrum, knee_hz, NOISE.shown()).name
    body = [(place(where), figure_text(value, unit)) for row, where, value, unit in values
            if row == "noise_knee"]
    if not body:
        raise DatasheetError("the sign-off run holds no noise_knee figure")
    return "\n".join([
        "## Noise",
        "",
        "The knee is where the 1/f part of the output current noise falls to the white part, from "
        ".noise at the 100 Hz setting with a 10 nA mean input. The bench's nfet sink and load count "
        "with the cell.",
        "",
        picture(name, f"The 1/f and white parts of the output current noise at tt, {NOMINAL_TEXT}.",
                command(NOISE.shown())),
        "",
        table(["Where", "Knee"], body),
    ])


def area_section(macro, values):
    areas = [value for row, _, value, _ in values if row == "area"]
    if len(areas) != 1:
        raise DatasheetError(f"the sign-off run holds {len(areas)} area figures, one expected")
    pins = [(pin.name, pin.shapes[0][1]) for pin in macro.pins]
    run = f"KLayout's LayoutView of {GDS.as_posix()} from make gds"
    name = figures.layout(FIGURES / "layout.png", GDS, NAME, pins, run).name
    made = f"KLayout's LayoutView (klayout.lay) from `{GDS.as_posix()}`, which `make gds` writes"
    return "\n".join([
        "## Area and layout",
        "",
        f"The cell is {macro.width:g} um wide and {macro.height:g} um high, {areas[0]:.0f} um2 by "
        f"signoff's bounding box, and its LEF macro is a CLASS BLOCK of that size.",
        "",
        picture(name, "The layout in the kit's colours, with the wells, diffusion, poly, li1 to met4 and "
                "capm shown.", made),
    ])


def runs_section():
    body = [(f"`{one.name}`", f"`{one.shown()}`") for one in RUNS]
    return "\n".join([
        "## Runs",
        "",
        f"The specification table comes from `{SIGNOFF_RUN}`. The figures come from the runs below, "
        "which `make datasheet` starts after that run. They simulate the extracted netlist, and "
        "`signoff/datasheet.toml` adds the response and distortion benches to the synapse's "
        "configuration.",
        "",
        table(["Run", "Command"], body),
    ])


# MAIN

def monte_carlo(path, report):
    """The samples of the 400-run with their yield and spread, which must be those of its report."""
    point = monte_carlo_runs.operating_point()
    try:
        found = sample_file.read(path)
    except sample_file.SamplesError as error:
        raise DatasheetError(f"{error}: run {MONTE_CARLO_RUN}") from None
    if found.command != MONTE_CARLO_RUN:
        raise DatasheetError(f"{path} holds the samples of {found.command}: run {MONTE_CARLO_RUN}")
    gains = {sample.seed: sample.gain for sample in found.samples}
    count = len(gains)
    inside, _ = statistics.gain_yield(gains, count, point.gain_min, point.gain_max)
    spread = statistics.spread(gains, count)
    if not report.is_file():
        raise DatasheetError(f"{report} is missing: run {MONTE_CARLO_RUN}")
    text = report.read_text()
    for line in (f"Written by `{found.command}` on {found.date}.",
                 monte_carlo_report.yield_row(point, count, inside),
                 monte_carlo_report.spread_row("gain", spread, 4)):
        if line not in text:
            raise DatasheetError(f"{report} is not the report of the samples in {path}, which give "
                                 f"{line!r}: run {MONTE_CARLO_RUN} and commit {report}")
    return {"run": found, "point": point, "gains": gains, "inside": inside, "spread": spread}


def gather():
    """Every input of the datasheet, read and checked before anything is written."""
    verdict, version = read_report(SIGNOFF)
    table_rows = read_table(SIGNOFF / "spec" / "table.md", spec_rows(LIMITS))
    values = read_values(SIGNOFF / "spec" / "values.csv")
    if not LEF.is_file():
        raise DatasheetError(f"{LEF} is missing: run make lef and commit its output")
    macro = lef.read(LEF.read_text()).get(NAME)
    if macro is None:
        raise DatasheetError(f"{LEF} holds no MACRO {NAME}")

    tune = {}
    for corner in TUNE.corners:
        found = runs.columns(runs.folder(TUNE, corner) / "tune_corners.txt", ("bias_a", "fc_hz"))
        tune[corner] = (found["bias_a"], found["fc_hz"])

    for corner, (_, corner_hz) in tune.items():
        agree(f"tuning_low at {corner}", corner_hz[0],
              signoff_figure(values, "tuning_low", signoff_place(corner)))

    here = runs.folder(RESPONSE, "tt")
    corners_hz = runs.figures(here / "run.log", [f"fc_{which}_hz" for which, _ in RESPONSE_BIASES])
    bias = bias_parameters()
    response = {}
    for which, parameter in RESPONSE_BIASES:
        found = runs.columns(here / f"response_{which}.txt", ("frequency", "gain"))
        label = figures.amperes(bias[parameter])
        response[label] = (found["frequency"], found["gain"], corners_hz[f"fc_{which}_hz"])

    distortion = {corner: ([], []) for corner in CORNERS}
    for one in DISTORTION:
        for corner in CORNERS:
            found = runs.figures(runs.folder(one, corner) / "post.log", ["thd_pct"])
            distortion[corner][0].append(dict(one.at)["signal_hz"])
            distortion[corner][1].append(found["thd_pct"])

    same = [one for one in DISTORTION if dict(one.at)["signal_hz"] == 100]
    if len(same) != 1:
        raise DatasheetError("no distortion run at the thd row's 100 Hz")
    for corner in CORNERS:
        ours = distortion[corner][1][DISTORTION.index(same[0])]
        agree(f"thd at {corner}", ours, signoff_figure(values, "thd", signoff_place(corner, False)))

    measured = {corner: runs.figures(runs.folder(STEP, corner) / "post.log",
                                     ["delay_ms", "overshoot", "in_min_v"]) for corner in STEP.corners}
    run = raw_file.read(runs.folder(STEP, "tt") / "step_setting.raw", ["i(vsource)", "i(vout)"])
    source, output = -run["i(vsource)"], run["i(vout)"]
    delays = [(when, edge_figures["delay_s"]) for when, edge_figures in
              zip(waveform.step_edges(run["time"], source),
                  waveform.edge_figures(run["time"], source, output))]

    here = runs.folder(NOISE, "tt")
    try:
        spectrum = knee.spectra(here / "noise.raw")
    except knee.KneeError as error:
        raise DatasheetError(str(error)) from None
    knee_hz = runs.figures(here / "post.log", ["knee_hz"])["knee_hz"]
    agree("noise knee at tt", knee_hz, signoff_figure(values, "noise_knee", signoff_place("tt", False)))

    return {"verdict": verdict, "version": version, "table": table_rows, "values": values,
            "macro": macro, "bias": bias, "tune": tune, "response": response,
            "distortion": distortion, "step": (measured, (run["time"], source, output), delays),
            "noise": (spectrum, knee_hz)}


def write(found):
    ranges = operating_range()
    limits = ranges["rows"]
    FIGURES.mkdir(parents=True, exist_ok=True)
    measured, trace, delays = found["step"]
    spectrum, knee_hz = found["noise"]
    lowest = min(corner_hz[0] for _, corner_hz in found["tune"].values())
    highest = max(corner_hz[-1] for _, corner_hz in found["tune"].values())
    sections = [
        f"# Synapse datasheet\n\nWritten by {GENERATOR} from signoff's sign-off run and the runs "
        "listed at the end, together with the figures in `doc/datasheet/`. Edit the generator, not "
        "this file.\n\nThe synapse is a current-mode first-order log-domain lowpass on SKY130. The "
        "input current is sunk from IN, the output current is sourced from OUT, and one bias current "
        f"into IBIAS sets the corner frequency, from {figures.hertz(lowest)} to {figures.hertz(highest)} "
        f"over the rated bias range at {NOMINAL_TEXT}. `doc/synapse.md` describes the circuit, its "
        "devices and its layout.",
        ports_section(found["macro"], ranges, found["bias"], limits),
        range_section(ranges, found["bias"]),
        spec_section(found["table"], limits, found["verdict"], found["version"]),
        tuning_section(found["tune"], limits),
        response_section(found["response"], found["bias"]),
        distortion_section(found["distortion"], limits["thd"]["max"]),
        monte_carlo_section(found["monte_carlo"]),
        step_section(measured, trace, delays),
        noise_section(spectrum, knee_hz, found["values"]),
        area_section(found["macro"], found["values"]),
        runs_section(),
    ]
    DOCUMENT.write_text("\n\n".join(sections) + "\n")


def generate(jobs, start_runs=True):
    """0 once the synapse's datasheet is written, 1 with a message when an input or a run fails."""
    try:
        samples = monte_carlo(MONTE_CARLO, MONTE_CARLO_REPORT)
        if start_runs:
            for one in RUNS:
                seconds = runs.run(one, jobs)
                print(f"{one.name}: {seconds:.0f} s")
        start = time.monotonic()
        write({**gather(), "monte_carlo": samples})
    except (DatasheetError, waveform.BenchError, raw_file.RawError, lef.LefError, monte_carlo_runs.MonteCarloError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{DOCUMENT} and {FIGURES}/ written in {time.monotonic() - start:.0f} s")
    return 0
