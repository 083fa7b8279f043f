# Synapse cell

The synapse is a current-mode first-order log-domain lowpass after Fig. 7 of Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS" (Section IV-E). The quad M_IN and M_OUT compresses the input current and expands it again, and M_R, whose gate sits on IN while the follower M_F holds its source one level shift above, charges the MiM capacitor C at V0. M_F and M_R share an n-well island on VPP, and the mirror M_BR and M_B feeds the follower from IBIAS, so one bias current sets the corner frequency.

## Ports

| Port | Direction | Function | Range |
|---|---|---|---|
| VDD | supply | positive supply, n-well of the quad and the bias mirror, bottom plate of C | 1.5 V to 1.95 V |
| VPP | supply | n-well of the island that holds M_F and M_R, draws leakage only | VDD - 0.5 V |
| VSS | supply | ground and drain of the follower | 0 V |
| IN | input | input current, sunk by the driver's nfet | 2.5 nA to 75 nA, with IN at 0.15 V or more |
| OUT | output | output current, sourced into the next stage | follows the input current |
| IBIAS | input | follower bias reference, sunk by the bias generator | 100 pA to 59 nA |

The rated range of IBIAS is `lowest_a` to `highest_a` in `elbin/sizing/chosen.toml`.

## Devices

The sizes come from `elbin/sizing/chosen.toml`, which `make sizing-search` writes. Each transistor is a number of fingers of one width, and C is a number of square cap_mim_m3_1 units.

| Device | Type | Drain, gate, source, body | Finger W (um) | L (um) | Fingers |
|---|---|---|---|---|---|
| M_IN | pfet_01v8 | IN, V1, VDD, VDD | 5 | 1 | 32 |
| M_OUT | pfet_01v8 | OUT, V0, VDD, VDD | 5 | 1 | 32 |
| M_F | pfet_01v8_lvt | VSS, IN, V1, VPP | 10 | 1 | 12 |
| M_R | pfet_01v8_lvt | V0, IN, V1, VPP | 1 | 2 | 1 |
| M_BR | pfet_01v8 | IBIAS, IBIAS, VDD, VDD | 2 | 4 | 2 |
| M_B | pfet_01v8 | V1, IBIAS, VDD, VDD | 2 | 4 | 2 |

| Device | Type | Top plate, bottom plate | Unit (um) | Units |
|---|---|---|---|---|
| C | cap_mim_m3_1 | V0, VDD | 10 x 10 | 6 |

The six units of C come to 1.24 pF nominal from the kit's area and edge terms (`elbin.sizing.candidate.mim_capacitance`). The quad's 32 fingers a device are the four units of eight fingers that the layout interleaves, and k_B = 1 gives M_B as many fingers as M_BR.

## Schematic and netlist

`xschem/synapse.sch` draws the cell with the kit's symbols, and `xschem/synapse.sym` gives it the six ports in the order VDD VPP VSS IN OUT IBIAS. The kit's fet symbols write W as the width of all nf fingers and repeat the device by mult, so every transistor has nf = 1, W the finger width and mult the finger count. This gives the same devices as the sizing search's netlist, which writes each device as one finger with the kit's m.

`make netlist` runs xschem in batch mode with the kit's xschemrc from the `xschem/` folder, because xschem finds a symbol of ours from the folder it runs in:

    cd xschem && xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o ../build/xschem --tcl 'set top_is_subckt 1' -N synapse.spice synapse.sch

With `top_is_subckt` set, `build/xschem/synapse.spice` holds the cell as `.subckt synapse VDD VPP VSS IN OUT IBIAS`, with the port order taken from the symbol. It is the cell's schematic for signoff's LVS and schematic-level benches, and it loads in ngspice after the kit's `.lib` line. `tests/test_synapse_netlist.py` fails when the port order or any device's type, nets, finger width, length or finger count departs from the chosen sizing file, and when the netlist is missing. The transistors carry the junction areas and perimeters of the kit's symbol template, AD = AS = 0.29 W and PD = PS = 2 (W + 0.29) a finger, which are larger than the junctions the primitives draw and that the sizing search simulates. Leakage into V1 and the drain capacitances are therefore somewhat higher on the schematic than in the search.

## Layout

`elbin/layout/synapse.py` draws the cell from our primitives with the sizes of `elbin/sizing/chosen.toml`, and `make gds` writes it to `build/gds/synapse.gds` beside the test cells. The floorplan has two wells under one p-tap guard ring on VSS, which is the cell's only substrate tap.

- The quad sits at the bottom of the VDD n-well, with the bias mirror above it. The mirror is flipped, so its output faces the V1 line on the left and its diode faces the right. One n-tap ring on VDD encloses both.
- The follower and M_R sit side by side in the VPP island above, with their source rails in line, so V1 joins them in one met1 line. The island has its own n-tap ring on VPP.
- The MiM array of two rows of three units lies over both quad rows, the mirror and the lower edge of the island. Its bottom rail lies over the lower side of the VDD ring and is joined to it by a via stack. Its top rail is carried on met4 past the right end of the array, where a stack down to met2 joins V0 at M_R's drain, at capm.2b_a from the bottom plate.

The quad's side lines carry V1 and IN up the left on met2 to the follower, and V0 goes up the right on met2 from GB to M_R's drain. IBIAS leaves to the right on met2 and passes under V0 on met1. VSS runs up from the follower's drain on met2 to the upper side of the guard ring. Wires between blocks use li, met1 and met2 only, and met3 and met4 carry only the capacitor's own connections.

| Size | Value |
|---|---|
| width | 50.5 um |
| height | 35.98 um |
| area | 1817 um2 |

The sizing search estimated 1207 um2 for the devices in their rings. The drawn cell is larger because the quad sets the width of both wells, so the island holds empty space right of the follower and the VDD well right of the mirror, and the well spacing and the guard ring add a margin all round.

Every port is labelled once in the top cell, on a pin that reaches the cell's edge. Pins on the left and right edges lie at different heights, so two cells placed side by side join no nets. Heights are measured from the lower edge.

| Port | Metal | Edge | Height (um) |
|---|---|---|---|
| VSS | met1 | bottom, under the guard ring | 0 to 0.425 |
| VDD | met2 | left | 8.65 to 8.91 |
| IN | met2 | left | 11.785 to 12.045 |
| VPP | met2 | left | 28.22 to 28.48 |
| OUT | met2 | right | 5.515 to 5.775 |
| IBIAS | met2 | right | 19.185 to 19.445 |

`tests/test_synapse_layout.py` checks that every vertex is on the grid, that each port is labelled once on metal that reaches the edge, that the guard ring encloses every diffusion and is the only p-tap, that each of the two wells has one closed n-tap ring and the lvt devices have the island to themselves, and that the gates over diffusion are, by W and L, the schematic's fingers and two dummies a row.

The cell passes DRC in the kit's KLayout deck and in Magic's full rules, LVS with device sizes and pins, and extraction (`taskset -c 2,3 signoff run signoff/synapse.toml --only drc,lvs,pex`). Magic finds 474.9 fF of wiring capacitance.

## Extracted cell

`signoff run signoff/synapse.toml` on 2026-12-23 judged every row on the netlist that Magic extracts from the layout and ended in SIGNOFF PASS, with DRC, LVS and extraction clean and the planted faults caught. It took 3 min 10 s on two cores as measured by `time taskset -c 0,1 signoff run signoff/synapse.toml`. The table sets the extracted figures beside the schematic-level run of the section below.

| Row | Extracted, worst | Schematic, worst | Limit | Where (extracted) |
|---|---|---|---|---|
| tuning_low | 2.34 Hz | 2.54 Hz | at most 20 Hz | ff, 0 C, 1.5 V |
| tuning_high | 778 Hz | 846 Hz | at least 500 Hz | ss, 70 C, 1.95 V |
| prediction | 1.129 | 1.074 | at most 1.5 | ff, 0 C |
| state_shift | 1.24% | 1.44% | at most 10% | ss, 70 C |
| gain | 1.001 | 1.001 | 0.7 to 1.4 | ss, 0 C, 1.5 V |
| gain_yield | 1 (40 of 40) | 1 | at least 0.95 | every point |
| thd | 1.22% | 1.31% | at most 5% | ss, 0 C |
| lowest_corner | 2.34 Hz | 2.54 Hz | at most 5 Hz | ff, 0 C |
| lowest_corner_gain | 0.953 | 1.002 | at least 0.8 | ss, 70 C |
| supply_current | 34.2 nA | 33.3 nA | at most 100 nA | ss, 70 C |
| in_headroom | 0.298 V | 0.300 V | at least 0.15 V | ss, 0 C |
| in_headroom_1v4 (stretch) | 0.196 V | 0.200 V | at least 0.15 V | ss, 0 C, 1.4 V |
| area (stretch) | 1817 um2 | | at most 2500 um2 | |
| noise_knee (stretch) | 11.8 Hz | 10.8 Hz | none | tt, 27 C |

The extracted headroom figures come from the run of `make test` on 2026-12-23 after the headroom bench was trimmed to sink a true 75 nA (design review F4). The schematic's 0.300 V and 0.200 V were measured before the trim, when the bench sank 71.6 nA. Every stretch row at 1.4 V is met on the extracted cell too. At the 100 Hz setting the corner, the passband gain and THD of the extracted cell lie within 10% of the schematic's, so no difference needs a separate account. The corners at the ends of the rated range fall by about 8%, because the extracted cell carries wiring and plate capacitance at V0 that the schematic lacks (Magic finds 475 fF of wiring capacitance over the cell), and the predictor, which knows only C and the gate of M_OUT, reads correspondingly higher. The gain at the lowest bias at ss and 70 C falls from 1.002 to 0.953, still well above its 0.8 limit. Leakage into V0 sets it, since V0 - V1 = UT ln(1 + I_L / G_R). Magic writes the whole junction of a net onto one shorted dummy, and the drain-side dummy of M_R carries the V0 junction a second time. With that dummy's source area and perimeter set to zero in a copy of the extracted netlist, the gain at ss and 70 C came back to 1.008 in a schematic-level ngspice run of the review below.

### Input currents of the benches

The sink mirror's output sits at the IN voltage while its reference sits one gate-source voltage above VSS, so a "10 nA" reference put 10.6 nA to 11.3 nA into IN at the 100 Hz setting. Every bench that states an input current now trims the reference with `benches/input_trim.spice` before each operating point, four secant steps on the ratio, and stops if the sink is still more than 0.1% off. The thd and step benches scale their sine and their two levels by the trimmed reference, and measure the mean input over the analysed periods and over the second half of each level. Each bench prints every measured input as `input_na` beside the stated `input_stated_na`, and `make input-check` (`python -m elbin.check.inputs`) fails when a run of the sign-off strays by more than 1%. In `signoff run signoff/synapse.toml` of 2026-12-23 at commit 6397387 the worst of 1051 inputs in 476 runs lay 0.121% low (the thd bench at ff and 70 C, whose sine is trimmed at its mean). The trim lowered the supply current at ss and 70 C from 34.2 nA to 32.4 nA and moved every other row by less than 2%.

### Rows for tiling on the first cell

The spread bench (`benches/spread.spice`) takes the corner from one AC sweep at the fixed `setting_a` of tt, 27 C and 1.5 V, so a search per sample cannot calibrate the spread away, and signoff runs it over 40 fixed-seed mismatch samples. The sag bench (`benches/sag.spice`) finds the 100 Hz setting at the corner's VDD, then raises VDD in three steps to 1.95 V with VPP = VDD - 0.5 V at the same bias and prints the largest change of the corner. On the signed-off cell, in `signoff run signoff/synapse.toml` of 2026-12-23 at commit 6397387, they gave:

| Row | Figure | Limit | Where |
|---|---|---|---|
| corner_spread | 0.201 | at most 0.08 | tt, 27 C, 40 samples |
| supply_shift | 16.2% | at most 10% | ss, 0 C (13.5% to 16.2% over the nine points) |
| supply_shift_1v4 (stretch) | 19.8% | at most 10% | ss, 0 C, 1.4 V |

The sag has a second route in `python -m elbin.check.sag_route`, which runs the extracted cell beside a copy whose twelve follower fingers have their drain on a source held at VDD - 1.5 V. At tt and 27 C with the bias fixed at `setting_a` the free cell's corner fell 15.06% from 1.5 V to 1.95 V and the held cell's moved by less than 0.01%, against 15.03% from the sag bench at the same point. The follower's drain-induced barrier lowering alone causes the shift.

The step and startup benches, which no row reads, were run on the extracted cell by `signoff sim signoff/synapse.toml BENCH --corner C --at temp=0,27,70 --at vdd=1.4,1.5,1.95` for tt, ss and ff. In the step the lowest IN voltage was 0.281 V at 1.5 V and 0.182 V at 1.4 V (ss, 0 C), with no overshoot above 0.006% of the step. Start-up ended at one operating point from both initial states at every point (spread at most 0.038%) and settled within 352 ms (ss, 27 C, 1.95 V).

## LEF

`make lef` writes `build/lef/synapse.lef` from the built GDS with `python -m elbin.lef`, and the same file is committed as `lef/synapse.lef`. The macro is a CLASS BLOCK of the cell's outline, 50.5 um by 35.98 um. Each port is a PIN on its labelled pin shape, in the schematic's port order, and every other piece of li1 and met1 to met4 is an OBS rectangle on its own layer. The obstructions are the drawn metal itself, so the level above may route through the free tracks of each layer and across the whole cell on met5.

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

`xschem/tb_synapse_ac.sch` simulates the current gain against frequency at the 100 Hz setting, at tt, 27 C and VDD = 1.5 V. I_BIAS is 4.886 nA, the `setting_a` of that point in `elbin/sizing/chosen_figures.csv`. As in the benches, an nfet_01v8 mirror (W 4 um, L 2 um) fed by a 10 nA source sinks the input from IN through the 0 V source Vin, and OUT drives an nfet_01v8 diode of the same size through the 0 V source Vout. VPP is VDD - 0.5 V. A code block includes `benches/options.spice` and the kit's models, and the control block runs `ac dec 10 0.1 1e5` and prints the -3 dB corner `fc_hz` of the gain i(vout)/i(vin) and its value at 0.1 Hz.

A designer opens it from the `xschem/` folder with the kit's xschemrc and simulates it in ngspice from xschem's menu:

    cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc tb_synapse_ac.sch

`make netlist` also writes `build/xschem/tb_synapse_ac.spice`, which runs alone with `cd build/xschem && ngspice -b tb_synapse_ac.spice`. That run gave these figures on 2026-12-23.

| Figure | Value |
|---|---|
| corner fc_hz | 101.1 Hz |
| gain at 0.1 Hz | 1.009 |

## Schematic-level sign-off

`signoff run signoff/synapse.toml` judges every row of the specification on `build/xschem/synapse.spice` while the cell has no layout. The benches in `benches/` sink IN through the nfet_01v8 mirror, load OUT with the nfet_01v8 diode and take their biases from `benches/synapse_bias.spice`, which `make bench-params` writes from the chosen sizing files. The state, thd and step benches find the 100 Hz setting at each point with the secant search of `benches/corner_search.spice`. The run below ended in SIGNOFF OPEN on 2026-12-23, with every row met on the schematic and open only for the extracted cell, in 66 s on two cores as measured by `time taskset -c 0,1 signoff run signoff/synapse.toml`.

| Row | Worst on the schematic | Limit | Where |
|---|---|---|---|
| tuning_low | 2.54 Hz | at most 20 Hz | ff, 0 C, 1.5 V |
| tuning_high | 846 Hz | at least 500 Hz | ss, 70 C, 1.95 V |
| prediction | 1.074 | at most 1.5 | ss, 0 C |
| state_shift | 1.44% | at most 10% | ss, 70 C |
| gain | 1.001 | 0.7 to 1.4 | ss, 0 C, 1.5 V |
| gain_yield | 1 (40 of 40 samples) | at least 0.95 | every point |
| thd | 1.31% | at most 5% | ss, 0 C |
| lowest_corner | 2.54 Hz | at most 5 Hz | ff, 0 C |
| lowest_corner_gain | 1.002 | at least 0.8 | ss, 0 C |
| supply_current | 33.3 nA | at most 100 nA | ss, 70 C |
| in_headroom | 0.300 V | at least 0.15 V | ss, 0 C |
| in_headroom_1v4 (stretch) | 0.200 V | at least 0.15 V | ss, 0 C, 1.4 V |
| noise_knee (stretch) | 10.6 Hz to 10.9 Hz | none | tt, ss and ff at 27 C |

Every other stretch row at 1.4 V is met as well. The noise knee is that of the cell with the bench's nfet sink, whose 1/f noise dominates, and a run of the noise bench that counted the cell's devices alone gave 0.18 Hz at tt and 27 C. The tune and floor benches also print the peaking of the impedance at IN (`in_peaking_db`), which no row judges. It is about 24 dB at the lowest rated bias, where the input loop rings near 16 kHz.

## Start-up and input step

No row reads the startup and step benches, so signoff does not run them. They were run by `signoff sim signoff/synapse.toml BENCH --corner C --schematic --at temp=0,27,70 --at vdd=1.4,1.5,1.95` for tt, ss and ff on 2026-12-23.

The startup bench ramps VDD and VPP up in 10 us at the lowest rated I_BIAS, once with V0 and V1 starting at VSS and once at VDD. A log-domain loop can bias itself to an unintended point (Xu and El-Masry, "Synthesis of Log-Domain Filter with Well-Defined Operating Point", Section 1), so both starts are compared. At all 27 points both starts ended at the same operating point, the output currents agreeing within 0.037%, which is the size of the solver's error at the deck's reltol of 1e-5. The output settled to within 1% of its final value in the times below (ms). While V1 is released from VDD, IN is pulled below ground until the nfet sink's drain junction clamps it (down to -0.45 V at ff, 70 C and 1.95 V).

| Corner | 0 C, 1.4 / 1.5 / 1.95 V | 27 C | 70 C |
|---|---|---|---|
| tt | 250 / 256 / 280 | 265 / 271 / 297 | 278 / 284 / 307 |
| ss | 273 / 280 / 306 | 289 / 296 / 327 | 301 / 308 / 335 |
| ff | 226 / 232 / 256 | 242 / 248 / 272 | 256 / 262 / 283 |

The step bench steps the input from 5 nA to 75 nA and back at the 100 Hz setting and at the highest rated I_BIAS. The lowest IN voltage was 0.284 V at 1.5 V and 0.184 V at 1.4 V, both at ss and 0 C. The output showed no overshoot above 0.0005% of the step, and the delay to half way was 1.39 ms to 1.49 ms, set by the 100 Hz corner.

## Crossings

Before the corners count as closed, the short benches (gain, headroom and tune) were run once on the schematic at the crossings that the specification's ranges allow, outside CI. `signoff/crossings.toml` adds six corners to the synapse's configuration, and each was run by `signoff sim signoff/crossings.toml BENCH --corner C --schematic --at vdd=1.4,1.5` on 2026-12-23, at 0, 27 and 70 C because the rows name those temperatures. The headroom column was run again after the headroom bench was trimmed to sink a true 75 nA (design review F4). The resistor and capacitor corners (res and cap) move the MiM capacitance, which the specification's own corners leave at its typical value.

| Crossing | Process, passives | tuning_low worst | tuning_high worst | in_headroom at 1.5 V / 1.4 V | gain | prediction |
|---|---|---|---|---|---|---|
| slow and cold, largest C | ss, high | 2.03 Hz | 883 Hz | 0.298 / 0.196 V | 0.997 to 1.017 | 1.045 to 1.071 |
| slow transistors, smallest C | ss, low | 2.49 Hz | 1079 Hz | 0.298 / 0.196 V | 0.997 to 1.017 | 1.173 to 1.202 |
| fast and hot, smallest C | ff, low | 2.95 Hz | 1227 Hz | 0.508 / 0.406 V | 1.007 to 1.030 | 1.069 to 1.132 |
| fast transistors, largest C | ff, high | 2.41 Hz | 1004 Hz | 0.508 / 0.406 V | 1.007 to 1.030 | 1.122 to 1.149 |
| fast nfets, slow pfets | sf, typical | 2.05 Hz | 924 Hz | 0.202 / 0.100 V | 0.995 to 1.015 | 1.053 to 1.102 |
| slow nfets, fast pfets | fs, typical | 2.95 Hz | 1175 Hz | 0.609 / 0.507 V | 1.009 to 1.035 | 1.015 to 1.021 |

The kit's library header names sf as slow nfets and fast pfets, but its sf parameter file makes the pfets slower than at ss (the lvt pfet's threshold shift is -0.149 against -0.090 at ss) and the nfets fast, so for this all-pfet cell sf is the slowest process point. Every row holds at every crossing at 1.5 V. The tightest figure is the voltage at IN at sf and 0 C, 0.202 V at 1.5 V against the row's 0.15 V. At 1.4 V it falls to 0.100 V, so the stretch row `in_headroom_1v4` would miss at that crossing. The case is listed as `misses:crossing_sf_cold_in_headroom_1v4` in `signoff/pending`. The predictor takes the typical MiM capacitance, so it reads up to 1.20 where the capacitors are at their low corner, within the row's 1.5. The tune bench's prediction needs device tables at each process corner, so `make chosen-tables` writes them for sf and fs as well.
