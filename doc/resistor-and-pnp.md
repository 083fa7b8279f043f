# Resistor and pnp parts

The bias generator of the next release needs two parts that we had not drawn yet, a res_xhigh_po segment and the pnp_05v5. Both are now primitives drawn from layers, with test cells that pass DRC and LVS alone. LVS does not compare resistor bodies and says nothing about a bipolar's behaviour, so we compare each extracted test cell with a hand calculation from the kit's models.

## Layers

The 2 kOhm/sq res_xhigh_po is made by the URPM implant (79/20). Magic calls the resulting body `uhrpoly`. The similarly named `xhrpoly` is the RPM implant (86/20), which Magic extracts as the 320 Ohm/sq res_high_po, so we do not use it here. The segment is drawn as:

- poly with the POLYRES marker (66/13) over the body, from one contact slot to the other,
- at each end a head of 0.19 um x 2.0 um slot contacts, spaced as Magic writes them, with li, mcons and a met1 pad,
- NPC, PSDM and URPM over the whole poly, grown as in Magic's GDS output style.

The pnp has a 3.4 um x 3.4 um p+ emitter in an n-well base with an n-tap ring. A p-tap ring outside the well is the collector. Magic reads n-well under the PNPID marker (82/44) as a pnp base, and it names the device sky130_fd_pr__pnp_05v5_W3p40L3p40 when the emitter area is 11.56 um².

| Test cell | Device | Ports |
|---|---|---|
| tc_res_xhigh_w0p35_l10 | sky130_fd_pr__res_xhigh_po_0p35, L = 10 um | R0 R1 VSS |
| tc_res_xhigh_w0p69_l20 | sky130_fd_pr__res_xhigh_po_0p69, L = 20 um | R0 R1 VSS |
| tc_res_xhigh_w1p41_l5 | sky130_fd_pr__res_xhigh_po_1p41, L = 5 um | R0 R1 VSS |
| tc_pnp_w3p4 | sky130_fd_pr__pnp_05v5_W3p40L3p40 | C B E |

Magic reports each resistor with the length we drew. It reads the head as the poly outside POLYRES grown 0.08 um into the body, so it measures a body 0.16 um short and adds the 0.16 um back in its device line.

## Resistance

We take the hand calculation from the terms of `sky130_fd_pr__res_xhigh_po` in `continuous/models_resistors.spice`, with tt values from `parameters_res_nom.spice`:

- R = 2 rhead + rbody,
- rbody0 = rsheet leff / (weff - 0.0672 max(0.69 - w, 0)), with rsheet = `sw_sky130_fd_pr__res_xhigh_po_rs` = 2000 Ohm/sq, leff = l - 0.0592 and weff = w - 0.056 + 2 `sw_polycd`,
- rhead0 = 188.2 / (weff - 0.0672 max(0.69 - w, 0) + 1.41), and rhead = rhead0 `sw_poly_head_res`.

The rows cover the three hand-written resistor cells and the six swept ones. The extracted figure is ngspice's resistance of the netlist from `signoff extract`, with 10 mV across the heads and both taken at the models' tnom of 25 C. The table comes from `build/venv/bin/python -m elbin.check.resistor`, and `tests/test_resistor_check.py` gives the tolerance and its reason.

| Cell | W (um) | L (um) | rhead (ohm) | rbody (ohm) | Hand (ohm) | Extracted (ohm) | Error |
|---|---|---|---|---|---|---|---|
| tc_res_xhigh_w0p35_l10 | 0.35 | 10 | 111.9 | 73322.7 | 73546.6 | 73546.6 | -0.0000% |
| tc_res_xhigh_w0p69_l20 | 0.69 | 20 | 92.1 | 62904.7 | 63088.9 | 63088.9 | +0.0000% |
| tc_res_xhigh_w1p41_l5 | 1.41 | 5 | 68.1 | 7298.1 | 7434.3 | 7434.3 | +0.0000% |
| sw_res_w0p35_l2 | 0.35 | 2 | 111.9 | 14315.2 | 14539.1 | 14539.1 | -0.0001% |
| sw_res_w0p35_l50 | 0.35 | 50 | 111.9 | 368360.2 | 368584.1 | 368584.0 | -0.0000% |
| sw_res_w0p69_l4 | 0.69 | 4 | 92.1 | 12431.5 | 12615.7 | 12615.7 | +0.0000% |
| sw_res_w1p41_l12 | 1.41 | 12 | 68.1 | 17637.8 | 17774.0 | 17774.0 | +0.0000% |
| sw_res_w2p85_l8 | 2.85 | 8 | 44.8 | 5684.2 | 5773.7 | 5773.7 | -0.0001% |
| sw_res_w5p73_l20 | 5.73 | 20 | 26.6 | 7028.8 | 7082.0 | 7082.0 | +0.0000% |

Two points matter for sizing the bias generator:

- rsheet L / W underestimates the body by 28% at W = 0.35 um, 8.5% at 0.69 um and 2.9% at 1.41 um, because of the width loss and the narrow-width term.
- ngspice ignores the body's tc1 and tc2. The body's value depends on its own voltage, so ngspice turns it into a behavioural resistor and drops its `.model resbody`. When we ran the deck in `build/check/tc_res_xhigh_w0p35_l10/` at 127 C, only the heads moved, by 40 Ohm. The model card gives the body tc1 = -2.47e-3 /K, so any temperature study of the bias current must add that coefficient itself.

## pnp slope

The bench `benches/pnp_gummel.spice` holds base and collector at 0 V and sweeps the emitter at 5 mV steps, at tt and 27 C. We fit VEB against ln IC by least squares over 1 nA to 100 nA, which is 24 points from 0.505 V to 0.62 V. The ideal slope is nf kT/q, where nf = 1.000 `dknfpp5x` = 1.0009 in the W3p40L3p40 subcircuit of `continuous/models_bjt.spice`. Its `tnf1` and `tnf2`, taken from `tref` = 30 C, bring nf to 1.00088 at 27 C. The table comes from `build/venv/bin/python -m elbin.check.pnp`, and `tests/test_pnp_check.py` gives the tolerance and its reason.

| Cell | Points | Slope (mV) | nf | nf kT/q (mV) | Error |
|---|---|---|---|---|---|
| tc_pnp_w3p4 | 24 | 26.070 | 1.00088 | 25.888 | +0.70% |

The 0.70% excess comes from the model's reverse Early voltage `var` = 4.3 V. In the Gummel-Poon base charge it gives 1/slope = 1/(nf kT/q) - 1/(var - VEB), which is 26.07 mV at VEB = 0.56 V. We confirmed this with a copy of the model card without `var`, whose slope came out at 25.889 mV. A PTAT stage built from two of these transistors will therefore see a ΔVBE about 0.7% above nf (kT/q) ln N.
