# Leaky integrate-and-fire neuron

The neuron takes the current that a synapse sources from OUT into IN and fires a full-swing pulse on SPIKE at a rate proportional to it. IN is attenuated by 40 in two mirrors, integrated on a MiM membrane of about 4 pF, and compared with a threshold of two gate-source voltages. When the membrane crosses the threshold, a chain of current-starved inverters fires the output, a refractory capacitor is charged to a clamped level, and the reset nfet it holds on empties the membrane until the IREFR mirror has discharged it. The schematic is `xschem/neuron.sch`, its testbench `xschem/tb_neuron.sch`, and its rows are in `signoff/neuron.limits.toml`. The neuron is not laid out yet, so every figure here is schematic-level.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 V to 1.95 V, stretch 1.4 V |
| IN | input | current sourced into an nfet diode, 2.5 nA to 75 nA, IN between 0.25 V and 0.51 V |
| SPIKE | output | pulse to VDD, about 32 us wide at ITHR 1 nA, into 20 fF |
| ILEAK | input | pfet diode to VDD; the membrane leaks ILEAK / 64 |
| IREFR | input | pfet diode to VDD; the refractory capacitor discharges at IREFR / 64 |
| ITHR | input | pfet diode to VDD; loads the threshold stage, starves the inverters and charges the refractory capacitor |

Each bias is sunk from its pin, 0.1 nA to 100 nA. The benches of the rate rows set ILEAK to 0.1 nA, IREFR to 100 nA and ITHR to 1 nA.

## Design

| Group | Devices | Sizes (W/L in um, mult) | Purpose |
|---|---|---|---|
| Input attenuator | M_A, M_AO with cascodes M_AT, M_AC; M_P, M_PO | nfet 2/8 x 8 to 2/8 x 1, cascodes 4/1; pfet 2/8 x 5 to 2/8 x 1 | I_IN / 40 into the membrane |
| Membrane | C_M | MiM 20 x 20, five units (4.06 pF by the kit's area term) | integrates the attenuated input |
| Leak | M_LD, M_LM, M_LN, M_LO | pfet 1/4 x 8 to x 1, nfet 1/4 x 8 to x 1 | sinks ILEAK / 64 from the membrane |
| Threshold | M_T1 over diode M_T2, load M_TL from M_TD | nfet 2/1; pfet 1/2 x 4 | fires at two gate-source voltages at ITHR |
| Hysteresis | M_HY | nfet 1/0.5 | shorts M_T2 once the first inverter has switched |
| Inverters | M_1*, M_2* starved from ITHR; M_3*, M_4*, M_O* | stage 1 at 2 ITHR, stage 2 at 16 ITHR; 0.42/4, 0.42/0.5, output 1/0.5 and 0.5/0.5 | sharpen the edge in steps |
| Refractory | M_RS, M_RC, clamp M_K1 and M_K2, gate M_RP and M_RN, C_R | M_RC 1/2 x 32 (8 ITHR); clamp 1/1; C_R MiM 8 x 8 | charges C_R to the clamp during the spike |
| Refractory discharge | M_FD, M_FM, M_FN, M_FO, gate M_FG | pfet 1/4 x 8 to x 1, nfet 1/4 x 8 to x 1, M_FG 1/1 | discharges C_R at IREFR / 64 once the spike has ended |
| Reset | M_RST | nfet 0.42/4 | empties the membrane while C_R is high |

The rate at 10 nA is I_IN / (40 C_M dV), where dV is the membrane's swing from its reset level to the threshold, plus a dead time of the spike and the refractory period. At tt and 27 C the membrane swings 0.758 V, so C dV / I gives 80.7 Hz, and the rate read from the same run is 81.0 Hz (`tests/test_neuron_hand.py`).

At rest the membrane sits at 0 V, T is at VDD and every ITHR-derived branch except the starving bias is cut off, so the rest current is the three pin currents and the three second branches (1/8, 1/4 and 1/8 of them), 3.5 nA with each bias at 1 nA.

### Changes from the plan's topology

The plan's probe figures did not hold with real sizes in four places, and the design was changed as follows.

- Supply sag. With a plain 8:1 nfet mirror the attenuated current rose 5.4% from 1.5 V to 1.95 V at ss and 0 C, because M_AO's drain follows VDD. Longer devices did not help (L 20 um gave 5.3%), and the `supply_sensitivity` row read 5.12%. Cascodes M_AT and M_AC with their gates at IN hold both drains at the same level, and the attenuator now moves 1.1% (the row reads 1.40% at worst).
- Energy. A weak inverter after a starved one drew its crowbar current for the microseconds of a starved edge, 29 pJ per spike at ff, 70 C and 1.95 V. Five stages now sharpen the edge in steps (2 ITHR, 16 ITHR, a long weak inverter, a short one and the output), and the threshold load is ITHR itself. The row reads 4.9 pJ at worst.
- Refractory. A diode clamp on C_R discharged it within 2 ms, so the lowest refractory bias gave 0.9 ms instead of 20 ms or more. The clamp now sits on the charging source, behind a gate that opens after the spike, and the charging source is switched off at rest. A pfet gate alone stalled at sf and 1.95 V, where its body sits 1 V above its source, and left the neuron latched with SPIKE high. The nfet M_RN completes the gate. M_FG, gated by A4, holds the discharge off during the spike, because with ITHR at 0.1 nA and IREFR at 100 nA the charging current of 8 ITHR lost to the discharge of IREFR / 64 and the neuron latched with SPIKE high (design review N1).
- Leakage. An output inverter of L 0.15 um leaked 46 nA at ff, 70 C and 1.95 V, against a rest current of 5 nA. The output devices are 0.5 um long.

The attenuation is 8 in nfets and 5 in pfets (k = 40). A k of 48 left 51.8 Hz at ss, 0 C with high MiM, against the 50 Hz row, and k = 40 moves the rate window to 70 Hz to 104 Hz. The leak divides by 64, so the rheobase is about 0.63 ILEAK. Integrating upward needs the pfet mirror, whose mismatch (0.032 in the sizing study) a membrane referred to VDD would not have. We kept the plan's sense so that the threshold and the reset stay on VSS.

## Sizing study

`python -m elbin.neuron.sizing` runs 200 seeds of the kit's mismatch at each candidate size and writes `doc/neuron_sizing.md`. The nfet mirror's output, the pfet mirror's ratio and the threshold over its mean are added in quadrature to predict the rate spread. The attenuator of least gate area with a predicted spread of 0.05 or less (half the row, for the scatter of 40 samples) is W 2 um L 8 um in both mirrors, which predicts 0.040. The threshold pair's share stays below 1% from W 1 um L 1 um to W 2 um L 2 um, so it was held at W 2 um L 1 um. The `rate_spread` row over 40 transient samples read 0.045.

The pfet mirror's gate holds 6 units of 16 um2, about 0.8 pF, fed by I_IN / 8. At 10 nA that is a time constant near 20 us, and in the review's run a step of the input from 10 nA to 40 nA changed the membrane's slope within 0.2 ms.

## Benches

Every bench sources IN from an ideal current source on its own supply, so the current into VDD is the neuron's own, and uses gear integration. The rate, linearity and supply rows run at the lowest leak and the highest refractory bias (design review S1).

| Bench | What it does | Figures |
|---|---|---|
| `rate` | 10, 2.5, 30 and 75 nA, each for 2.2 periods at 50 Hz from a reset membrane; mismatch samples run 10 nA alone | `hz_at_10na`, `linearity_pct`, `in_min_v`, `in_max_v` |
| `sag` | 10 nA at the corner's VDD, midway and 1.95 V | `rate_change_pct` |
| `leak` | bisection of the input on the operating point at each end of the leak range, from a tenth to a hundred times the leak, 16 steps | `rheobase_low_na`, `rheobase_high_na` |
| `refractory` | 75 nA, IREFR at 100 nA and at 0.1 nA; from SPIKE's rise to the membrane's rise through 20 mV | `short_ms`, `long_ms` |
| `spike` | 10 nA into 20 fF for 66 ms, every spike judged | `swing_frac`, `width_us`, `rise_us` |
| `power` | operating point with no input and each bias at 1 nA; then one period at 10 nA | `rest_na`, `pj_per_spike` |

The post script `python -m elbin.post.neuron` computes the rate, linearity, supply change, refractory period, spike shape, energy and rheobase, and `tests/test_neuron_post.py` tests it. A neuron that fires has no operating point below its threshold, so the leak bench takes the lowest input whose operating point has SPIKE high. A transient at tt and 27 C, run before M_FG was added, confirms it at the highest leak: 1.2 times the bisected rheobase (79.3 nA) fires after 7.0 ms, and 0.9 times it (59.5 nA) leaves the membrane at 0.14 V after 40 ms. The energy is the charge from VDD over one period less the mean current of its middle fifth over the period. On one run at tt, 27 C and 1.5 V, ngspice's own `integ` and `avg` gave 2.71 pJ and the post 2.78 pJ, and the post gave 2.78 pJ on the signoff run of the same point.

Two more figures were checked at one point, at tt, 27 C and 1.5 V.

- Refractory. At the lowest refractory bias C_R (0.133 pF by the kit's area term) fell from the clamp's 0.966 V to 0.464 V at release, which at IREFR / 64 = 1.56 pA takes 42.7 ms by C dV / I. The post read 43.3 ms on the same run.
- Spike shape. With a time step of 0.1 us, ngspice's own `meas` gave a width of 32.8 us and a 10% to 90% rise of 0.021 us. The spike bench's step is at most 1 us, and on it the post read 32.0 us and 0.061 us, so the bench overstates a fast rise by about three times, which errs on the safe side of the 1 us row.

## Schematic-level figures

From `signoff run signoff/neuron.toml` of 2026-12-23 (SIGNOFF OPEN, every row met on the schematic, the layout items pending), at tt, ss and ff, 0, 27 and 70 C and the VDDs of each row.

| Row | Limit | Worst | Where |
|---|---|---|---|
| rate_low | at least 50 Hz | 69.9 Hz | ss, 0 C, 1.5 V |
| rate_high | at most 200 Hz | 104.5 Hz | ff, 70 C, 1.95 V |
| linearity | at most 10% | 6.32% | tt, 70 C |
| supply_sensitivity | at most 5% | 1.40% | ss, 0 C |
| rheobase_low | at most 0.5 nA | 0.125 nA | ff, 70 C |
| rheobase_high | at least 10 nA | 64.6 nA | ff, 70 C |
| refractory_short | at most 1 ms | 0.119 ms | ss, 0 C |
| refractory_long | at least 20 ms | 27.6 ms | ff, 70 C |
| spike_swing | at least 0.9 | 1.000 | ff, 70 C |
| spike_width | at least 1 us | 30.7 us | ff, 0 C |
| spike_edge | at most 1 us | 0.154 us | ff, 70 C |
| energy | at most 10 pJ | 4.86 pJ | ss, 27 C, 1.95 V |
| rest_current | at most 5 nA | 3.54 nA | ss, 70 C, 1.95 V |
| rate_spread | at most 0.10 | 0.045 | tt, 27 C, 40 samples |
| rate_low_1v4, rate_high_1v4 (stretch) | 50 Hz to 200 Hz | 69.6 Hz to 103.3 Hz | ss 0 C, ff 70 C at 1.4 V |
| supply_sensitivity_1v4 (stretch) | at most 5% | 1.64% | ss, 0 C, 1.4 V |

IN stays between 0.25 V and 0.51 V over the input range and the corners, inside the 0.2 V to VDD - 0.3 V that the synapse's OUT can drive.

The sag bench was run once more with IREFR at 4 nA (`signoff sim signoff/neuron.toml sag --at sag_refractory=4n`), which adds 1.10 ms to 1.31 ms to the period, so the refractory is about 1.2 ms. The rate moved 0.22% to 0.88% from 1.5 V to 1.95 V at tt, ss and ff and 0, 27 and 70 C, because C_R charges to the clamp and not to VDD (design review S1).

## Crossings

`signoff sim signoff/neuron_crossings.toml` ran every bench once, outside CI, on the schematic with M_FG, at ss with high and with low MiM and resistors at 0 C, at ff with low and with high passives at 70 C (1.4 V for the rows without a VDD of their own), at sf and 0 C and at fs and 70 C. Every row held.

| Row | Least | Greatest |
|---|---|---|
| rate at 10 nA | 62.1 Hz (ss, high passives, 0 C) | 118.1 Hz (ff, low passives, 70 C, 1.95 V) |
| linearity | 4.3% | 6.6% (sf, 70 C) |
| supply_sensitivity | 0.73% | 1.54% (ff, low passives, 0 C) |
| rheobase_low | 0.070 nA | 0.150 nA (sf, 70 C) |
| rheobase_high | 64.4 nA (sf, 70 C) | 66.8 nA |
| refractory_short | 0.095 ms | 0.132 ms (ss, high passives, 0 C) |
| refractory_long | 24.0 ms (ff, low passives, 70 C) | 53.1 ms |
| spike_width | 27.3 us (ff, low passives, 0 C) | 34.9 us |
| spike_edge | 0.029 us | 0.215 us (ff, high passives, 0 C) |
| energy | 2.36 pJ | 5.35 pJ (ff, high passives, 70 C, 1.95 V) |
| rest_current | 3.51 nA | 3.54 nA (sf, 70 C, 1.95 V) |

The first crossing run found the neuron latched at sf and 1.95 V (the pfet-only refractory gate) and the rate at 51.8 Hz at ss, 0 C and high MiM with k = 48. Both were mended as described under the changes above and the crossings were run again. The crossing corners are kept in `signoff/neuron_crossings.toml` for the runs after each change.

## Planted fault

`tests/faults/neuron_hysteresis_removed.patch` removes M_HY. Without it the membrane can rest at the threshold while the reset bleeds the input away, and the lowest input that fires at the lowest leak rose to 5.43 nA at ff and 2.36 nA at tt at 70 C, which `rheobase_low` catches. The spike rows do not catch it, because the starved inverters alone still gave full-swing pulses 28 us wide with a rise of 0.33 us in a run before M_FG. That entry stays in `signoff/neuron.toml` and is listed in `signoff/pending`.

## Open items

- The neuron is not laid out, so every row is pending on the extracted netlist and `area` is not measured.
- The spike rows miss the hysteresis fault (see above).
- The spike narrows as ITHR rises. At tt and 27 C it was 4.5 us wide at ITHR 10 nA and 1.01 us at 100 nA in a run outside the benches, and the review read 0.92 us at ff and 0 C (`misses:neuron_spike_width_top_ithr`).
- Every bench runs ITHR at 1 nA. The design review of the neuron (N2 to N7) found rows that fail at the ends of ITHR's range of 0.1 nA to 100 nA, which no row names: energy of 20.7 pJ at 10 nA and 263 pJ at 100 nA, a rate of 49.4 Hz and a spike of 0.92 us at 100 nA, and a refractory of 15.5 ms and a linearity of 13.9% at 0.1 nA and 0.3 nA. ITHR needs a rated range that the design holds, named in the rows, and benches at both of its ends. Each is listed in `signoff/pending`.
