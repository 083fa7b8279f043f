# Follower study for the supply shift

The first cell's corner moves 15% to 16% from 1.5 V to 1.95 V at fixed bias, against the 10% of `supply_shift`. The cause is drain-induced barrier lowering in the follower M_F, whose drain sits at VSS, so its VDS grows with VDD and it needs less VSG for the same I_B. We ran follower variants on the schematic-level cell of `elbin.sizing.candidate.subcircuit`, with every other size taken from `elbin/sizing/chosen.toml`, in the nfet sink and load bench of `elbin/sizing/evaluate.py`.

## Variants

| Variant | M_F | M_C | Area (um2) |
|---|---|---|---|
| first_cell | pfet_01v8_lvt, 12 x W 10 L 1 | none | 272 |
| lvt_l1 | pfet_01v8_lvt, 6 x W 20 L 1 | none | 297 |
| lvt_l2 | pfet_01v8_lvt, 12 x W 20 L 2 | none | 802 |
| lvt_l4 | pfet_01v8_lvt, 24 x W 20 L 4 | none | 2653 |
| lvt_l8 | pfet_01v8_lvt, 48 x W 20 L 8 | none | 9712 |
| cascode_regular | pfet_01v8, 12 x W 10 L 1 | pfet_01v8_lvt, 2 x W 20 L 0.35 | 388 |
| cascode_lvt | pfet_01v8_lvt, 12 x W 10 L 1 | pfet_01v8_lvt, 2 x W 20 L 0.35 | 388 |
| cascode_lvt_wide | pfet_01v8_lvt, 18 x W 10 L 1 | pfet_01v8_lvt, 2 x W 20 L 0.35 | 491 |

- The lvt_l variants keep the first cell's W/L of 120 with the fewest fingers of at most 20 um.
- In every cascode M_F's drain goes to the source of M_C (node VC), whose gate is on IN and whose drain is on VSS. Both sit in the VPP island. M_F's VDS is then the difference of the two VSG, which follows IN and hence VDD.
- cascode_lvt_wide is the variant we added. It keeps the lvt follower and gives it half as many fingers again, to win back the VSG that the follower's lower VDS costs.
- The area is that of M_F and M_C, each in its own tap ring (`geometry.pfet_area`). It compares the variants and is not a cell area.

M_C was picked in each cascode as the smallest of six lvt sizes that leaves M_F at least 4 UT (94.2 mV) at ss, 0 C and 1.4 V. The check took the least VDS over I_BIAS of 0.1, 1, 10 and 59 nA, each at 10 nA and 75 nA in. The smallest size, 2 x W 20 L 0.35, passed in every variant. It left 114.5 mV in cascode_lvt and 104.6 mV in cascode_lvt_wide. The next size (4 x W 20 L 0.35) leaves 121.3 mV in cascode_lvt_wide for about 30 um2 more. An lvt M_C of the first follower's size (12 x W 10 L 1) left only 19 mV to 25 mV, because its VSG is then close to the follower's.

## Method

At each of tt 27 C, ss 0 C and ff 70 C, `python -m elbin.sizing.follower_study` sweeps I_BIAS from 0.3 nA to 100 nA at 1.5 V and 1.4 V and interpolates the 100 Hz setting. It then holds that I_BIAS and runs every supply of 1.4, 1.5, 1.8 and 1.95 V, and refines the bias until the reference corner lies within 0.5% of 100 Hz. The corner comes from `analysis.corner_frequency` on a 40-point-a-decade AC sweep with 10 nA in. The shift is the largest change of the corner from the reference supply to any supply above it. The headroom figure is V(IN) at 1.4 V with the highest rated I_BIAS (59 nA) and the sink trimmed to 75 nA within 0.1%. The decks load the kit's combined corner library as `elbin/sizing/spice.py` does.

## Results

Every figure below comes from `taskset -c 2,3 python -m elbin.sizing.follower_study` on 2026-12-23, which took 1.6 min on two cores and wrote `build/follower-study/table.md`. V1 and the follower's VDS are taken at the 1.5 V setting with 10 nA in. Without a cascode the follower's VDS equals V1.

| Variant | Point | I_BIAS at 1.5 V (nA) | Corner at 1.5 / 1.8 / 1.95 V (Hz) | Shift from 1.5 V | I_BIAS at 1.4 V (nA) | Corner at 1.4 / 1.5 / 1.8 / 1.95 V (Hz) | Shift from 1.4 V | V1 at 1.4 / 1.5 / 1.8 / 1.95 V (V) | VDS of M_F at 1.4 / 1.5 / 1.8 / 1.95 V (V) | IN at 75 nA, 1.4 V (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| first_cell | tt, 27 C | 4.834 | 100.0 / 89.4 / 84.9 | 15.09% | 4.638 | 100.0 / 96.0 / 85.9 / 81.6 | 18.47% | 0.762 / 0.862 / 1.160 / 1.309 | same as V1 | 0.435 |
| first_cell | ss, 0 C | 5.014 | 100.0 / 88.7 / 84.0 | 16.05% | 4.795 | 100.0 / 95.7 / 84.9 / 80.4 | 19.65% | 0.691 / 0.790 / 1.088 / 1.237 | same as V1 | 0.196 |
| first_cell | ff, 70 C | 4.888 | 100.0 / 90.4 / 86.3 | 13.75% | 4.711 | 100.0 / 96.4 / 87.2 / 83.2 | 16.80% | 0.868 / 0.968 / 1.266 / 1.415 | same as V1 | 0.750 |
| lvt_l1 | tt, 27 C | 4.907 | 100.0 / 89.4 / 84.9 | 15.09% | 4.709 | 100.0 / 96.0 / 85.9 / 81.5 | 18.47% | 0.762 / 0.862 / 1.160 / 1.309 | same as V1 | 0.436 |
| lvt_l1 | ss, 0 C | 5.170 | 100.0 / 88.7 / 84.0 | 16.06% | 4.945 | 100.0 / 95.7 / 84.9 / 80.4 | 19.66% | 0.691 / 0.790 / 1.088 / 1.237 | same as V1 | 0.198 |
| lvt_l1 | ff, 70 C | 4.897 | 100.0 / 90.4 / 86.3 | 13.75% | 4.720 | 100.0 / 96.4 / 87.2 / 83.2 | 16.80% | 0.868 / 0.968 / 1.266 / 1.415 | same as V1 | 0.750 |
| lvt_l2 | tt, 27 C | 2.438 | 100.4 / 94.3 / 91.4 | 8.89% | 2.375 | 100.0 / 97.8 / 91.9 / 89.2 | 10.84% | 0.762 / 0.862 / 1.160 / 1.309 | same as V1 | 0.411 |
| lvt_l2 | ss, 0 C | 2.425 | 100.3 / 93.7 / 90.7 | 9.58% | 2.360 | 100.1 / 97.7 / 91.2 / 88.4 | 11.71% | 0.691 / 0.790 / 1.088 / 1.237 | same as V1 | 0.174 |
| lvt_l2 | ff, 70 C | 2.739 | 100.0 / 94.6 / 92.1 | 7.97% | 2.685 | 100.0 / 98.1 / 92.7 / 90.3 | 9.72% | 0.868 / 0.968 / 1.266 / 1.415 | same as V1 | 0.726 |
| lvt_l4 | tt, 27 C | 3.069 | 100.4 / 96.8 / 95.1 | 5.29% | 3.018 | 100.0 / 98.7 / 95.2 / 93.5 | 6.49% | 0.762 / 0.862 / 1.160 / 1.309 | same as V1 | 0.419 |
| lvt_l4 | ss, 0 C | 3.378 | 100.0 / 96.1 / 94.2 | 5.77% | 3.330 | 100.0 / 98.6 / 94.8 / 92.9 | 7.09% | 0.691 / 0.790 / 1.088 / 1.237 | same as V1 | 0.184 |
| lvt_l4 | ff, 70 C | 3.089 | 100.3 / 97.1 / 95.6 | 4.69% | 3.058 | 100.4 / 99.3 / 96.2 / 94.7 | 5.71% | 0.868 / 0.968 / 1.266 / 1.415 | same as V1 | 0.731 |
| lvt_l8 | tt, 27 C | 2.199 | 100.0 / 98.0 / 97.1 | 2.93% | 2.184 | 100.0 / 99.3 / 97.4 / 96.4 | 3.57% | 0.762 / 0.862 / 1.160 / 1.309 | same as V1 | 0.407 |
| lvt_l8 | ss, 0 C | 2.381 | 100.1 / 97.9 / 96.9 | 3.21% | 2.363 | 100.1 / 99.3 / 97.2 / 96.2 | 3.91% | 0.691 / 0.790 / 1.088 / 1.237 | same as V1 | 0.173 |
| lvt_l8 | ff, 70 C | 2.294 | 100.4 / 98.7 / 97.8 | 2.57% | 2.281 | 100.5 / 99.9 / 98.2 / 97.3 | 3.14% | 0.868 / 0.968 / 1.266 / 1.415 | same as V1 | 0.719 |
| cascode_regular | every point | no 100 Hz setting from 0.3 nA to 100 nA | | | | | | | | sink out of saturation |
| cascode_lvt | tt, 27 C | 3.263 | 100.4 / 99.3 / 98.9 | 1.50% | 3.246 | 100.3 / 99.9 / 98.8 / 98.4 | 1.96% | 0.762 / 0.862 / 1.160 / 1.309 | 0.134 / 0.137 / 0.145 / 0.149 | 0.422 |
| cascode_lvt | ss, 0 C | 3.331 | 100.0 / 98.7 / 98.2 | 1.80% | 3.312 | 100.0 / 99.4 / 98.2 / 97.7 | 2.35% | 0.691 / 0.790 / 1.088 / 1.237 | 0.117 / 0.120 / 0.127 / 0.131 | 0.184 |
| cascode_lvt | ff, 70 C | 3.316 | 100.0 / 99.1 / 98.7 | 1.30% | 3.304 | 100.0 / 99.6 / 98.7 / 98.3 | 1.67% | 0.868 / 0.968 / 1.266 / 1.415 | 0.153 / 0.157 / 0.165 / 0.168 | 0.736 |
| cascode_lvt_wide | tt, 27 C | 4.800 | 100.0 / 98.8 / 98.3 | 1.70% | 4.775 | 100.0 / 99.5 / 98.3 / 97.8 | 2.21% | 0.762 / 0.862 / 1.160 / 1.309 | 0.123 / 0.126 / 0.134 / 0.137 | 0.438 |
| cascode_lvt_wide | ss, 0 C | 4.909 | 100.0 / 98.5 / 98.0 | 2.04% | 4.877 | 100.0 / 99.4 / 97.9 / 97.4 | 2.67% | 0.691 / 0.790 / 1.088 / 1.237 | 0.106 / 0.110 / 0.117 / 0.120 | 0.199 |
| cascode_lvt_wide | ff, 70 C | 4.905 | 100.0 / 99.0 / 98.6 | 1.44% | 4.884 | 100.0 / 99.6 / 98.6 / 98.2 | 1.86% | 0.868 / 0.968 / 1.266 / 1.415 | 0.141 / 0.144 / 0.152 / 0.156 | 0.754 |

The worst case of each variant, with the headroom cost against the first cell's 0.196 V at ss, 0 C and 1.4 V:

| Variant | Worst shift from 1.5 V | Worst shift from 1.4 V | IN headroom cost | Area (um2) |
|---|---|---|---|---|
| first_cell | 16.05% (ss, 0 C) | 19.65% | none | 272 |
| lvt_l1 | 16.06% | 19.66% | -1.0 mV | 297 |
| lvt_l2 | 9.58% | 11.71% | 22.9 mV | 802 |
| lvt_l4 | 5.77% | 7.09% | 12.4 mV | 2653 |
| lvt_l8 | 3.21% | 3.91% | 23.7 mV | 9712 |
| cascode_regular | no setting | no setting | IN collapses | 388 |
| cascode_lvt | 1.80% | 2.35% | 12.2 mV | 388 |
| cascode_lvt_wide | 2.04% | 2.67% | -2.2 mV | 491 |

A negative cost is a gain in headroom. The study counts up to 2 mV of cost as none, because lvt_l1 and the first cell, which differ only in their fingers, differ by 1 mV.

## Findings

- A longer follower at the same W/L lowers the shift by about 40% with each doubling of L. L 4 um is needed for 7%, at ten times the follower's area. The longer lvt follower also needs 12 mV to 24 mV more VSG at the headroom point, and a lower I_BIAS for 100 Hz (2.2 nA to 3.4 nA), which moves the whole rated range.
- The regular-vt follower breaks the cell. M_R takes its VSG from the follower, since its gate is on IN and its source on V1, so a regular follower's larger VSG turns the lvt M_R hard on and every corner from 0.3 nA to 100 nA of bias lies above 13 kHz. Its larger VSG also takes IN to about 0 V at ss, 0 C and 1.4 V, where the sink leaves saturation. A regular follower would need a regular M_R as well, which we did not run.
- A short lvt cascode on the first cell's follower holds the shift to 1.8% but costs 12 mV of headroom, because the follower's own barrier lowering at 0.12 V of VDS raises its VSG. It also lowers the 100 Hz setting to 3.3 nA.
- The wide cascode variant brings the headroom and the 100 Hz setting back to those of the first cell (4.8 nA to 4.9 nA) and keeps the shift at 2.04% or less, 2.67% from 1.4 V.

We recommend cascode_lvt_wide, an lvt follower of 18 fingers of W 10 um L 1 um over an lvt cascode M_C of 2 fingers of W 20 um L 0.35 um with its gate on IN. It is the only variant that holds the supply shift at 7% or less with no IN headroom cost, and it adds about 220 um2 of device area against lvt_l4's 2400 um2. M_F keeps 104.6 mV of VDS at ss, 0 C and 1.4 V, about 10 mV above 4 UT, so the sizing search should check that margin before it takes the smallest M_C.

## What was not run

- Only the three points tt 27 C, ss 0 C and ff 70 C were run, on nominal devices. The other six points of the sign-off grid, the sf and fs crossings (where the first cell's headroom is already 0.100 V at 1.4 V), and the resistor and capacitor corners were not.
- Mismatch was not run, so neither the corner spread nor M_C's own mismatch is known for any variant.
- Only the corner, the operating point and the headroom figure were run. Gain, THD, state shift, the step, start-up, the tuning ends at the lowest and highest rated bias, supply current and leakage at V1 were not. The lower 100 Hz setting of lvt_l2, lvt_l4, lvt_l8 and cascode_lvt moves tuning_low and tuning_high, which were not checked.
- No variant was drawn or extracted. The areas are devices in their own rings, not a floorplan, and the extra drain junction at VC and the cascode's capacitance were taken from the primitives' junctions only.
- A cascode gate at a diode drop below VPP was not run, because the cell has no sink for the diode's current. A gate on the bias line (VDD less M_BR's VSG) left M_F with no VDS at ss, 0 C and 1.4 V in a probe run outside the module, so it was not carried into the study.
