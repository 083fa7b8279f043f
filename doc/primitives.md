# Layout primitives

Every primitive is drawn by Python with klayout.db from rule values that `elbin/tech.py` reads from the kit's own rule files by rule name. Each primitive draws its device in a cell of its own, and `elbin/cells.py` places it in a test cell with its taps and port labels. A test cell is signed off alone in `signoff/primitives.toml` against a SPICE schematic, hand-written for the `tc_` cells and written by `python -m elbin.sweep` from `cells/sweep.tsv` for the `sw_` cells.

## Ports

| Primitive | Net | Metal | Place |
|---|---|---|---|
| pfet_01v8, pfet_01v8_lvt, nfet_01v8 | G | met1 | rail above the diffusion, over the gate contacts |
| | S | met1 | rail below the diffusion |
| | D | met2 | rail over the diffusion |
| quad | GA, DA | met1 | lines left of the rows |
| | GB, DB | met1 | lines right of the rows |
| | S | met1 | rail between the rows, shared by both |
| mirror (pfet_01v8 or nfet_01v8) | IN | met2 | gate rail above the row, joined to the reference drain on the left |
| | OUT | met2 | rail over the diffusion |
| | S | met1 | rail below the row |
| mim_array | TOP | met4 | strap over the top plates |
| | BOT | met3 | rail of the bottom plates |
| res_xhigh_po | R0, R1 | met1 | heads at the two ends |
| pnp_05v5 | E, B, C | met1 | emitter, base ring and collector ring |

The test cells add these ports.

| Test cell | Net | Metal | Place |
|---|---|---|---|
| plain and guarded pfet | B | met1 | n-tap strip above the gate rail |
| every cell with a p-tap strip | VSS | met1 | p-tap strip below the device |
| guarded pfet | VSS | met1 | bottom side of the p-tap guard ring |
| island pfet | VPP | met1 | bottom side of the island's n-tap ring |
| quad, pfet mirror | B | met1 | bottom side of the island's n-tap ring |
| nfet, nfet mirror | VSS | met1 | bottom side of the p-tap guard ring, which is the body |

## nfet

`elbin/primitives/nfet.py` draws nfet_01v8 with the pfet primitive's code, so the rails, strips, dummies and gate straps are the same and only the implant and the well differ. The diffusion gets nsdm at nsd.5a instead of psdm, and no n-well is drawn, since the device sits in the substrate. Its test cells put it inside a p-tap guard ring on VSS at least psdm.1 + psd.5a from everything drawn, and the ring is the body. The nfet flavour of the mirror is `mirror(..., device="nfet_01v8")` in the same ring.

- L runs from poly.1a (0.15 um) up, and a shorter L is refused with the rule. The blocks use 0.5 um or more on their low-current nodes.
- A gate shorter than a poly contact and its licon.8 enclosure (0.27 um) gets a gate strap that reaches licon.8 past its outer contacts, and each dummy contact gets a poly pad of licon.8 at its sides and licon.8a above and below. At the pfets' 0.35 um or more both are inside the gate already, so the pfet cells are unchanged (every existing test cell and the synapse XOR clean against the build before the change).
- `tests/test_nfet.py` compares the extracted four-finger cell `tc_nfet_f4_dummy` with the drawing. Its four working devices have 8 um2 of gate, W L times the fingers, and its drain carries 1.12 um2, two strips of the strip width by W, both within 0.1%.

## Taps and latch-up

Magic's full rules require every p-diffusion to lie within LU.3 of an n-tap contact in its own n-well. The kit builds the rule as a layer grown from the n-tap contacts in steps that stay inside the n-well, and the steps add up to 14.915 um, which `tech.rule("LU.3")` reads. When a test cell is drawn, `draw.check_tap_reach` grows the n-tap contact cuts by that distance inside the n-well and refuses the cell if any p-diffusion is left over.

- A plain or guarded pfet has an n-tap strip above its gate rail. Where that strip does not reach the bottom of the diffusion (from W of about 14 um), a second strip is drawn below the source rail in the same n-well. With both strips, W up to about 26 um is reached, and a wider device is refused.
- The quad has an n-tap strip under its shared source rail, between the two rows. It is contacted to li only, because the source rail passes over it on met1, and it joins B through the n-well. With the island's ring above and below, each row is reached at any length for unit W up to about 26 um.
- A mirror and an island pfet sit inside an n-tap ring, which reaches a single row from both sides.
- An nfet and an nfet mirror sit inside their p-tap guard ring, which Magic's full rules accepted for an nfet of W 20 um (`sw_nfet_w20_l0p5_f2`).

## Grid

Every vertex lies on the 5 nm grid for any W and L on that grid. Gate and dummy contacts are placed on the grid point nearest the centre of the gate on its low side, so a gate of odd length in 5 nm steps has its contact 2.5 nm off centre. The li of a short gate contact row is widened outward to the grid on both sides to keep li.5.

## Random draw

`make random-draw SEED=N COUNT=40` draws COUNT legal parameter sets over the nine swept kinds in turn, builds them in `build/random-draw/N`, and prints how many are clean in signoff's DRC, LVS and extraction. It is a score and never gates CI. A failing case it finds goes into `cells/sweep.tsv`, where it stays in the primitives sign-off for good.

| Run | Code | Clean | Failures |
|---|---|---|---|
| `make random-draw SEED=20261222 COUNT=40` | before the repair | 21 of 40 | 15 with off-grid vertices (x.1b), one of them with li.5, and 5 with LU.3, one of them off the grid too |
| `make random-draw SEED=20261222 COUNT=40` | after the repair | 40 of 40 | none |
| `make random-draw SEED=1 COUNT=40` | after the repair | 40 of 40 | none, one draw refused (a mirror of W 0.45 um, too narrow for two drain rails) |
| `make random-draw SEED=2 COUNT=40` | after the repair | 40 of 40 | none |
| `make random-draw SEED=20261223 COUNT=40` | with the nfet and nfet mirror kinds | 40 of 40 | none (five nfets and four nfet mirrors among them) |
| `make random-draw SEED=7 COUNT=40` | with the nfet and nfet mirror kinds | 40 of 40 | none |

All runs were made on 2026-12-23. A run of 40 cells takes about 22 s on two cores. An earlier draw of 40 with the same seed, made with a script that was not kept, scored 26 of 40, so the two draws are not the same cells.

## Layout check

`make layout-check` (`elbin/check/layout.py`) reads the built GDS of every cell in its table, flattens it and extracts its nets through contacts and vias, with the labels on li and metal. A listed cell without its GDS, a file that cannot be read, a top cell of another name or a missing layer fails the check. The table holds the guard, island and quad test cells, hand-written and swept. The synapse joins it with all three checks once its layout is built, and none of the checks reads a label other than VSS and VPP.

| Check | Passes when |
|---|---|
| `guard_ring` | The p-tap polygon with a hole that covers the most area is the guard ring. Every n-well, every diffusion and every other tap lies inside its inner edge, and the ring is joined to VSS. |
| `quad_dummies` | A quad row is a diffusion row whose gates, less the outermost at each end, lie on two nets, and a quad is two such rows on the same two nets. At each end of each row the outermost gate crosses the diffusion, is on no unit gate's net, has diffusion on both sides on its own net (a shorted device), has the length of the unit gates and lies at their spacing from the next gate. |
| `vpp_tap` | Every n-tap joined to the net labelled VPP lies in an n-well. In each such well the largest of these taps is a closed ring with p-diffusion of the well inside it, and no other diffusion or tap of the well lies outside the ring, which would mean that the island has merged with another well. |

A row runs along x or y, whichever way most of its gates cross the diffusion. Each end of a quad row reports only the first of these faults, in the order the table gives them.

## Crossings

The primitives' shortest bench, match, was run once outside CI at the crossings of the ranges by `signoff sim signoff/primitives_crossings.toml match --corner C --at vdd=1.4,1.5` on 2026-12-23. The configuration adds ss at 0 C with high passives, ff at 70 C with low passives, and the kit's sf and fs at 27 C. At each of them and at both supplies the drain current of the extracted four-finger cell, two-finger lvt cell and island cell equalled that of the kit device of its size (ratio 1.000 in each case). The table_point bench reads tables made at tt, ss and ff only, so it was not run at these crossings.
