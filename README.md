# ELBIN

ELBIN designs analog blocks on SKY130 for a neuromorphic sensor group. The first block is a tunable log-domain leaky-integrator synapse, a current-mode first-order lowpass after the bulk PMOS cell of Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS" (Section IV-E). Hundreds of copies are tiled as slow adaptation filters, so the cell must be small, draw well under 100 nA and keep working while the supply sags to 1.5 V. Its layout is drawn from our own klayout.db primitives.

## Set-up

On a fresh machine two commands do all the set-up:

```
make        # Python environment, GDS of every cell, then the signoff runs and the datasheet
make test   # the same build, pytest, our layout check, one signoff run of each configuration and the open items
```

`.ci/run` calls `make test` after checking that the machine's tools are present. It installs python3-venv with apt where python3 cannot make an environment. The project needs these tools on PATH:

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
| `make` | Python environment, GDS of every test cell, the synapse's LEF, the Verilog-A view, `signoff run` of `signoff/primitives.toml` and `signoff/synapse.toml`, then `make datasheet` |
| `make test` | the same build, pytest, our layout check, `make sizing`, `make chosen-check` and `make chosen-tables` with checks that the committed tables and the chosen point's figures come out unchanged, both signoff runs, `make veriloga-check`, `make monte-carlo N=40` and the pending list. In a clean clone with an empty HOME `.ci/run` took 10 min 39 s on two cores on 2026-12-23 as measured by `time taskset -c 0,1 bash .ci/run` |
| `make gds` | GDS of every test cell in `build/gds` |
| `make lef` | `build/lef/synapse.lef` from the built GDS, which must equal the committed `lef/synapse.lef` (signoff's rebuilt check, see `doc/synapse.md`) |
| `make datasheet` | the whole sign-off run of the synapse, then `doc/datasheet.md` and its figures in `doc/datasheet/` from its table, from `signoff sim` runs of `signoff/datasheet.toml` on the extracted cell and from the samples of `make monte-carlo N=400`, which must have run first and whose report `doc/monte_carlo.md` must be committed with them; without them it fails before its runs and names that command. It runs by hand, not in `make test`, and took 5 min 38 s on two cores on 2026-12-23, the sign-off run included, as measured by `time taskset -c 6,7 make datasheet` |
| `make netlist` | xschem netlists of the synapse and its AC testbench in `build/xschem`, the cell as `.subckt synapse` (see `doc/synapse.md`) |
| `signoff run signoff/primitives.toml` | DRC, LVS, extraction, the match and table_point benches and the planted faults of the 85 primitive test cells (25 with hand-written schematics, 60 swept from `cells/sweep.tsv`), 30 s on two cores on 2026-12-23 as measured by `time taskset -c 0,1 signoff run signoff/primitives.toml` |
| `signoff run signoff/synapse.toml` | the synapse's DRC, LVS, extraction, LEF and rebuilt LEF, the specification's rows on the extracted cell with the benches of `benches/` (see `doc/synapse.md`) and its planted faults, 3 min 11 s on two cores on 2026-12-23 as measured by `time taskset -c 2,3 signoff run signoff/synapse.toml` |
| `make layout-check` | our layout check of the built GDS (see `doc/primitives.md`): a p-tap guard ring on VSS around every well, diffusion and tap, a shorted dummy of the unit gates' length and spacing at each end of every quad row, and an n-tap ring on VPP around the p-diffusion of an n-well of its own, on the 21 guard, island and quad test cells, hand-written and swept |
| `make sizing` | device tables in `elbin/sizing/tables` and the sizing report `doc/sizing_results.md`, from ngspice runs at every corner (the method is in `doc/sizing.md`). `make test` runs it and fails if the committed files change |
| `make sizing-search` | the search over the synapse's sizes and rated bias range, writing the chosen point `elbin/sizing/chosen.toml`, its figures `elbin/sizing/chosen_figures.csv` and the report `doc/sizing_search.md` (see `doc/sizing.md`). It runs by hand, not in `make test`, and took 14 min 34 s on four cores in a clean clone on 2026-12-23 as measured by `time taskset -c 2-5 make sizing-search` |
| `make chosen-check` | the chosen point alone re-evaluated at every corner, temperature and supply, failing if its committed figures change (43 s on two cores on 2026-12-23 as measured by `time taskset -c 0,1 make chosen-check`) |
| `make chosen-tables` | device tables of the chosen sizing point in `elbin/sizing/tables/chosen`, which the tune bench's prediction reads |
| `make model` | the paper's THD figures for Eq. 8 and Eq. 15 recomputed by the behavioural model, and its THD for the chosen point at tt, ss and ff and 27 C (see `doc/model.md`) |
| `make veriloga` | the Verilog-A view compiled by OpenVAF into `build/veriloga/synapse.osdi`, and its model cards at tt, ss and ff and 0, 27 and 70 C in `build/veriloga/synapse_models.spice` |
| `make veriloga-check` | the view beside the extracted cell at tt and 27 C, failing when a corner lies more than 10% or the THD more than one point from the cell's. `make test` runs it, and it took 9.6 s on two cores in a clean clone after `make test` on 2026-12-23 as measured by `time taskset -c 4,5 make veriloga-check` |
| `make bench-params` | `benches/synapse_bias.spice`, the rated I_BIAS range, the 100 Hz setting at tt, 27 C and 1.5 V, and the size of the input sink, from the chosen sizing files. A test fails when the committed file differs |
| `make monte-carlo N=40` | global and mismatch Monte Carlo of the extracted synapse, seeds 1 to N at 1.5 V and 27 C on two workers, with the gain yield in the window 0.7 to 1.4, the spread of the corner and the worst seeds (see `doc/monte_carlo.md`). It fails below a yield of 95% or where a sample disagrees with its second route. Each run leaves its samples, one line a seed, in `build/monte-carlo/N/samples.csv`. `make test` runs 40 seeds, 3 min 15 s on two cores on 2026-12-23 as measured by `time taskset -c 6,7 make monte-carlo N=40` |
| `make monte-carlo N=400` | the same by hand, which also writes `doc/monte_carlo.md` and the samples that `make datasheet` reads: 3 min 32 s on two cores on 2026-12-23 as measured by `time taskset -c 6,7 make monte-carlo N=400` |
| `make random-draw SEED=N COUNT=40` | COUNT cells with random legal parameters, the seven swept kinds in turn, built in `build/random-draw/N` and judged by signoff's DRC, LVS and extraction. It prints how many are clean and the first reasons of each failing cell. This is a score, run by hand and not by `make test` or CI. A run of 40 cells took 21 s on two cores on 2026-12-23 as measured by `time taskset -c 4,5 make random-draw SEED=20261222 COUNT=40` |

Built files go to `build/`, which is not committed.

## Repository

| Folder | Contents |
|---|---|
| `elbin/` | Python package: `tech.py` (layers and rule values read from the kit), `primitives/`, `cells.py` (the primitive test cells), `check/` (deck, schematic and layout checks, sources at the synapse's IN, extracted resistor and pnp against hand calculations), `sizing/`, `post/` (the post scripts of the synapse's benches), `layout/` (the synapse's layout), `random_draw.py` (the random-draw score), `model/` (the behavioural model of Eq. 15 and the Verilog-A view's cards), `monte_carlo/` (global and mismatch Monte Carlo), `lef.py` (the LEF writer), `datasheet/` (the datasheet's generator) |
| `lef/` | the synapse's LEF, written by `make lef` |
| `cells/` | hand-written SPICE schematics of the primitive test cells, the sweep table `sweep.tsv` and the schematics that `python -m elbin.sweep` writes from it |
| `xschem/` | schematic, symbol and AC testbench of the synapse |
| `veriloga/` | the synapse's Verilog-A view, compiled by OpenVAF in the build |
| `benches/` | ngspice decks, the common options file and the includes of the synapse's benches: `corner.spice` (corner from one AC sweep), `corner_search.spice` (I_BIAS for a target corner) and the generated `synapse_bias.spice` |
| `signoff/` | configurations, locked limits, pending list, and the crossing configurations run by hand (`crossings.toml`, `primitives_crossings.toml`) |
| `doc/` | the datasheet and its figures, the design review table `design_review.rst`, the sizing study and its report, short reports |
| `tests/` | pytest, `cases/` for inputs we write, `fixtures/` for files taken from elsewhere, `faults/` |
