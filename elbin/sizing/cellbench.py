from pathlib import Path

import numpy as np

from elbin.sim import ngspice
from elbin.sizing import analysis, spice
from elbin.sizing.devices import INPUT_MEAN, VDD
from elbin.sizing.predict import ARRANGEMENTS

CELL = Path(__file__).resolve().parent / "synapse_candidate.spice"
BIASES = (2e-11, 5e-11, 1e-10, 2e-10, 5e-10, 1e-9, 2e-9, 5e-9, 1e-8, 2e-8, 5e-8)   # I_BIAS, A
BASIC_INPUTS = (5e-9, 1e-8, 5e-8)
BASIC_WELLS = {"tied": "in", "vdd": "vdd"}
SINK = "sky130_fd_pr__nfet_01v8 W=4 L=2"
AC_SWEEP = dict(per_decade=20, f_start="1e-5", f_stop="1e7")


def _bench(tag, cell_line, input_current, waveform="ac 1"):
    """The nfet sink into IN, fed by the bench's source, and the nfet load on OUT of one cell."""
    return [
        f"* BENCH {tag.upper()}",
        cell_line,
        f"Isrc_{tag} vdd_{tag} nin_{tag} dc {input_current:g} {waveform}",
        f"XNa_{tag} nin_{tag} nin_{tag} 0 0 {SINK}",
        f"XNb_{tag} nd_{tag} nin_{tag} 0 0 {SINK}",
        f"Vin_{tag} in_{tag} nd_{tag} 0",
        f"Vout_{tag} out_{tag} no_{tag} 0",
        f"XNc_{tag} no_{tag} no_{tag} 0 0 {SINK}",
    ]


def _vectors(tags, op_nodes):
    op = []
    for tag in tags:
        op += [f"v(in_{tag})"] + [f"v(x{tag}.{node})" for node in op_nodes] + [f"i(vin_{tag})", f"i(vout_{tag})"]
    lets = [f"let gain_{tag} = mag(i(vout_{tag})/i(vin_{tag}))" for tag in tags]
    return " ".join(op), "\n    ".join(lets), " ".join(f"gain_{tag}" for tag in tags)


def tune_deck(models, temps, biases=BIASES, arrangements=tuple(ARRANGEMENTS), cap=2e-12):
    lines = []
    for tag in arrangements:
        setup = ARRANGEMENTS[tag]
        well = f"vpp_{tag}" if setup.resistor_body == "vpp" else f"vdd_{tag}"
        lines += [f"Vdd_{tag} vdd_{tag} 0 {VDD:g}", f"Vpp_{tag} vpp_{tag} 0 {setup.vpp:g}",
                  f"Ib_{tag} ibias_{tag} 0 {biases[0]:g}"]
        cell = (f"X{tag} vdd_{tag} vpp_{tag} 0 in_{tag} out_{tag} ibias_{tag} {well} "
                f"synapse_candidate cap={cap:g}")
        lines += _bench(tag, cell, INPUT_MEAN) + [""]
    op_vectors, lets, gains = _vectors(arrangements, ("v1", "v0"))
    text = spice.render("cell.spice", models=models, cell=CELL.as_posix(), benches="\n".join(lines),
                        temps=" ".join(str(t) for t in temps),
                        points=" ".join(f"{bias:g}" for bias in biases),
                        alters="\n    ".join(f"alter Ib_{tag} dc=$point" for tag in arrangements),
                        op_vectors=op_vectors, gain_lets=lets, gain_vectors=gains, **AC_SWEEP)
    return text, _outputs(temps, biases)


def basic_deck(models, temps, inputs=BASIC_INPUTS, wells=tuple(BASIC_WELLS), cap=2e-12):
    lines = []
    for tag in wells:
        well = f"in_{tag}" if BASIC_WELLS[tag] == "in" else f"vdd_{tag}"
        lines += [f"Vdd_{tag} vdd_{tag} 0 {VDD:g}"]
        cell = f"X{tag} vdd_{tag} 0 in_{tag} out_{tag} {well} basic_candidate cap={cap:g}"
        lines += _bench(tag, cell, inputs[0]) + [""]
    op_vectors, lets, gains = _vectors(wells, ("v0",))
    text = spice.render("cell.spice", models=models, cell=CELL.as_posix(), benches="\n".join(lines),
                        temps=" ".join(str(t) for t in temps),
                        points=" ".join(f"{value:g}" for value in inputs),
                        alters="\n    ".join(f"alter Isrc_{tag} dc=$point" for tag in wells),
                        op_vectors=op_vectors, gain_lets=lets, gain_vectors=gains, **AC_SWEEP)
    return text, _outputs(temps, inputs)


TRANSIENT = dict(frequency=100.0, modulation=0.5, periods=12, analysed=8, step=5e-6)


def transient_deck(models, settings, arrangement="island", cap=2e-12):
    """Sinusoidal input at the corner, one (temperature, I_BIAS) setting after another."""
    setup = ARRANGEMENTS[arrangement]
    tag = arrangement
    well = f"vpp_{tag}" if setup.resistor_body == "vpp" else f"vdd_{tag}"
    amplitude = TRANSIENT["modulation"] * INPUT_MEAN
    lines = [f"Vdd_{tag} vdd_{tag} 0 {VDD:g}", f"Vpp_{tag} vpp_{tag} 0 {setup.vpp:g}",
             f"Ib_{tag} ibias_{tag} 0 {settings[0][1]:.6g}"]
    cell = (f"X{tag} vdd_{tag} vpp_{tag} 0 in_{tag} out_{tag} ibias_{tag} {well} "
            f"synapse_candidate cap={cap:g}")
    waveform = f"sin({INPUT_MEAN:g} {amplitude:g} {TRANSIENT['frequency']:g})"
    lines += _bench(tag, cell, INPUT_MEAN, waveform)
    stop = TRANSIENT["periods"] / TRANSIENT["frequency"]
    step = TRANSIENT["step"]
    runs = []
    for temp, bias in settings:
        runs += [f"option temp={temp}", f"alter Ib_{tag} dc={bias:.6g}",
                 f"tran {step:g} {stop:g} 0 {step:g}",
                 f"linearize i(vin_{tag}) i(vout_{tag})",
                 f"wrdata tran_{temp}.txt i(vin_{tag}) i(vout_{tag})", ""]
    text = spice.render("transient.spice", models=models, cell=CELL.as_posix(),
                        benches="\n".join(lines), runs="\n".join(runs))
    return text, [f"tran_{temp}.txt" for temp, _ in settings]


def read_transient(path, tag="island"):
    """Input and output current over the analysed whole periods of a transient run."""
    table = ngspice.read_table(path)
    time = np.array(ngspice.column(table, "time", path))
    period = 1 / TRANSIENT["frequency"]
    per_period = round(period / TRANSIENT["step"])
    start = (TRANSIENT["periods"] - TRANSIENT["analysed"]) * per_period
    count = TRANSIENT["analysed"] * per_period
    if len(time) < start + count:
        raise analysis.AnalysisError(f"{path}: {len(time)} samples, {start + count} needed")
    if abs(time[start] - start * TRANSIENT["step"]) > TRANSIENT["step"] / 100:
        raise analysis.AnalysisError(f"{path}: samples are not on the {TRANSIENT['step']:g} s grid")
    current_in = np.array(ngspice.column(table, f"i(vin_{tag})", path))[start:start + count]
    current_out = np.array(ngspice.column(table, f"i(vout_{tag})", path))[start:start + count]
    return current_in, current_out


def _outputs(temps, points):
    return [f"{kind}_{t}_{point:g}.txt" for t in temps for point in points for kind in ("op", "ac")]


def read_cell_runs(folder, temps, points, tags):
    """Operating point and corner frequency of each tagged cell at each temperature and point."""
    folder = Path(folder)
    results = {}
    for t in temps:
        for point in points:
            op_path = folder / f"op_{t}_{point:g}.txt"
            op = ngspice.read_table(op_path)
            ac_path = folder / f"ac_{t}_{point:g}.txt"
            ac = ngspice.read_table(ac_path)
            frequency = ngspice.column(ac, "frequency", ac_path)
            for tag in tags:
                gain = ngspice.column(ac, f"gain_{tag}", ac_path)
                try:
                    fc = analysis.corner_frequency(frequency, gain)
                except analysis.AnalysisError as error:
                    raise analysis.AnalysisError(f"{ac_path} {tag}: {error}") from error
                values = {name.split("(")[1].rstrip(")").replace(f"x{tag}.", "").replace(f"_{tag}", ""): column[0]
                          for name, column in op.items() if f"_{tag})" in name or f"(x{tag}." in name}
                results[(tag, t, point)] = dict(values, fc=fc, gain=gain[0])
    return results
