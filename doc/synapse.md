# Synapse cell

The synapse is a current-mode first-order log-domain lowpass after Fig. 7 of Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS" (Section IV-E). The quad M_IN and M_OUT compresses the input current and expands it again, and M_R, whose gate sits on IN while the follower M_F holds its source one level shift above, charges the MiM capacitor C at V0. M_F and M_R share an n-well island on VPP, and the mirror M_BR and M_B feeds the follower from IBIAS, so one bias current sets the corner frequency.

## Ports

| Port | Direction | Function | Range |
|---|---|---|---|
| VDD | supply | positive supply, n-well of the quad and the bias mirror, bottom plate of C | 1.5 V to 1.95 V |
| VPP | supply | n-well of the island that holds M_F and M_R, draws leakage only | VDD - 0.5 V, rising with VDD or before it and following it |
| VSS | supply | ground and drain of the follower | 0 V |
| IN | input | input current, sunk by the driver's nfet | 2.5 nA to 75 nA, with IN at 0.15 V or more |
| OUT | output | output current, sourced into the next stage | follows the input current |
| IBIAS | input | follower bias reference, sunk by the bias generator | 120 pA to 53 nA |

The rated range of IBIAS is `lowest_a` to `highest_a` in `elbin/sizing/chosen.toml`.

## Devices

The sizes come from `elbin/sizing/chosen.toml`, which `make sizing-search` writes. Each transistor is a number of fingers of one width, and C is a number of square cap_mim_m3_1 units.

| Device | Type | Drain, gate, source, body | Finger W (um) | L (um) | Fingers |
|---|---|---|---|---|---|
| M_IN | pfet_01v8 | IN, V1, VDD, VDD | 10 | 1 | 16 |
| M_OUT | pfet_01v8 | OUT, V0, VDD, VDD | 10 | 1 | 16 |
| M_F | pfet_01v8_lvt | VSS, IN, V1, VPP | 20 | 4 | 4 |
| M_R | pfet_01v8_lvt | V0, IN, V1, VPP | 3 | 18 | 1 |
| M_BR | pfet_01v8 | IBIAS, IBIAS, VDD, VDD | 2 | 4 | 2 |
| M_B | pfet_01v8 | V1, IBIAS, VDD, VDD | 2 | 4 | 2 |

| Device | Type | Top plate, bottom plate | Unit (um) | Units |
|---|---|---|---|---|
| C | cap_mim_m3_1 | V0, VDD | 10 x 10 | 10 |

The ten units of C come to 2.06 pF nominal from the kit's area and edge terms (`elbin.sizing.candidate.mim_capacitance`). The quad's 16 fingers a device are the four units of four fingers that the layout interleaves, and k_B = 1 gives M_B as many fingers as M_BR. The follower is 4 um long and M_R 18 um long for the rows of the revision for tiling (see below).

## Schematic and netlist

`xschem/synapse.sch` draws the cell with the kit's symbols, and `xschem/synapse.sym` gives it the six ports in the order VDD VPP VSS IN OUT IBIAS. The kit's fet symbols write W as the width of all nf fingers and repeat the device by mult, so every transistor has nf = 1, W the finger width and mult the finger count. This gives the same devices as the sizing search's netlist, which writes each device as one finger with the kit's m.

`make netlist` runs xschem in batch mode with the kit's xschemrc from the `xschem/` folder, because xschem finds a symbol of ours from the folder it runs in:

    cd xschem && xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o ../build/xschem --tcl 'set top_is_subckt 1' -N synapse.spice synapse.sch

With `top_is_subckt` set, `build/xschem/synapse.spice` holds the cell as `.subckt synapse VDD VPP VSS IN OUT IBIAS`, with the port order taken from the symbol. It is the cell's schematic for signoff's LVS and schematic-level benches, and it loads in ngspice after the kit's `.lib` line. `tests/test_synapse_netlist.py` fails when the port order or any device's type, nets, finger width, length or finger count departs from the chosen sizing file, and when the netlist is missing. The transistors carry the junction areas and perimeters of the kit's symbol template, AD = AS = 0.29 W and PD = PS = 2 (W + 0.29) a finger, which are larger than the junctions the primitives draw and that the sizing search simulates. Leakage into V1 and the drain capacitances are therefore somewhat higher on the schematic than in the search.

## Layout

`elbin/layout/synapse.py` draws the cell from our primitives with the sizes of `elbin/sizing/chosen.toml`, and `make gds` writes it to `build/gds/synapse.gds` beside the test cells. The floorplan has two wells side by side under one p-tap guard ring on VSS, which is the cell's only substrate tap.

- The VDD n-well on the right holds the quad, with the bias mirror below it. The mirror is flipped, so its output faces the V1 line on the left and its diode faces the right. One n-tap ring on VDD encloses both.
- The VPP island on the left holds the follower, with M_R standing on it. A met1 line on the left of the two joins their gate rails (IN) and one on the right their source rails (V1). The island has its own n-tap ring on VPP.
- The follower and M_R have no end dummies, because the dummies of a 4 um and an 18 um gate would cost 8.6 um and 37 um of row. The two set the corner together, so their edges matter. A schematic-level run of the revision's review with the kit's length-of-diffusion terms for the drawn rows (its deck d5, design review T4) put the corner 2.6% above the run without them, and 5.8% above it with dummies drawn. Extraction leaves those terms at zero, so signoff does not see the offset. It is the same in every cell, so the bias takes it up and the spread does not change. The quad's and the mirror's rows keep their dummies.
- The MiM array of two rows of five units lies over both wells. Its bottom rail lies over the lower side of the VDD ring and is joined to it by a via stack. M_R's drain and the top of the GB line each rise to met4 above the array, clear of the bottom plate by capm.2b_a, and drop onto the array's top rail, since all met4 over the array is V0. Each drop is widened until its edges lie m4.5ab or more from the gaps between the array's column straps, which Magic's met4.5a halo check would flag.

V1 runs on met2 under the quad from the island's V1 line to the quad's GA line, which is carried down to it on met1, and the mirror's output joins it there. IN runs on met2 from the follower's gate rail to the DA line. VDD leaves the quad's source rail to the right on met2 over the VDD ring, OUT leaves the DB line and IBIAS the mirror's gate rail to the right. VSS runs down from the follower's drain on met2 to the lower side of the guard ring. Wires between blocks use li, met1 and met2, and met3 and met4 carry only the capacitor's own connections and the two V0 drops.

| Size | Value |
|---|---|
| width | 55.58 um |
| height | 31.39 um |
| area | 1745 um2 |

The array's ten units set the width, so M_R grew from W 2 um L 12 um to W 3 um L 18 um in the search at no cost in area. `python -m elbin.layout.synapse` also draws `synapse_nodiode`, the cell without M_BR whose IBIAS pin is M_B's gate line, for the tile (design review S2). Only the full cell is signed off.

Every port is labelled once in the top cell, on a pin that reaches the cell's edge. Pins on the left and right edges lie at different heights, so two cells placed side by side join no nets. Heights are measured from the lower edge.

| Port | Metal | Edge | Height (um) |
|---|---|---|---|
| VSS | met1 | bottom, under the guard ring | 0 to 0.425 |
| IBIAS | met2 | right | 5.205 to 5.465 |
| OUT | met2 | right | 11.995 to 12.255 |
| VPP | met2 | left | 16.14 to 16.4 |
| VDD | met2 | right | 17.63 to 17.89 |
| IN | met2 | left | 24.205 to 24.465 |

In a 4x4 tile the cells of one row abut, so each cell's IN faces its left neighbour's right edge, where no pin lies at IN's height, and each OUT faces a left edge with no pin at its height. IN and OUT of the inner cells still need channels or met5 to reach the tile's edge, which is the tile's work.

`tests/test_synapse_layout.py` checks that every vertex is on the grid, that each port is labelled once on metal that reaches the edge, that the guard ring encloses every diffusion and is the only p-tap, that each of the two wells has one closed n-tap ring and the lvt devices have the island to themselves, and that the gates over diffusion are, by W and L, the schematic's fingers and two dummies in each row of the quad and the mirror. It also checks that the tile's cell lacks M_BR's two fingers alone and keeps its pins on its edges, and the widening of the V0 drops against the column gaps.

The cell passes DRC in the kit's KLayout deck and in Magic's full rules, LVS with device sizes and pins, and extraction (`taskset -c 2,3 signoff run signoff/synapse.toml --only drc,lvs,pex`). Magic finds 474.9 fF of wiring capacitance.

## Extracted cell

`signoff run signoff/synapse.toml` on 2026-12-23 judged every row of the revised cell (chosen point `q10x1f4_rl3x18vpp_fl20x4f4_c10x10_k1`) on the netlist that Magic extracts from the layout and ended in SIGNOFF PASS, with DRC, LVS and extraction clean and the planted faults caught. The schematic column comes from `signoff sim signoff/synapse.toml tune state gain thd floor supply headroom noise spread sag -j 4 --schematic` on the same day.

| Row | Extracted, worst | Schematic, worst | Limit | Where (extracted) |
|---|---|---|---|---|
| tuning_low | 2.40 Hz | 2.57 Hz | at most 20 Hz | ff, 0 C, 1.5 V |
| tuning_high | 799 Hz | 852 Hz | at least 500 Hz | ss, 70 C, 1.95 V |
| prediction | 1.067 | 1.083 | at most 1.5 | ff, 0 C |
| state_shift | 0.96% | 1.03% | at most 10% | ss, 70 C |
| gain | 0.997 | 0.997 | 0.7 to 1.4 | ss, 0 C, 1.5 V |
| gain_yield | 1 (40 of 40) | 1 | at least 0.95 | every point |
| thd | 1.10% | 1.15% | at most 5% | ss, 0 C |
| lowest_corner | 2.40 Hz | 2.57 Hz | at most 5 Hz | ff, 0 C |
| lowest_corner_gain | 0.987 | 0.987 | at least 0.8 | ss, 70 C |
| supply_current | 32.3 nA | 31.5 nA | at most 100 nA | ss, 70 C |
| in_headroom | 0.205 V | 0.205 V | at least 0.15 V | ss, 0 C |
| corner_spread | 0.0466 | 0.0504 | at most 0.08 | tt, 27 C, 40 samples |
| supply_shift | 5.83% | 5.83% | at most 10% | ss, 0 C |
| supply_shift_1v4 (stretch) | 7.16% | 7.16% | at most 10% | ss, 0 C, 1.4 V |
| in_headroom_1v4 (stretch) | 0.104 V, missed | 0.104 V, missed | at least 0.15 V | ss, 0 C, 1.4 V |
| area (stretch) | 1745 um2 | | at most 2500 um2 | |
| noise_knee (stretch) | 17.8 Hz | 16.5 Hz | none | tt, 27 C |

Every other stretch row at 1.4 V is met on both. The corners at the ends of the rated range fall by about 6% on the extracted cell, because it carries wiring and plate capacitance at V0 that the schematic lacks, and the predictor, which knows only C, the gate of M_OUT and the drain of M_R, reads correspondingly higher. The revised M_R has no end dummies, so the extracted cell no longer carries V0's junction twice (design review F3), and the gain at the lowest bias at ss and 70 C is 0.987 on both netlists. The noise knee rose from 11.8 Hz on the first cell to 17.8 Hz. The row has no limit, its figure is that of the cell with the bench's nfet sink (design review F7), and the rise was not traced.

### Input currents of the benches

The sink mirror's output sits at the IN voltage while its reference sits one gate-source voltage above VSS, so a "10 nA" reference put 10.6 nA to 11.3 nA into IN at the 100 Hz setting. Every bench that states an input current now trims the reference with `benches/synapse/input_trim.spice` before each operating point, four secant steps on the ratio, and stops if the sink is still more than 0.1% off. The thd and step benches scale their sine and their two levels by the trimmed reference, and measure the mean input over the analysed periods and over the second half of each level. Each bench prints every measured input as `input_na` beside the stated `input_stated_na`, and `make input-check` (`python -m elbin.check.inputs`) fails when a run of the sign-off strays by more than 1%. In `signoff run signoff/synapse.toml` of 2026-12-23 at commit 6397387 the worst of 1051 inputs in 476 runs lay 0.121% low (the thd bench at ff and 70 C, whose sine is trimmed at its mean). The trim lowered the supply current at ss and 70 C from 34.2 nA to 32.4 nA and moved every other row by less than 2%.

### Rows for tiling on the first cell

The spread bench (`benches/synapse/spread.spice`) takes the corner from one AC sweep at the fixed `setting_a` of tt, 27 C and 1.5 V, so a search per sample cannot calibrate the spread away, and signoff runs it over 40 fixed-seed mismatch samples. The sag bench (`benches/synapse/sag.spice`) finds the 100 Hz setting at the corner's VDD, then raises VDD in three steps to 1.95 V with VPP = VDD - 0.5 V at the same bias and prints the largest change of the corner. On the signed-off cell, in `signoff run signoff/synapse.toml` of 2026-12-23 at commit 6397387, they gave:

| Row | Figure | Limit | Where |
|---|---|---|---|
| corner_spread | 0.201 | at most 0.08 | tt, 27 C, 40 samples |
| supply_shift | 16.2% | at most 10% | ss, 0 C (13.5% to 16.2% over the nine points) |
| supply_shift_1v4 (stretch) | 19.8% | at most 10% | ss, 0 C, 1.4 V |

The sag has a second route in `python -m elbin.check.sag_route`, which runs the extracted cell beside a copy whose twelve follower fingers have their drain on a source held at VDD - 1.5 V. At tt and 27 C with the bias fixed at `setting_a` the free cell's corner fell 15.06% from 1.5 V to 1.95 V and the held cell's moved by less than 0.01%, against 15.03% from the sag bench at the same point. The follower's drain-induced barrier lowering alone causes the shift.

The step and startup benches, which no row reads, were run on the extracted cell by `signoff sim signoff/synapse.toml BENCH --corner C --at temp=0,27,70 --at vdd=1.4,1.5,1.95` for tt, ss and ff. In the step the lowest IN voltage was 0.281 V at 1.5 V and 0.182 V at 1.4 V (ss, 0 C), with no overshoot above 0.006% of the step. Start-up ended at one operating point from both initial states at every point (spread at most 0.038%) and settled within 352 ms (ss, 27 C, 1.95 V).

### Revision for tiling

The revision holds the two rows with sizes alone. The follower is 4 um long instead of 1 um, M_R has 27 times the gate area of the first cell's at a third of its W/L, the quad's fingers are 10 um wide instead of 5 um, and C has ten units instead of six. The follower and M_R lost their end dummies, and the floorplan puts the VPP island beside the VDD well instead of above it. The topology is unchanged.

#### Spread by device group

`python -m elbin.sizing.spread_study` runs seeds 1 to 40 on the extracted first cell at tt, 27 C and 1.5 V with I_BIAS at `setting_a`, once with mismatch on every device and once with it on each group alone. A group is taken out by giving its kit instances mult = 1e12, which divides their mismatch sigma by a million and leaves their DC unchanged (with every group out the 40 corners lie within 4e-7 of the nominal). The tables are in `doc/spread_study_first_cell.md`.

| Group | Sigma over mean alone | Share of the whole variance |
|---|---|---|
| M_R | 0.185 | 92.5% |
| bias mirror M_BR, M_B | 0.038 | 3.8% |
| follower M_F | 0.032 | 2.8% |
| MiM C, quad, dummies, bench sink and load | 0.001 or less | 0.0% |
| every group | 0.192 | 100% |

On one set of seeds the parts add up to 99.2% of the whole, with 1.0% of cross terms, so the 67% of design review S5 came from mixing seeds. The second route is a hand estimate for M_R from the kit's mismatch constants of its bin. With the gate slope of the probe (n = 1.445) the vth0 and toxe terms give 0.190 against the simulated 0.185. At the first cell's W/L of 0.5, M_R of W 2 um L 4 um and W 3 um L 6 um gave 0.136 and 0.092, more than the square root of the area predicts, because each size falls in another bin of the kit's model with its own mismatch constant. The search therefore measures the spread of every candidate with 40 seeds of the kit's mismatch at tt, 27 C and 1.5 V (`evaluate.spread_deck`) and holds it at 0.07 or less.

On the revised extracted cell the same study (`doc/spread_study_revised_cell.md`) gave 0.065 for every group together, with M_R at 44.6% of the variance, the bias mirror at 45.7% and the follower at 8.4%, and the parts add up to 98.7%. The hand estimate for M_R (W 3 um L 18 um, another bin) is 0.049 against 0.043 simulated. The spread of one 40-seed draw has a 95% interval of about 22% either way, and the draws of the flow differ.

| Run | Netlist | Seeds | Sigma over mean |
|---|---|---|---|
| `signoff run signoff/synapse.toml`, `corner_spread` | extracted | signoff's 40 | 0.0466 |
| `signoff sim ... spread --schematic` | xschem | signoff's 40 | 0.0504 |
| `python -m elbin.sizing.spread_study` | extracted | 1 to 40 | 0.0650 |
| `python -m elbin.sizing.search --check` | search cell, kit's m | 1 to 40 | 0.0521 |
| the same | search cell, kit's m | 1 to 200 | 0.0548 |
| the same | search cell, one line a finger | 1 to 200 | 0.0474 |

The 200-seed figures put the cell's spread near 0.05, and the highest 40-seed draw, 0.065, still lies 19% under the row's 0.08. The mirror now carries as much as M_R. In the tile M_BR is shared, so its part drops out of the cell-to-cell spread there (design review T6).

#### Supply shift

The follower's drain-induced barrier lowering sets the shift. `python -m elbin.check.sag_route` runs the extracted cell beside a copy whose follower fingers have their drains on a source held at VDD - 1.5 V. On the first cell the free corner fell 15.06% from 1.5 V to 1.95 V and the held one moved by less than 0.01%, and on the revised cell 5.35% and less than 0.01% (both at tt, 27 C, I_BIAS at `setting_a`, 2026-12-23). The variants tried are in `doc/follower_study.md` (schematic runs of `python -m elbin.sizing.follower_study`, worst of tt at 27 C, ss at 0 C and ff at 70 C) and in the named evaluations of `python -m elbin.sizing.search --evaluate` on 2026-12-23 below.

| Variant | Shift from 1.5 V | IN at 75 nA, ss, 0 C (1.5 V / 1.4 V) | Outcome |
|---|---|---|---|
| lvt follower, L 1 um, W/L 120 (first cell) | 16.05% | 0.298 / 0.196 V | misses `supply_shift` |
| L 2 um, W/L 120 | 9.58% | - / 0.174 V | too close to 10% |
| L 4 um, W/L 120 | 5.77% | - / 0.184 V | ten times the follower's area |
| L 8 um, W/L 120 | 3.21% | - / 0.173 V | forty times the area |
| lvt cascode M_C (W/L 114, gate on IN) under a W/L 180 follower | 2.04% | - / 0.199 V | see below |
| L 2 um, W/L 20 (`q5x1f8_rl2x12vpp_fl10x2f4_c10x9_k1`) | 9.49% | 0.225 V / - | misses the search's 7% |
| L 3 um, W/L 20 (`q5x1f8_rl2x12vpp_fl15x3f4_c10x9_k1`) | 7.31% | 0.229 V / - | misses the search's 7% |
| L 4 um, W/L 20 (chosen, `q10x1f4_rl3x18vpp_fl20x4f4_c10x10_k1`) | 5.71% | 0.208 / 0.110 V | met |

The cascode held the shift best and kept the first cell's headroom. With the cascode added to `candidate.subcircuit` in a working copy (M_C of eight fingers of W 10 um L 0.35 um, lvt, in the island), `--evaluate` gave a shift of 1.58% for `q5x1f8_rl3x6vpp_fl10x1f18_c10x6_k1` and 1.53% for `q5x1f8_rl4x8vpp_fl10x1f12_c10x6_k1`, with IN at 0.286 V and 0.280 V. Both missed other bounds. The prediction reached 1.62, past the `prediction` row's 1.5, because the predictor reads the follower's curve with its drain at VSS while the cascode leaves it 0.11 V to 0.16 V of VDS. The state shift reached 5.6% to 5.7% against the search's 5% (the row allows 10%), because the short cascode's own barrier lowering moves the follower's VDS with IN. The highest rated bias reached 73 nA and 93 nA against the generator's 60 nA. The cascode changes the cell's topology and needs a predictor for a cascoded follower, so the revision took the longer follower, and the cascode is left to a later revision. Its working copy was not committed.

#### Search

`make sizing-search` holds each candidate to a spread of 0.07 or less (the row's 0.08 less the 11% error of a sigma from 40 samples), a supply shift of 7% or less at every corner and temperature from 1.5 V, and a rated range inside the bias generator's 100 pA to 60 nA, beside every earlier bound. It ranks the feasible points by the area of the cell that the layout module draws, so a point the floorplan cannot hold is never chosen. A first run on a space of W 5 um quads found no feasible point, the closest being `q5x1f4_rl2x8vpp_fl20x4f6_c10x12_k1` with a spread of 0.074. Named evaluations then showed where the bounds meet (all on 2026-12-23, before the follower's and M_R's end dummies were dropped, which changes their junctions slightly).

| Candidate | Spread | Shift | IN at 1.5 V | Rated I_BIAS | Missed |
|---|---|---|---|---|---|
| `q5x1f4_rl2x8vpp_fl20x4f6_c10x12_k1` | 0.074 | 6.34% | 0.204 V | 110 pA to 51 nA | spread |
| `q5x1f4_rl3x12vpp_fl20x4f6_c10x12_k1` | 0.058 | 6.55% | 0.199 V | 130 pA to 57 nA | headroom bound 0.2 V |
| `q5x1f8_rl3x12vpp_fl20x4f6_c10x12_k1` | 0.057 | 6.34% | 0.232 V | 140 pA to 61 nA | highest bias |
| `q5x1f8_rl4x8vpp_fl20x4f12_c10x12_k1` | 0.060 | 6.31% | 0.260 V | 150 pA to 61 nA | highest bias |
| `q5x1f8_rl3x12vpp_fl20x4f6_c10x9_k1` | 0.058 | 6.34% | 0.243 V | 110 pA to 47 nA | none, but 73 um wide beside the island |
| `q10x1f4_rl2x12vpp_fl20x4f4_c10x10_k1` | 0.064 | 6.44% | 0.213 V | 100 pA to 47 nA | none |

The W 5 um quad is 47 um wide and leaves no room for the island beside the VDD well, so the search's space took the W 10 um quad of the same W, 26 um wide, and C of nine to twelve units. The ten units of the MiM array then set the cell's width, and the rerun of `make sizing-search` chose `q10x1f4_rl3x18vpp_fl20x4f4_c10x10_k1` over the same point with M_R of W 2 um L 12 um, at the same area, by its smaller spread (0.052 against 0.064).

#### Traded stretch row

The longer follower needs more VSG at the highest rated bias, so IN at 75 nA, ss, 0 C and 1.4 V fell from 0.196 V on the first cell to 0.104 V on the revised one, and the stretch row `in_headroom_1v4` (0.15 V) is missed. Its 1.5 V row holds at 0.205 V. A follower of W/L 30 would have given 0.131 V at 1.4 V on the schematic and a larger cell, and only the cascode above kept 0.199 V. The search's own bounds at 1.4 V are missed for the same reason (`doc/sizing_search.md`): the step's lowest IN (0.102 V against 0.15 V) and the supply shift from 1.4 V (7.03% against the search's 7%, while the `supply_shift_1v4` row holds at 7.16% against 10%). At the sf crossing the same cost takes the 1.5 V headroom below its row (see Crossings).

## LEF

`make lef` writes `build/lef/synapse.lef` from the built GDS with `python -m elbin.lef`, and the same file is committed as `lef/synapse.lef`. The macro is a CLASS BLOCK of the cell's outline, 55.58 um by 31.39 um. Each port is a PIN on its labelled pin shape, in the schematic's port order, and every other piece of li1 and met1 to met4 is an OBS rectangle on its own layer. The obstructions are the drawn metal itself, so the level above may route through the free tracks of each layer and across the whole cell on met5.

| Pin | Direction | Use | Layer |
|---|---|---|---|
| VDD | INOUT | POWER | met2 |
| VPP | INOUT | POWER | met2 |
| VSS | INOUT | GROUND | met1 |
| IN | INPUT | SIGNAL | met2 |
| OUT | OUTPUT | SIGNAL | met2 |
| IBIAS | INPUT | SIGNAL | met2 |

Signoff's lef check holds each PIN to the metal of its own net and every drawn metal to a PIN or an OBS, and its rebuilt check compares the committed LEF with the one just built, so a layout change must be followed by `make lef` and a copy of the new file. `tests/test_port_names.py` checks that the xschem symbol, the committed LEF and the labels of `build/gds/synapse.gds` name the same ports in the same order with the same directions, and that a renamed, reordered or unreadable pin in any of them fails.

## AC testbench

`xschem/tb_synapse_ac.sch` simulates the current gain against frequency at the 100 Hz setting, at tt, 27 C and VDD = 1.5 V. I_BIAS is 5.212 nA, the `setting_a` of that point in `elbin/sizing/chosen_figures.csv`. As in the benches, an nfet_01v8 mirror (W 4 um, L 2 um) fed by a 10 nA source sinks the input from IN through the 0 V source Vin, and OUT drives an nfet_01v8 diode of the same size through the 0 V source Vout. VPP is VDD - 0.5 V. A code block includes `benches/options.spice` and the kit's models, and the control block runs `ac dec 10 0.1 1e5` and prints the -3 dB corner `fc_hz` of the gain i(vout)/i(vin) and its value at 0.1 Hz.

A designer opens it from the `xschem/` folder with the kit's xschemrc and simulates it in ngspice from xschem's menu:

    cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc tb_synapse_ac.sch

`make netlist` also writes `build/xschem/tb_synapse_ac.spice`, which runs alone with `cd build/xschem && ngspice -b tb_synapse_ac.spice`. That run gave these figures on 2026-12-23.

| Figure | Value |
|---|---|
| corner fc_hz | 100.9 Hz |
| gain at 0.1 Hz | 1.006 |

## Schematic-level sign-off

`signoff run signoff/synapse.toml` judges every row on `build/xschem/synapse.spice` while the cell has no layout, and `signoff sim ... --schematic` runs the benches on it afterwards. The benches in `benches/synapse/` sink IN through the nfet_01v8 mirror, load OUT with the nfet_01v8 diode and take their biases from `benches/synapse/synapse_bias.spice`, which `make bench-params` writes from the chosen sizing files. The state, thd and step benches find the 100 Hz setting at each point with the secant search of `benches/synapse/corner_search.spice`. The schematic figures of the revised cell are the schematic column of the table under "Extracted cell".

The noise knee is that of the cell with the bench's nfet sink, whose 1/f noise dominates. On the first cell a run of the noise bench that counted the cell's devices alone gave 0.18 Hz at tt and 27 C. The tune and floor benches also print the peaking of the impedance at IN (`in_peaking_db`), which no row judges. On the revised cell it reached 17 dB on the extracted netlist and 20 dB on the schematic at the lowest rated bias at ss and 70 C (the floor bench runs of design review F3).

## Start-up and input step

VPP must come up with VDD or before it, and follow VDD - 0.5 V while VDD moves. While VDD is up and VPP is still low, the island's p+ sources are forward-biased into its well, V0 is pulled low, and OUT sources far more than its input until M_R recharges C, which takes seconds at the lowest bias. The startup bench ramps the two together.

No row reads the startup and step benches, so signoff does not run them. They were run on the extracted revised cell by `signoff sim signoff/synapse.toml startup step -j 2 --corner tt,ss,ff --at temp=0,27,70 --at vdd=1.4,1.5,1.95` on 2026-12-23.

The startup bench ramps VDD and VPP up in 10 us at the lowest rated I_BIAS, once with V0 and V1 starting at VSS and once at VDD. A log-domain loop can bias itself to an unintended point (Xu and El-Masry, "Synthesis of Log-Domain Filter with Well-Defined Operating Point", Section 1), so both starts are compared. At all 27 points both starts ended at the same operating point, the output currents agreeing within 0.042%, which is the size of the solver's error at the deck's reltol of 1e-5. The output settled to within 1% of its final value in the times below (ms). While V1 is released from VDD, IN is pulled below ground until the nfet sink's drain junction clamps it, down to -0.69 V at tt, 70 C and 1.95 V. That is the bench's sink, not the cell.

| Corner | 0 C, 1.4 / 1.5 / 1.95 V | 27 C | 70 C |
|---|---|---|---|
| tt | 266 / 263 / 260 | 274 / 274 / 270 | 280 / 278 / 275 |
| ss | 278 / 278 / 269 | 285 / 285 / 282 | 290 / 288 / 284 |
| ff | 253 / 252 / 248 | 264 / 264 / 258 | 270 / 270 / 264 |

The step bench steps the input from 5 nA to 75 nA and back at the 100 Hz setting and at the highest rated I_BIAS. The lowest IN voltage was 0.195 V at 1.5 V and 0.095 V at 1.4 V, both at ss and 0 C, against 0.284 V and 0.184 V on the first cell's schematic, which follows from the longer follower's larger VSG (see the traded stretch row above). The output showed no overshoot above 0.0076% of the step, and the delay to half way was 1.51 ms to 1.60 ms, set by the 100 Hz corner.

## Crossings

Before the corners count as closed, the short benches and the two benches of the rows for tiling were run once on the extracted revised cell at the crossings that the specification's ranges allow, outside CI. `signoff/crossings.toml` adds six corners to the synapse's configuration, and all were run by `signoff sim signoff/crossings.toml gain headroom tune sag spread -j 2 --corner ss_high_cold,ss_low_cold,ff_low_hot,ff_high_hot,sf_typical,fs_typical --at vdd=1.4,1.5` on 2026-12-23, at 0, 27 and 70 C because the rows name those temperatures. The resistor and capacitor corners (res and cap) move the MiM capacitance, which the specification's own corners leave at its typical value. The prediction is read at 1.5 V only, where its device tables are extracted. The spread holds I_BIAS at the tt setting, so at the other corners it is the spread of whatever corner that bias gives.

| Crossing | Process, passives | tuning_low worst | tuning_high worst | in_headroom at 1.5 V / 1.4 V | gain | prediction | corner_spread | supply_shift from 1.5 V / 1.4 V |
|---|---|---|---|---|---|---|---|---|
| slow and cold, largest C | ss, high | 2.04 Hz | 754 Hz | 0.205 / 0.104 V | 0.993 to 1.015 | 1.169 to 1.176 | 0.0467 | 5.82% / 7.15% |
| slow transistors, smallest C | ss, low | 2.51 Hz | 929 Hz | 0.205 / 0.104 V | 0.993 to 1.015 | 1.057 to 1.099 | 0.0467 | 5.83% / 7.16% |
| fast and hot, smallest C | ff, low | 2.71 Hz | 972 Hz | 0.403 / 0.302 V | 1.003 to 1.027 | 1.046 to 1.125 | 0.0465 | 5.80% / 7.13% |
| fast transistors, largest C | ff, high | 2.20 Hz | 790 Hz | 0.403 / 0.302 V | 1.003 to 1.027 | 1.140 to 1.182 | 0.0465 | 5.80% / 7.12% |
| fast nfets, slow pfets | sf, typical | 2.22 Hz | 832 Hz | 0.112 V / no figure | 0.991 to 1.012 | 1.056 to 1.060 | 0.0470 | 5.88% / 7.23% |
| slow nfets, fast pfets | fs, typical | 2.48 Hz | 877 Hz | 0.500 / 0.399 V | 1.006 to 1.031 | 1.060 to 1.073 | 0.0463 | 5.74% / 7.06% |

The kit's library header names sf as slow nfets and fast pfets, but its sf parameter file makes the pfets slower than at ss (the lvt pfet's threshold shift is -0.149 against -0.090 at ss) and the nfets fast, so for this all-pfet cell sf is the slowest process point. Both rows for tiling hold at every crossing, and so does every other row except the headroom at sf and 0 C. There IN fell to 0.112 V at 1.5 V with 75 nA at the highest rated bias, below the row's 0.15 V, and at 1.4 V the bench's sink could not reach 75 nA at all (70.0 nA after four trims, so the run stopped). The first cell gave 0.202 V and 0.100 V there. The longer follower's larger VSG costs the 90 mV, as in the traded stretch row above. sf lies outside the specification's corners, so no row fails, and the case is listed as `misses:crossing_sf_cold_in_headroom` and `misses:crossing_sf_cold_in_headroom_1v4` in `signoff/pending`. The cascoded follower of `doc/follower_study.md` keeps the first cell's headroom and is the fix we would try next (design review, revision for tiling).
