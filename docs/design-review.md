# Design review findings

The plan of the synapse went through one review round before work started, and a second reading of the plan and the specification was filed later as an issue. This note keeps our own record of each finding, the test or run that must show it is closed, and where it stands. A finding is marked closed only when that test or run has been made in full.

## First review

| Finding | Closed by | State |
|---|---|---|
| R1. The sign of the well term in the time constant, and a corner predictor built on the closed form | the tau_follower study with VPP = VDD against VPP = VDD - 0.5 V, and the `prediction` row at every corner | sign settled by the tau_follower study of `make sizing`, where lowering VPP by 0.5 V lengthened tau 19 to 29 times with M_R in the VDD well (`docs/sizing.md`). The predictor from extracted curves came within 1.10 of schematic-level AC runs at all nine points for the lead arrangement. The `prediction` row on the extracted cell is still open |
| R2. IN below ground behind an ideal sink | a bench run at ss, 0 C, 75 nA and the highest rated bias on the extracted cell, and a test that no bench deck drives IN with an ideal source | open, the synapse benches are not built yet |
| R3. Schematic-level rows not covered by the pending list | a CI run with the synapse schematic and benches in place before the layout, ending in SIGNOFF OPEN | open, the synapse schematic is not drawn yet |
| R4. gmin outside signoff | a pytest that fails when a deck lacks `benches/options.spice`, and one point of the sizing table compared with the same point simulated by signoff | closed. `tests/test_decks.py` fails on a deck without the include. The `table_point` row of `signoff/primitives.toml` biases the extracted `tc_pfet_island` where the follower curve of `make sizing` gives 10 pA and reads 0.991 to 1.007 times that current at tt, ss and ff (`signoff run signoff/primitives.toml`). The tt deck of that run, rerun by ngspice with the options file and gmin taken out of a copy of its header, read 13.0 pA |
| R5. Eq. 9 cannot check the THD method | a model test that reproduces 3.8% THD from Eq. 8 within 0.2 percentage points | open, the behavioural model is not built yet |
| R6. THD margin with the SKY130 slope factor | the sizing report's THD table at all nine corner and temperature points, and the `thd` row | open. `make sizing` gives THD at all nine points for the lead candidate (1.75% to 2.89% simulated, 2.33% to 3.75% from Eq. 15), but the search and the `thd` row are not built yet |
| R7. Supply current at the sizing point | the sizing report's bias table and the `supply_current` row | open, the sizing search is not built yet |
| R8. CI time | `make test` timed under `taskset -c 0,1` at the first layout of the synapse and at every review after it | open, the synapse has no layout yet |
| R9. Lowest bias below the leakage, and ringing at IN | the floor bench at ff and 70 C, and the IN peaking figure at the lowest rated bias | open, the synapse benches are not built yet |

## Second review

The second reading found its cases by reading the plan and the specification, with no simulation.

| Case | Rule for the part | State |
|---|---|---|
| 1. No gate checks IN at 75 nA and the top of the rated bias | A `headroom` bench of our own sinks 75 nA through the nfet_01v8 mirror at the highest rated I_BIAS and 1.5 V, at all nine corner and temperature points, on the extracted cell, and prints the voltage at IN. A row of `signoff/synapse.toml` fails it below 0.15 V, the compliance of the driver's sink in the port table. | not built yet, listed as `misses:in_headroom_75na` in `signoff/pending` |

Case 1 held for the plan as written. The bench table of the architecture prints the lowest IN voltage but judges it nowhere, the `state` bench stops at 50 nA, and only the schematic-level sizing search holds the 0.15 V bound. The bench and its row come with the synapse schematic, and the row can only be added once the bench exists, because a row with no bench fails signoff and the locked pending list takes no new synapse row.

## MiM over devices

The first review left open whether the MiM array may sit over the transistors, because the kit's older KLayout deck forbids capm across diffusion, poly, local interconnect and met1 edges while the newer one allows it. The test cell `tc_mim_over_pfet` places a 2x2 array of 5 um by 5 um units over a three-finger pfet with its n-well and n-tap, so capm edges cross n-well, diffusion, tap, poly, li and met1.

| Run | Result |
|---|---|
| `signoff run signoff/primitives.toml` with `tc_mim_over_pfet` in the cell list | DRC clean in both decks that signoff runs (the kit's `sky130A_mr.drc` in KLayout and Magic's full rules), LVS matched, SIGNOFF PASS |

The decks that signoff runs accept capm over devices, so the synapse floorplan may put the array over the transistors. The rule that forbids it, capm.10 ("capm must not straddle nwell, diff, tap, poly, li, m1"), stands only in the kit's older `sky130A.lydrc`, which signoff does not run. A pass here therefore does not show that capm.10 is met, and a tape-out that must meet it would need the array beside the devices.
