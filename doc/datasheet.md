# Synapse datasheet

Written by `make datasheet` (`python -m elbin.datasheet --block synapse`) from signoff's sign-off run and the runs listed at the end, together with the figures in `doc/datasheet/`. Edit the generator, not this file.

The synapse is a current-mode first-order log-domain lowpass on SKY130. The input current is sunk from IN, the output current is sourced from OUT, and one bias current into IBIAS sets the corner frequency, from 2.14 Hz to 938 Hz over the rated bias range at 27 C and 1.5 V. `doc/synapse.md` describes the circuit, its devices and its layout.

## Ports

The ports are listed in the order of the schematic's `.subckt` line and of `lef/synapse.lef`. Every pin lies on the edge of the cell, and the pins on the left and right edges are at different heights.

| Port | Direction | Use | Layer | Edge | Function | Range |
|---|---|---|---|---|---|---|
| VDD | inout | power | met2 | right | positive supply, n-well of the quad and the bias mirror, bottom plate of C | 1.5 V to 1.95 V |
| VPP | inout | power | met2 | left | n-well of the island that holds M_F and M_R, draws leakage only | VDD - 0.5 V, rising with VDD or before it and following it |
| VSS | inout | ground | met1 | bottom | ground, guard ring and drain of the follower | 0 V |
| IN | input | signal | met2 | left | input current, sunk by the driver's nfet | 2.5 nA to 75 nA, with IN at 0.15 V or more |
| OUT | output | signal | met2 | right | output current, sourced into the next stage | follows the input current |
| IBIAS | input | signal | met2 | right | follower bias reference, sunk by the bias generator | 120 pA to 53 nA |

## Operating range

The rows of the specification are judged over the rated range on the extracted cell. The benches sink IN through an nfet_01v8 mirror and load OUT with an nfet_01v8 diode, as the neighbouring stages would.

| Quantity | Rated | Note |
|---|---|---|
| VDD | 1.5 V to 1.95 V | 1.4 V on the stretch rows |
| VPP | VDD - 0.5 V, rising with VDD or before it and following it | n-well bias only |
| Temperature | 0 C to 70 C | rows judged at 0, 27, 70 C |
| Process | tt, ss, ff | corners of every row |
| I_BIAS | 120 pA to 53 nA | 5.212 nA for the 100 Hz setting at tt, 27 C and 1.5 V |
| Input current | 2.5 nA to 75 nA | 10 nA mean on the rows unless they name another |

## Specification

The table is signoff's own, from `signoff run signoff/synapse.toml` (signoff 1.6c), which ended in SIGNOFF PASS. Each row gives its worst figure over the corners, temperatures and supplies it names, on the extracted netlist. Stretch rows gate nothing and are printed for information. Every row that gates the cell is met.

| Row | Condition | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| `tuning_low` | corner frequency at the lowest rated follower bias | at most 20 | 2.405 Hz | ff, 0 C, 1.5 V | met |
| `tuning_high` | corner frequency at the highest rated follower bias | at least 500 | 798.9 Hz | ss, 70 C, 1.95 V | met |
| `prediction` | worst ratio, either way, of the sizing model's corner frequency to the simulated one over the rated bias range | at most 1.5 | 1.067 | ff, 0 C | met |
| `state_shift` | corner shift as the mean input goes from 5 nA to 50 nA, bias held at the 100 Hz setting | at most 10 | 0.9565% | ss, 70 C | met |
| `gain` | passband current gain, nominal devices | at least 0.7, at most 1.4 | 0.9974 | ss, 0 C, 1.5 V | met |
| `gain_yield` | share of 40 fixed-seed mismatch samples whose passband gain lies in the window gain_min to gain_max | at least 0.95 | 1 | tt, 0 C (mean of 40 samples) | met |
| `thd` | input and corner both at 100 Hz, mean input 10 nA, modulation 0.5 | at most 5 | 1.102% | ss, 0 C | met |
| `lowest_corner` | corner frequency at the lowest rated follower bias setting for long time constants | at most 5 | 2.405 Hz | ff, 0 C | met |
| `lowest_corner_gain` | passband current gain at that lowest corner | at least 0.8 | 0.9869 | ss, 70 C | met |
| `supply_current` | current from VDD and VPP, bias reference included, at the 100 Hz setting with a 10 nA mean input | at most 100 | 32.28 nA | ss, 70 C | met |
| `in_headroom` | lowest IN voltage with 75 nA sunk through the nfet mirror at the highest rated follower bias | at least 0.15 | 0.2046 V | ss, 0 C | met |
| `area` | figure `synapse.area_um2` | at most 2500 | 1745 um2 | the bounding box of synapse | met (stretch) |
| `noise_knee` | 1/f knee of the output current noise from .noise at the 100 Hz setting | no limit | 17.79 Hz | tt, 27 C | measured (stretch) |
| `tuning_low_1v4` | as `tuning_low`, at 1.4 V | at most 20 | 2.439 Hz | ff, 0 C, 1.4 V | met (stretch) |
| `tuning_high_1v4` | as `tuning_high`, at 1.4 V | at least 500 | 844.5 Hz | ss, 70 C, 1.4 V | met (stretch) |
| `state_shift_1v4` | as `state_shift`, at 1.4 V | at most 10 | 0.9388% | ss, 70 C, 1.4 V | met (stretch) |
| `gain_1v4` | as `gain`, at 1.4 V | at least 0.7, at most 1.4 | 0.9933 | ss, 0 C, 1.4 V | met (stretch) |
| `gain_yield_1v4` | as `gain_yield`, at 1.4 V | at least 0.95 | 1 | tt, 0 C, 1.4 V (mean of 40 samples) | met (stretch) |
| `thd_1v4` | as `thd`, at 1.4 V | at most 5 | 1.104% | ss, 0 C, 1.4 V | met (stretch) |
| `lowest_corner_1v4` | as `lowest_corner`, at 1.4 V | at most 5 | 2.439 Hz | ff, 0 C, 1.4 V | met (stretch) |
| `lowest_corner_gain_1v4` | as `lowest_corner_gain`, at 1.4 V | at least 0.8 | 0.9836 | ss, 70 C, 1.4 V | met (stretch) |
| `supply_current_1v4` | as `supply_current`, at 1.4 V | at most 100 | 32.11 nA | ss, 70 C, 1.4 V | met (stretch) |
| `in_headroom_1v4` | as `in_headroom`, at 1.4 V | at least 0.15 | 0.104 V | ss, 0 C, 1.4 V | missed (stretch) |
| `corner_spread` | sigma over mean of the corner over 40 fixed-seed mismatch samples, bias held at the 100 Hz setting of tt, 27 C and 1.5 V | at most 0.08 | 0.04662 | tt, 27 C (sigma/mean of 40 samples) | met |
| `supply_shift` | largest change of the corner, bias held at its 100 Hz setting for the corner's VDD, as VDD rises from the corner's VDD to 1.95 V with VPP = VDD - 0.5 V | at most 10 | 5.827% | ss, 0 C | met |
| `supply_shift_1v4` | as `supply_shift`, at 1.4 V | at most 10 | 7.157% | ss, 0 C, 1.4 V | met (stretch) |

## Tuning

One bias current sets the corner frequency. The tune bench sweeps I_BIAS in equal steps on a log scale and takes the -3 dB point of the current gain at each step, here at 27 C and 1.5 V.

![Corner frequency against I_BIAS at tt, ss and ff.](datasheet/tuning.png)

Corner frequency against I_BIAS at tt, ss and ff. Made by `signoff sim signoff/datasheet.toml tune --corner tt,ss,ff --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/tune`.

| Corner | At the lowest rated I_BIAS | At the highest rated I_BIAS | Ratio |
|---|---|---|---|
| tt | 2.22 Hz | 915 Hz | 413 |
| ss | 2.14 Hz | 890 Hz | 417 |
| ff | 2.29 Hz | 938 Hz | 409 |

## Current gain against frequency

The cell is a first-order lowpass for the input current. The figure shows its current gain at the lowest rated I_BIAS, at the 100 Hz setting and at the highest rated I_BIAS, at tt, 27 C and 1.5 V with a 10 nA mean input. The 100 Hz setting is the I_BIAS that the sizing search found for 100 Hz at tt, 5.21 nA, which puts the corner of the extracted cell at 94.5 Hz. Far above the corner the input loop shows as a bump in the gain, whose highest peak the table gives.

![Current gain against frequency at three biases.](datasheet/response.png)

Current gain against frequency at three biases. Made by `signoff sim signoff/datasheet.toml response --corner tt --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/response`.

| I_BIAS | Gain at 0.01 Hz | Corner | Input loop's bump |
|---|---|---|---|
| 120 pA | 1.012 | 2.22 Hz | -37.1 dB at 7.94 kHz |
| 5.21 nA | 1.006 | 94.5 Hz | -41.9 dB at 44.7 kHz |
| 53 nA | 1.002 | 915 Hz | none |

## Distortion against corner

I_BIAS is searched for each corner frequency, and a sine at that frequency modulates a 10 nA mean input by 0.5, as in the thd row. THD is taken by FFT of the output current over the last 8 of 12 periods, at 27 C and 1.5 V. The worst figure over the sweep is 1.32%.

![THD of the output current against the corner frequency, the input at the corner.](datasheet/distortion.png)

THD of the output current against the corner frequency, the input at the corner. Made by `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=5 --at signal_hz=5 --at step_s=0.0002 --samples 0 --out build/datasheet/distortion_5`, and so on to `distortion_500` with target_hz and signal_hz at each corner frequency and step_s a thousandth of its period.

| Corner frequency | tt | ss | ff |
|---|---|---|---|
| 5.00 Hz | 1.32% | 1.32% | 1.32% |
| 10.0 Hz | 1.26% | 1.27% | 1.26% |
| 20.0 Hz | 1.20% | 1.21% | 1.19% |
| 50.0 Hz | 1.08% | 1.09% | 1.06% |
| 100 Hz | 0.97% | 0.99% | 0.94% |
| 200 Hz | 0.84% | 0.87% | 0.81% |
| 500 Hz | 0.69% | 0.73% | 0.66% |

## Gain over global and mismatch variation

`make monte-carlo N=400` simulates the extracted cell at seeds 1 to 400 with the kit's `mc` section, which draws the process, and the mismatch switch on, at 27 C and 1.5 V with I_BIAS at the 100 Hz setting and a 10 nA mean input. `doc/monte_carlo.md` is its report, with the spread of the corner and the worst seeds. 400 of the 400 samples have their passband gain in the window 0.7 to 1.4 of the `gain` row. The `gain_yield` row above is signoff's own, 40 fixed-seed mismatch samples at each process corner.

![Passband gain of 400 samples, global and mismatch, with the window 0.7 to 1.4 dashed on the left: 400 of 400 inside, a yield of 100.0%.](datasheet/gain_histogram.png)

Passband gain of 400 samples, global and mismatch, with the window 0.7 to 1.4 dashed on the left: 400 of 400 inside, a yield of 100.0%. Made by `make monte-carlo N=400` on 2026-12-23, from its samples in `build/monte-carlo/400/samples.csv`.

| Samples | Inside 0.7 to 1.4 | Yield | Mean | Sigma | Least (seed) | Greatest (seed) |
|---|---|---|---|---|---|---|
| 400 | 400 | 100.0% | 1.009 | 0.0197 | 0.957 (199) | 1.081 (310) |

## Step response

The step bench steps the input from 5 nA to 75 nA and back at 27 C and 1.5 V, once at the 100 Hz setting and once at the highest rated I_BIAS. The delay is the time from the input's edge to the output's half way point, the worst of both edges and both biases, and the overshoot is given in percent of the step. The lowest IN voltage must stay above the driver's compliance.

![Input and output current of the step at the 100 Hz setting at tt, 27 C and 1.5 V.](datasheet/step.png)

Input and output current of the step at the 100 Hz setting at tt, 27 C and 1.5 V. Made by `signoff sim signoff/datasheet.toml step --corner tt,ss,ff --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/step`.

| Corner | Delay to half way | Overshoot | Lowest IN |
|---|---|---|---|
| tt | 1.54 ms | 0.00686% | 0.424 V |
| ss | 1.54 ms | 0.00621% | 0.325 V |
| ff | 1.55 ms | 0.00751% | 0.523 V |

## Noise

The knee is where the 1/f part of the output current noise falls to the white part, from .noise at the 100 Hz setting with a 10 nA mean input. The bench's nfet sink and load count with the cell.

![The 1/f and white parts of the output current noise at tt, 27 C and 1.5 V.](datasheet/noise.png)

The 1/f and white parts of the output current noise at tt, 27 C and 1.5 V. Made by `signoff sim signoff/datasheet.toml noise --corner tt --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/noise`.

| Where | Knee |
|---|---|
| tt, 27 C | 17.79 Hz |
| ss, 27 C | 18.02 Hz |
| ff, 27 C | 17.57 Hz |

## Area and layout

The cell is 55.58 um wide and 31.39 um high, 1745 um2 by signoff's bounding box, and its LEF macro is a CLASS BLOCK of that size.

![The layout in the kit's colours, with the wells, diffusion, poly, li1 to met4 and capm shown.](datasheet/layout.png)

The layout in the kit's colours, with the wells, diffusion, poly, li1 to met4 and capm shown. Made by KLayout's LayoutView (klayout.lay) from `build/gds/synapse.gds`, which `make gds` writes.

## Runs

The specification table comes from `signoff run signoff/synapse.toml`. The figures come from the runs below, which `make datasheet` starts after that run. They simulate the extracted netlist, and `signoff/datasheet.toml` adds the response and distortion benches to the synapse's configuration.

| Run | Command |
|---|---|
| `tune` | `signoff sim signoff/datasheet.toml tune --corner tt,ss,ff --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/tune` |
| `response` | `signoff sim signoff/datasheet.toml response --corner tt --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/response` |
| `step` | `signoff sim signoff/datasheet.toml step --corner tt,ss,ff --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/step` |
| `noise` | `signoff sim signoff/datasheet.toml noise --corner tt --at temp=27 --at vdd=1.5 --samples 0 --out build/datasheet/noise` |
| `distortion_5` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=5 --at signal_hz=5 --at step_s=0.0002 --samples 0 --out build/datasheet/distortion_5` |
| `distortion_10` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=10 --at signal_hz=10 --at step_s=0.0001 --samples 0 --out build/datasheet/distortion_10` |
| `distortion_20` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=20 --at signal_hz=20 --at step_s=5e-05 --samples 0 --out build/datasheet/distortion_20` |
| `distortion_50` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=50 --at signal_hz=50 --at step_s=2e-05 --samples 0 --out build/datasheet/distortion_50` |
| `distortion_100` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=100 --at signal_hz=100 --at step_s=1e-05 --samples 0 --out build/datasheet/distortion_100` |
| `distortion_200` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=200 --at signal_hz=200 --at step_s=5e-06 --samples 0 --out build/datasheet/distortion_200` |
| `distortion_500` | `signoff sim signoff/datasheet.toml distortion --corner tt,ss,ff --at temp=27 --at vdd=1.5 --at target_hz=500 --at signal_hz=500 --at step_s=2e-06 --samples 0 --out build/datasheet/distortion_500` |
