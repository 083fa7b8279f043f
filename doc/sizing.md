# Sizing from extracted devices

The synapse is sized from ngspice sweeps of the SKY130 pfets rather than from textbook constants. `make sizing` runs the sweeps at tt, ss and ff and at 0, 27 and 70 C, writes the device tables in `elbin/sizing/tables/`, and checks the relations of Shoemaker's paper and the corner predictor against schematic-level runs of the cell. All figures below come from that run, and the full tables are in `doc/sizing_results.md`, which the same run writes. On two cores it takes about 40 s.

## Device convention

Each pfet is described in weak inversion with its voltages and I0 referred to its own body (the n-well under it):

    I = I0 exp((VB - VG)/(eta UT)) [exp(-(VB - VS)/UT) - exp(-(VB - VD)/UT)]

I0 is therefore the current of a saturated device with gate and source at the body potential. In SKY130 this form does not hold with one I0 for all source voltages. The body effect is weaker than eta implies, so the body-referred I0 of an lvt M_R (W 0.42 um, L 4 um) at tt and 27 C is 5.0e-13 A with the source at the body and 9.1e-12 A with the source at V1 and the body at VDD. The table therefore gives I0 and eta at the source voltage where each device works.

## Method

One deck per process corner holds every device of the candidate list (pfet_01v8 and pfet_01v8_lvt at W/L of 8/1, 2/2, 20/1, 0.42/4 and 4/1 um) and loops over the three temperatures. A pfet_01v8 of W 8 um and L 1 um, diode-connected at 10 nA, sets V1 for the devices whose source sits there. The source-gate voltage is swept from -0.45 V to 1.5 V in 0.5 mV steps.

- I0 and eta come from a straight-line fit of ln I against VSG at VSD = 0.2 V, over a drain current of 10 pA to 1 nA per square of W/L (never below 1 pA). eta is the inverse of slope times UT, and I0 is the intercept carried to VG = VB. The rows cover the source at the body (VSB = 0, which stands for a device at VDD in the VDD well and at VPP in the island alike), and the source at V1 with the body at VDD or at VPP.
- For the quad candidates a second fit over 5 nA to 15 nA gives the slope factor hM that Eq. 15 needs at a 10 nA mean input with modulation 0.5.
- The follower curve is VSG against current of M_F with its source at V1, its drain at VSS and its body at VPP or VDD, on a grid of eight points a decade from 1 pA to 10 uA, as far as the sweep to VSG = 1.5 V reaches.
- The resistor curve is UT times the channel conductance at VSD = 0 (the current-like G_R of the paper), taken from two sweeps at VSD = +1 mV and -1 mV whose difference cancels the junction and gmin currents. It starts where G_R rises above 1 fA for good.
- An AC probe at V1 gives the gate capacitance of M_OUT (20.7 fF to 20.9 fF) and the drain capacitance of M_R, which the predictor adds to C.

The sweep step matters. ngspice starts each sweep point from the solution of the one before and accepts a current below abstol that is still off by roughly half the square of the step in units of eta UT. At 5 mV that was 0.7% in current and up to 13% in the extrapolated I0 of the regular devices, and at 0.5 mV it is below 0.01% on the behavioural test device.

The cell runs use `elbin/sizing/synapse_candidate.spice`: the lead candidate with an ideal 2 pF capacitor, the bias mirror M_BR and M_B (pfet_01v8, W 2 um, L 4 um, k_B = 1) and a port for the well of M_R. Every bench sinks IN through an nfet_01v8 mirror fed by the bench's current source, measures the input and output currents with 0 V sources, and loads OUT with an nfet_01v8 diode. The corner is the -3 dB point of the current gain in an AC sweep from 10 uHz to 10 MHz at 20 points a decade.

## Extracted values

The lead candidate gives these values, with the source of M_R and M_F at V1 and their body at VPP (from `make sizing`).

| Corner | T (C) | V1 (V) | hM, 5 to 15 nA | M_R I0 (A) | M_R eta | M_F I0 (A) | M_F eta |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.676 | 1.931 | 3.48e-13 | 1.490 | 1.82e-11 | 1.525 |
| tt | 27 | 0.735 | 1.754 | 1.55e-12 | 1.466 | 8.13e-11 | 1.513 |
| tt | 70 | 0.823 | 1.578 | 1.50e-11 | 1.450 | 6.84e-10 | 1.510 |
| ss | 0 | 0.664 | 1.934 | 1.51e-14 | 1.480 | 1.55e-12 | 1.521 |
| ss | 27 | 0.722 | 1.759 | 8.47e-14 | 1.457 | 8.67e-12 | 1.510 |
| ss | 70 | 0.810 | 1.581 | 1.12e-12 | 1.444 | 9.81e-11 | 1.508 |
| ff | 0 | 0.689 | 1.927 | 7.30e-12 | 1.502 | 2.11e-10 | 1.531 |
| ff | 27 | 0.748 | 1.752 | 2.59e-11 | 1.475 | 7.54e-10 | 1.517 |
| ff | 70 | 0.836 | 1.576 | 1.82e-10 | 1.458 | 4.72e-09 | 1.512 |

The slope factor in the weak-inversion window is 1.4 to 1.6 for every device. The quad works in moderate inversion at 5 nA to 15 nA, where hM is 1.58 at 70 C and 1.93 at 0 C.

## Basic cell of Fig. 2

M_1 is an lvt device (W 4 um, L 1 um) with its gate and source on IN, 2 pF to VDD and the lead quad, and the figures come from `make sizing`. With the well of M_1 tied to IN the body effect is absent, as Section III assumes.

- With the well on IN, tau = C UT / I01 with I01 the fitted I0 at VSB = 0 gives 0.38 to 0.62 of the simulated tau. The fit window lies above the zero-bias point and eta rises at lower currents, so the extrapolated I0 is two to three times too large. The conductance read from the resistor curve at VSG = 0 gives 0.91 to 0.99 (0.84 at ff and 70 C). Tau changes by less than 5% from 5 nA to 50 nA except at ff and 70 C (22%).
- With the well on VDD, as in bulk, C UT / I01 is 9e-4 to 1.2e-2 of the simulated tau and useless. The Section IV-A form with I0 and eta at the source voltage V1 gives 0.31 to 3.0, and the resistor curve 0.97 to 1.23 where it reaches VSG = 0. Tau grows by 1.4 to 2.0 times from 5 nA to 50 nA, the state dependence of Eq. 9. At ss and 0 C the cell sits near 53 s whatever the input, which is the floor of the simulation rather than the device.

## Follower cell and the well term

The follower cell was run in three arrangements: M_R in the VPP island (lead), M_R in the VDD well with VPP = VDD - 0.5 V, and VPP = VDD. The weak-inversion closed form of the architecture, with unequal slope factors of M_F and M_R and I0 and eta fitted at the source voltage V1, gives 0.46 to 0.65 of the simulated tau in the lead arrangement for I_BIAS from 20 pA to 5 nA. Its error is the same extrapolation error as in the basic cell, so the closed form is kept for the weak-inversion study only.

With M_R in the VDD well, lowering VPP from VDD to VDD - 0.5 V lengthens tau at 1 nA by the factors below (from `make sizing`).

| Corner | T (C) | Simulated | exp(+(1 - 1/eta_R) 0.5 V/UT) | Paper's sign | Closed form, unequal eta |
|---|---|---|---|---|---|
| tt | 0 | 27.4 | 600 | 0.0017 | 23.6 |
| tt | 27 | 24.0 | 256 | 0.0039 | 21.4 |
| tt | 70 | 19.5 | 105 | 0.0095 | 18.4 |
| ss | 0 | 29.0 | 543 | 0.0018 | 24.2 |
| ss | 27 | 25.0 | 240 | 0.0042 | 21.8 |
| ss | 70 | 19.8 | 100 | 0.0100 | 18.6 |
| ff | 0 | 25.8 | 672 | 0.0015 | 23.2 |
| ff | 27 | 23.0 | 278 | 0.0036 | 21.2 |
| ff | 70 | 19.1 | 111 | 0.0090 | 18.3 |

The simulation settles design review R1. The well term lengthens tau, so its sign is that of the architecture and opposite to the expression printed in Section IV-E. Its size is 19 to 29 in SKY130, not the 100 to 670 that one slope factor per device predicts, because the body effect of these pfets is weaker than their gate slope factor implies. The closed form with I0 and eta fitted at the real source and body voltages comes within 20% of it. With M_R in the island the same change of VPP moves tau by 10% to 17% only, as Eq. 12 to 14 expect.

## Eq. 15 against the transient

The lead arrangement runs at the bias for 100 Hz with a 10 nA mean input and modulation 0.5 at 100 Hz, and the FFT covers the last 8 of 12 periods (from `make sizing`). Eq. 15 uses hM from the 5 nA to 15 nA fit and tau = 1/(2 pi 100 Hz).

| Corner | T (C) | I_BIAS (nA) | THD sim (%) | THD Eq. 15 (%) | Mean shift sim (%) | Mean shift Eq. 15 (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 1.88 | 2.69 | 3.74 | +2.10 | +3.03 |
| tt | 27 | 1.99 | 2.35 | 3.04 | +1.82 | +2.46 |
| tt | 70 | 2.17 | 1.90 | 2.34 | +1.44 | +1.89 |
| ss | 0 | 3.25 | 2.51 | 3.75 | +2.01 | +3.04 |
| ss | 27 | 3.45 | 2.19 | 3.06 | +1.75 | +2.47 |
| ss | 70 | 3.73 | 1.75 | 2.35 | +1.38 | +1.90 |
| ff | 0 | 1.15 | 2.89 | 3.73 | +2.22 | +3.01 |
| ff | 27 | 1.22 | 2.54 | 3.03 | +1.93 | +2.45 |
| ff | 70 | 1.34 | 2.07 | 2.33 | +1.53 | +1.88 |

Eq. 15 with the large-signal hM overstates the distortion by 0.3 to 1.2 points and the mean shift by a third, so it is a safe bound for the THD constraint of the search. The input mirror alone adds about 0.3% THD. The bias for 100 Hz (1.2 nA to 3.7 nA) agrees with the feasibility run.

## Corner predictor

`elbin.sizing.predict.corner_frequency` reads the committed tables. It takes I_B = k_B I_BIAS, reads the source-gate voltage of M_F from its curve, reads G_R of M_R at that voltage from the resistor curve, and returns fc = G_R / (2 pi C UT) with C the capacitor plus the gate of M_OUT and the drain of M_R. It raises an error when I_B or the voltage lies outside the curves. The tune bench's prediction_ratio calls it with the corner, the temperature and the arrangement.

The table gives the worst ratio either way of predicted to simulated corner over I_BIAS of 20 pA to 50 nA, where the simulated corners of the lead arrangement span 0.44 Hz to 3.3 kHz (from `make sizing`).

| Corner | T (C) | Island (lead) | M_R in the VDD well | VPP = VDD |
|---|---|---|---|---|
| tt | 0 | 1.004 | 1.160 | 1.004 |
| tt | 27 | 1.003 | 1.149 | 1.006 |
| tt | 70 | 1.056 | 2.580 | 1.066 |
| ss | 0 | 1.007 | 1.305 | 1.009 |
| ss | 27 | 1.007 | 1.275 | 1.007 |
| ss | 70 | 1.100 | 3.852 | 1.120 |
| ff | 0 | 1.002 | 1.093 | 1.004 |
| ff | 27 | 1.002 | 1.089 | 1.004 |
| ff | 70 | 1.033 | 1.948 | 1.040 |

The lead arrangement stays within 1.1 at all nine points, and the worst points are at the lowest bias and 70 C. With M_R in the VDD well the predictor exceeds the limit of 1.5 at 70 C by 72% (tt), 157% (ss) and 30% (ff), always at 20 pA. There the junction leakage of the M_R drain into V0 acts as a parasitic pseudo-resistor (Section IV-A), the simulated corner sits above the prediction and the passband gain falls to 0.63. The predictor has no leakage term, so for the VDD well it holds only above about 0.1 nA at 70 C.

Other devices get tables of their own from `elbin.sizing.extract.extract_tables`. It takes the quad that sets V1 and whose gate is probed, the followers and the resistors, runs one device deck per corner for just those devices with the fits of each, and writes the four tables into a folder that the predictor then reads. A multi-finger device is given by its total W. The drain probe sees the first resistor of the list. `elbin.sizing.predict.share` returns a = I0R / I0F from the weak-inversion fits with the source at V1 and the body of each device in the arrangement.

## Search

`make sizing-search` (`python -m elbin.sizing.search`) picks the synapse's sizes and its rated bias range. It writes the chosen point to `elbin/sizing/chosen.toml`, its figures at every corner, temperature and supply to `elbin/sizing/chosen_figures.csv`, and its report to `doc/sizing_search.md`. The schematic and the layout take their sizes from the chosen file. `make test` re-evaluates the chosen point alone (`make chosen-check`) and fails if its committed figures change. The search itself runs by hand.

Each candidate is simulated as the layout will draw it. The quad, the follower and the bias mirror are written one finger to an instance with the kit's m, and every finger carries the junction areas and perimeters of the strips our primitives draw, split between neighbouring fingers and with the gate edge in the perimeter, as Magic extracts them (`elbin/sizing/geometry.py`). C is the kit's cap_mim_m3_1 in square units. IN is sunk through the nfet_01v8 mirror and OUT loads an nfet_01v8 diode, and every deck includes `benches/options.spice`.

The evaluation takes three steps, with up to 15 candidates in one deck per process corner and each at 1.4 V, 1.5 V and 1.95 V.

- A sweep of I_BIAS from 1 pA to 0.1 uA at four points a decade gives the corner at 10 nA. The rated range is read from it at 1.5 V and 1.95 V. The lowest rated bias is the largest that keeps the corner at or below 2.7 Hz at every point, rounded down to two digits, and the highest is the smallest that gives 830 Hz or more everywhere, rounded up. Both targets lie 10% inside the search's bounds. The 100 Hz setting is read at each point.
- At the 100 Hz setting the deck measures the corner at 5, 10, 20 and 50 nA and the supply current. At the lowest and highest rated bias it measures the corner and the passband gain, at the highest bias with 75 nA sunk the voltage at IN, and with no bias at all the drain current of the follower at 10 nA in. With no bias, everything that flows into V1 leaves through the follower's channel, so that current is the leakage into V1. The current into VSS is not used, because it also carries the follower's drain junction.
- The points that pass these figures get two transients at 1.4 V and 1.5 V: THD of the output at the 100 Hz setting (10 nA mean, modulation 0.5, FFT over the last 8 of 12 periods) and the lowest IN voltage while the input steps from 5 nA to 75 nA and back, at the 100 Hz setting and at the highest bias.

The share a = I0R / I0F and the predictor's worst ratio over the rated range come from device tables that `extract_tables` writes for each quad with its followers and resistors. The predictor reads the follower curve at the whole of I_B. Reading it at I_B / (1 + a), as the plan's review item R12 asks, made the prediction worse in a scratch tune run of a W 40 um quad with an lvt M_R of W 2 um and L 1 um and a W 40 um lvt follower (predicted over simulated 0.75 to 0.86 in the island, against 0.997 to 1.010 at the whole I_B). In DC the drain of M_R sits at V1, so M_R carries no current and the follower carries all of I_B.

The bounds are in `elbin/sizing/judge.py`. Every bound holds at all nine corner and temperature points at 1.5 V, the tuning and gain bounds at 1.95 V too, and the leakage at ff and 70 C. Three bounds came with the revision for tiling.

- The spread is the sigma over mean of the corner over seeds 1 to 40 of the kit's mismatch, at tt, 27 C and 1.5 V with I_BIAS held at the candidate's 100 Hz setting (`evaluate.spread_deck`), at most 0.07. It runs for the points that pass the screen, one deck a candidate, so a candidate's draws do not depend on the others in its batch.
- The supply shift is the largest change of the corner from 1.5 V to 1.8 V and 1.95 V at the bias of the 1.5 V setting, read from the sweeps by log-log interpolation, at most 7% at every point.
- The rated range must lie inside the bias generator's 100 pA to 60 nA.

Points that meet every bound are ranked by the area of the cell that `elbin/layout/synapse.py` draws for them, then by the number of bounds they meet at 1.4 V, then by the smaller spread. A point the layout module refuses has an infinite area, so it is never chosen.

Each new figure was set against a second route by `python -m elbin.sizing.search --check q10x1f4_rl3x18vpp_fl20x4f4_c10x10_k1` on 2026-12-23. The swept supply shift lies 0.04 to 1.16 points below direct runs at the fixed bias, so the 7% bound stands for about 8.2% run directly, and the worst direct figure from 1.5 V was 6.38% (ss, 0 C). The 40-seed spread of 0.0521 became 0.0548 over 200 seeds with one kit line a device and the kit's m, and 0.0474 over 200 seeds with one line a finger as the extracted layout has it. The 95% intervals of a 40-seed sigma are about 22% wide either way, which is why the bound sits below the row's 0.08.

The committed chosen point and report come from `time taskset -c 2-7 make sizing-search SEARCH_JOBS=6` on 2026-12-23, which evaluated 92 candidates in 760 s on six cores. The report itself carries no time, so that a rerun writes it identically.

## Open points

- The predictor needs a leakage term before the search can use it for M_R in the VDD well at low bias.
- Each set of tables holds V1 at the 10 nA mean input of its own quad. The 5 nA and 50 nA inputs of the state row move V1 and with it the follower and resistor curves in the VDD-well arrangement.
- The cell runs of `make sizing` still use `synapse_candidate.spice`, with an ideal capacitor and drawn junction areas of 0.29 um times W. The search's candidates use the kit's MiM device and the primitives' junctions.
- Magic writes a whole net's junction area and perimeter onto one shorted dummy, so the extracted cell will carry about one extra copy of that net's junction. The search does not model it.
