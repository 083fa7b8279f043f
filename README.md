# ELBIN

ELBIN designs analog blocks on SKY130 for a neuromorphic sensor group. The first block is a tunable log-domain leaky-integrator synapse, a current-mode first-order lowpass after the bulk PMOS cell of Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS" (Section IV-E). Hundreds of copies are tiled as slow adaptation filters, so the cell must be small, draw well under 100 nA and keep working while the supply sags to 1.5 V. Its layout is drawn from our own klayout.db primitives, which also draw the nfet_01v8 and the nfet mirror that the neuron and the bias generator of the second release need. The second release's leaky integrate-and-fire neuron is drawn in xschem and judged on its schematic (`doc/neuron.md`); its layout comes next.

## Results

The synapse is drawn, DRC and LVS clean, and judged on its extracted netlist at tt, ss and ff and 0, 27 and 70 C. In `signoff run signoff/synapse.toml` of 2026-12-23 on the cell revised for tiling (commit 42e6818), which ended in SIGNOFF PASS, the corner tunes from 2.40 Hz or less to 799 Hz or more over the rated bias of 120 pA to 53 nA, the sizing model predicts it within a ratio of 1.07, and it shifts by 0.96% at most as the mean input goes from 5 nA to 50 nA. Over 40 mismatch samples the corner's sigma is 0.047 of its mean, and at fixed bias it moves by 5.8% at most as VDD rises from 1.5 V to 1.95 V. THD at the 100 Hz setting is 1.10% at worst, the cell draws 32.3 nA at most with 10 nA in, IN stays at 0.205 V or more with 75 nA sunk, and the cell covers 1745 um2. The stretch row `in_headroom_1v4` is missed at 0.104 V, the price of the longer follower (see `doc/synapse.md`). `doc/datasheet.md` gives the ports, the rows and the curves.

Three words of the flow have a fixed meaning:

- A stretch row of the specification is printed for information and gates nothing.
- A pending row in `signoff/pending` names an item that is not met yet, with its reason. Signoff still runs and prints it, and ends in SIGNOFF OPEN instead of FAIL while every failure is pending.
- A planted fault is a deliberate bug kept as a patch in `tests/faults/`, which signoff applies to a copy of the project to show that a check catches it.

## Set-up

On a fresh machine two commands do all the set-up:

```
make        # Python environment, every view, the three signoff runs, the 400-seed Monte Carlo and the datasheet
make test   # the build, pytest, our own checks, the signoff runs, the 40-seed Monte Carlo and the open items
```

`.ci/run` runs `make` and then `make test` after checking that the machine's tools are present. It installs python3-venv with apt where python3 cannot make an environment. The project needs these tools on PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| xschem | netlists the synapse's schematic and testbench with the kit's xschemrc |
| OpenVAF | compiles the synapse's Verilog-A view for ngspice |
| Python 3.11 with `venv` | the generators, the tests and the sizing code |

The SKY130 kit must be under `$PDK_ROOT/sky130A`. The Python packages in `requirements.txt` (numpy, scipy, pytest, spicelib, klayout, matplotlib and pillow) are installed from PyPI into `build/venv`.

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Flow

| Command | Result |
|---|---|
| `make` | every view, the signoff runs of the primitives, the synapse and the neuron, the input check, the 400-seed Monte Carlo and the datasheet |
| `make test` | the build, pytest, our layout and input checks, the sizing and chosen-point checks, the signoff runs (the neuron's is reused from `make` unless an input changed), the Verilog-A check, the 40-seed Monte Carlo and the pending list |
| `make gds` | GDS of every test cell and the synapse in `build/gds` |
| `make lef` | `build/lef/synapse.lef`, which must equal the committed `lef/synapse.lef` |
| `make datasheet` | `doc/datasheet.md` and its figures from the sign-off run, its own `signoff sim` runs and the 400-seed Monte Carlo |
| `make netlist` | xschem netlists of the synapse, the neuron and their testbenches in `build/xschem` |
| `signoff run signoff/primitives.toml` | DRC, LVS, extraction, benches and planted faults of the 104 primitive test cells, pfet and nfet |
| `signoff run signoff/synapse.toml` | the synapse's DRC, LVS, extraction, LEF, the specification's rows on the extracted cell and its planted faults |
| `signoff run signoff/neuron.toml` | the neuron's rows on its schematic and its planted faults; the layout items stay pending |
| `python -m elbin.neuron.sizing` | the neuron's attenuator sizing study, `doc/neuron_sizing.md` |
| `make input-check` | fails when a bench run of the synapse's sign-off put more than 1% off its stated input current into IN |
| `make layout-check` | our check of guard rings, quad dummies and VPP taps in the built GDS (see `doc/primitives.md`) |
| `make sizing` | device tables in `elbin/sizing/tables` and the report `doc/sizing_results.md` |
| `make sizing-search` | the chosen point `elbin/sizing/chosen.toml`, its figures and the report `doc/sizing_search.md` |
| `make chosen-check` | the chosen point re-evaluated, failing if its committed figures change |
| `make chosen-tables` | device tables of the chosen point, which the tune bench's prediction reads |
| `make model` | the behavioural model's THD figures (see `doc/model.md`) |
| `make veriloga` | the Verilog-A view compiled by OpenVAF and its model cards |
| `make veriloga-check` | the view beside the extracted cell at tt and 27 C, within 10% in corner and one point in THD |
| `make bench-params` | `benches/synapse/synapse_bias.spice` from the chosen sizing files |
| `make monte-carlo N=40` | global and mismatch Monte Carlo of the extracted synapse, failing below a gain yield of 95% (see `doc/monte_carlo.md`) |
| `make monte-carlo N=400` | the same with 400 seeds, writing `doc/monte_carlo.md` and the samples that `make datasheet` reads |
| `make random-draw SEED=N COUNT=40` | a score of the primitive generators on random legal parameters, never a gate |

The benches sink IN through an nfet_01v8 mirror, whose output sits at the IN voltage and so sinks a few percent off its reference. Each bench therefore trims the reference until the stated current flows into IN, and prints the current it measured beside the stated one. `make sizing-search` and `make random-draw` run by hand. `make datasheet` and `make monte-carlo N=400` run in `make`, not in `make test`.

## Run times

Each time was measured with `time taskset -c CORES COMMAND` on the cores that the table gives, of the 8-core development machine. The first two rows come from one run of `.ci/run` at commit 1d32a99, with the neuron's sign-off on its schematic, which `time` inside the script split into `make` and `make test`. At commit 07cb453, before the neuron, it took 13 min 14 s, at commit ce198ec, on the revised synapse alone, 13 min 3 s, and before the revision, at commit fa5e8c8, 18 min 49 s.

| Command | Cores | Time | Date |
|---|---|---|---|
| `bash .ci/run` in a clean clone with an empty HOME (`make` and `make test`) | 2 | 17 min 50 s (7 min 14 s of `make test`) | 2026-12-23 |
| `make` in a clean clone with an empty HOME | 2 | 10 min 34 s | 2026-12-23 |
| `signoff run signoff/primitives.toml` | 2 | 48 s | 2026-12-23 |
| `signoff run signoff/synapse.toml` | 2 | 2 min 29 s | 2026-12-23 |
| `make sizing-search SEARCH_JOBS=6` | 6 | 12 min 40 s | 2026-12-23 |
| `make chosen-check` | 2 | 43 s | 2026-12-23 |
| `make veriloga-check` after `make test` | 2 | 9.6 s | 2026-12-23 |
| `make monte-carlo N=40` | 2 | 3 min 15 s | 2026-12-23 |
| `make monte-carlo N=400` | 2 | 3 min 32 s | 2026-12-23 |
| `make datasheet`, its sign-off run included | 2 | 5 min 38 s | 2026-12-23 |
| `make random-draw SEED=20261222 COUNT=40` | 2 | 21 s | 2026-12-23 |

Built files go to `build/`, which is not committed.

## Repository

| Folder | Contents |
|---|---|
| `elbin/` | Python package: `tech.py` (layers and rule values read from the kit), `primitives/`, `cells.py` (the primitive test cells), `check/` (deck, schematic and layout checks, sources at the synapse's IN, input currents of the bench runs, extracted resistor and pnp against hand calculations), `sim/` (what the benches and post scripts of every block share: the ngspice runner and table reader `ngspice.py`, the raw file reader `raw_file.py` and the harmonic distortion `fourier.py`), `sizing/` (the synapse's sizing), `post/` (the post scripts of the synapse's benches), `layout/` (the synapse's layout), `random_draw.py` (the random-draw score), `model/` (the behavioural model of Eq. 15 and the Verilog-A view's cards), `monte_carlo/` (global and mismatch Monte Carlo), `lef.py` (the LEF writer), `datasheet/` (the datasheet's generator, run for one block with `--block`, and the synapse's datasheet in `synapse.py`) |
| `lef/` | the synapse's LEF, written by `make lef` |
| `cells/` | hand-written SPICE schematics of the primitive test cells, the sweep table `sweep.tsv` and the schematics that `python -m elbin.sweep` writes from it |
| `xschem/` | schematic, symbol and AC testbench of the synapse |
| `veriloga/` | the synapse's Verilog-A view, compiled by OpenVAF in the build |
| `benches/` | ngspice decks grouped by block, with the options file `options.spice` that every deck includes and the primitives' benches beside it. `benches/synapse/` holds the synapse's benches and their includes: `corner.spice` (corner from one AC sweep), `corner_search.spice` (I_BIAS for a target corner), `input_trim.spice` (the sink trimmed to the stated input), `step_run.spice` and the generated `synapse_bias.spice` |
| `signoff/` | configurations, locked limits, pending list, and the crossing configurations run by hand (`crossings.toml`, `primitives_crossings.toml`) |
| `doc/` | the datasheet and its figures, the design review table `design_review.rst`, the sizing study and its report, short reports |
| `tests/` | pytest, `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` |
| `.ci/` | `run`, the CI script, which checks the machine's tools, installs what is missing and runs `make` and `make test` |
