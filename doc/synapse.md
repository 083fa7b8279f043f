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

## AC testbench

`xschem/tb_synapse_ac.sch` simulates the current gain against frequency at the 100 Hz setting, at tt, 27 C and VDD = 1.5 V. I_BIAS is 4.886 nA, the `setting_a` of that point in `elbin/sizing/chosen_figures.csv`. As in the benches, an nfet_01v8 mirror (W 4 um, L 2 um) fed by a 10 nA source sinks the input from IN through the 0 V source Vin, and OUT drives an nfet_01v8 diode of the same size through the 0 V source Vout. VPP is VDD - 0.5 V. A code block includes `benches/options.spice` and the kit's models, and the control block runs `ac dec 10 0.1 1e5` and prints the -3 dB corner `fc_hz` of the gain i(vout)/i(vin) and its value at 0.1 Hz.

A designer opens it from the `xschem/` folder with the kit's xschemrc and simulates it in ngspice from xschem's menu:

    cd xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc tb_synapse_ac.sch

`make netlist` also writes `build/xschem/tb_synapse_ac.spice`, which runs alone with `cd build/xschem && ngspice -b tb_synapse_ac.spice`. That run gave these figures on 2026-12-23.

| Figure | Value |
|---|---|
| corner fc_hz | 101.1 Hz |
| gain at 0.1 Hz | 1.009 |
