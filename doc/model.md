# Behavioural model and Verilog-A view

System designers who tile the synapse need a model they can integrate quickly and a view for their own simulations. `elbin/model` integrates the input-output relation of Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS" (Section IV-E, Eq. 15) for a sinusoidal input, and `veriloga/synapse.va` implements the same equation for ngspice. Both carry the loading of the follower by M_R (design review R10) and are compared here with the extracted cell.

## Equations

With z = (I/I0M)^hM the pseudovoltage of the quad, Eq. 15 is a linear lowpass in z with the time constant tau. M_R takes its current from V1, so the follower carries I_B less the current of M_R. Solving the node equation at V1 with both devices in weak inversion gives the current of M_R as G_R g / (1 + a g), where a = I0R / I0F is the share of the two devices in the island and g = 1 - z_in / z. The state equation therefore reads

    tau dz/dt = (z_in - z) / (1 + a g)

and the output is I0M z^(1/hM). With a = 0 it is Eq. 15 as printed. tau = C UT / G_R is the small-signal time constant at the mean input, and G_R is the current-like conductance of M_R at the level shift that the follower gives for I_B.

For the check of the method we integrate Eq. 8 of Section IV-A for a single input, the basic bulk cell, with x the output current over the mean input:

    eta tau x^(eta - 1) dx/dt = x_in - x^eta x_in^(1 - eta)

Linearised at the mean input, Eq. 8 has the time constant tau = (C UT / I01) (I_B / I0M)^(eta - 1). Eq. 9 prints the same time constant with a further factor eta. A small-signal run of the model at omega tau = 1 with the first form gives a gain of 0.7071, and at the corner of Eq. 9 it gives 0.814, so the first form is the corner of Eq. 8 itself.

## Method

`elbin.model.integrate` integrates either equation in the phase of the input with scipy's `solve_ivp` (DOP853, rtol 1e-10, atol 1e-12, no step longer than a fiftieth of a period), starting from the state of the mean input. It samples 256 points a period over 16 periods and takes the FFT over the last 8, with harmonics up to the ninth (`elbin.sim.fourier.harmonic_distortion`). The run counts as settled when the output in its last period differs from the period before the window by less than 1e-6 of its swing. A run that has not settled, a period count that leaves no period to settle in or is not a whole number, and a parameter that is not a finite number within its range each stop the model with a message that names the cause.

The corner is omega tau = 1 and the modulation is that of the input current, I = I_mean (1 + 0.5 sin omega t), unless a reading below says otherwise. The mean shift is the mean output over the mean input, less one.

## Eq. 8 as a check of the method

The paper gives about 3.8% THD at the corner for eta = 1.4 and modulation 0.5, with the mean output about 2% below the mean input (Section IV-A). The figures below come from `python -m elbin.model` (`make model`) on 2026-12-23.

| Reading of the corner | THD (%) | Mean shift (%) |
|---|---|---|
| Eq. 8 linearised at the mean input, omega tau = 1 (reported) | 3.84 | -1.33 |
| Eq. 9 as printed, with the further factor eta in tau | 3.78 | -0.89 |

Both readings lie within 0.2 percentage points of the paper's 3.8%, which `tests/test_model.py` holds for the reported one. The model reports 3.84% with the mean 1.33% low, so its mean shift is 0.7 points smaller than the paper's figure of about 2%. The design review's own integration (R5) gave the same 3.84% and 1.3%.

## Eq. 15 at hM = 1.4 recomputed

The paper gives about 4.2% THD at the corner for hM = 1.4 and modulation 0.5, with the mean output 2.6% above the mean input (Section IV-E). We tried the readings below, all from `python -m elbin.model` on 2026-12-23.

| Reading | THD (%) | Mean shift (%) |
|---|---|---|
| as printed, current modulated, omega tau = 1 (reported) | 1.62 | +1.31 |
| corner at omega tau = hM | 1.97 | +1.71 |
| corner at omega tau = 1/hM | 1.22 | +0.89 |
| corner where the large-signal gain is 1/sqrt(2), omega tau = 0.982 | 1.60 | +1.29 |
| exponent 1/hM, as Eq. 11 with hM and eta swapped | 1.17 | -0.94 |
| exponent hM^2, the slope factor counted in Eq. 7 and again in Eq. 15 | 3.86 | +3.12 |
| logarithm of the input modulated, I = I_mean exp(0.5 sin omega t) | 8.01 | +1.20 |
| logarithm modulated to the same peak, I = I_mean exp(ln 1.5 sin omega t) | 6.51 | +0.80 |
| pseudovoltage modulated, z_in = 1 + 0.5 sin omega t | 2.60 | +0.70 |
| THD of the pseudovoltage z in place of the output current | 3.26 | +3.56 |
| harmonic amplitudes summed rather than root-sum-squared | 1.89 | +1.31 |
| FFT over the first three periods from rest, not settled | 5.25 | |
| loading term of M_R at a = 0.25, which Eq. 15 does not have | 4.19 | +3.43 |

No reading of Eq. 15 gives 4.2%. The model reports 1.62% THD with the mean 1.31% high for Eq. 15 as printed. The nearest reading of the equation itself is the slope factor counted twice, at 3.86% with the mean 3.12% high, which is not the equation the paper prints. The loading term with a = 0.25 reaches 4.19%, but with the mean 3.43% high, and the paper's derivation has no such term. Results taken before the run settles depend on how long the run was, so they cannot explain a figure either.

The same method reproduces the paper's other simulated figure of the kind for Eq. 11, and misses the second figure for Eq. 15 by about the same factor as the first.

| Reading | THD (%) | Mean shift (%) | Paper THD (%) | Paper mean shift (%) |
|---|---|---|---|---|
| Eq. 11, hM = 1.25, eta = 1.4 (Section IV-B) | 0.44 | -0.35 | 0.3 | -0.3 |
| Eq. 15, hM = 1.3, follower at 1.4 (Section IV-E) | 1.22 | +0.98 | 2.7 | +1.9 |

Our THD from Eq. 15 is 4.05 times hM - 1 at both slope factors, while the paper's figures are 10.5 and 9 times hM - 1. We could not find what the paper integrated for its Eq. 15 figures, and the model reports the recomputed 1.62%.

## Loading term against the probe

Design review R10 simulated a probe (quad W 20 um L 1 um, lvt M_R W 1 um L 1 um, lvt follower W 4 um L 1 um) with a of about 0.25 and got 5.36% THD at tt and 27 C. The quad's hM at 5 nA to 15 nA in the sizing tables of `make sizing` is 1.596 there, and the model gives 5.26% with a = 0.25 against 2.41% with a = 0. The loading term therefore accounts for the probe's excess distortion, and `tests/test_model.py` holds the model within one percentage point of the probe.

## Chosen point against the extracted cell

For the chosen point, hM is the quad's fit at 5 nA to 15 nA and a is `elbin.sizing.predict.share`, both from the chosen device tables in `elbin/sizing/tables/chosen`. The model figures come from `python -m elbin.model` (`make model`) and the extracted cell's from its thd bench, `signoff sim signoff/synapse.toml thd --corner tt,ss,ff --at temp=27 --at vdd=1.5`, both on the revised cell at commit 42e6818 on 2026-12-23. The bench runs at its own 100 Hz setting with a 10 nA mean input, modulation 0.5 and a 100 Hz sine, and takes the FFT over the last 8 of 12 periods.

| Corner | hM | a | Model THD (%) | Model THD, a = 0 (%) | Extracted THD (%) | Model less extracted (points) |
|---|---|---|---|---|---|---|
| tt | 1.3895 | 0.0092 | 1.68 | 1.58 | 0.97 | +0.71 |
| ss | 1.3900 | 0.0090 | 1.68 | 1.58 | 0.99 | +0.69 |
| ff | 1.3891 | 0.0096 | 1.68 | 1.58 | 0.94 | +0.74 |

The model is 0.7 points above the extracted cell at all three corners, and the loading term accounts for 0.1 points of its figure. On the first cell the gap was 0.6 points. The sizing study found the same bias at schematic level, where Eq. 15 with the large-signal hM overstated the transient's THD by 0.3 to 1.2 points (`doc/sizing.md`). The slope factors of M_F and M_R in the island are 1.481 and 1.483 at tt and 27 C in the chosen device tables of commit 42e6818, so their difference moves tau with the input by well under 1% and does not explain the gap. We have not traced the rest of it, so the model is a bound on the cell's THD rather than a prediction.

## Verilog-A view

`veriloga/synapse.va` has the cell's ports in the order of its symbol, VDD VPP VSS IN OUT IBIAS. Its parameters are model parameters, set on the `.model` card, since ngspice refuses a Verilog-A parameter on the instance line unless it is marked as an instance parameter.

- IBIAS draws I_BIAS from VDD by a diode law. `bias_drop` and `bias_slope` set the pin's voltage only, and are the module's defaults, since no table holds the bias mirror.
- IN draws I_in from VDD with V(VDD, IN) = input_drop + hM UT ln(I_in / 10 nA), so the pin's voltage is the log-compressed input, as on the cell. `input_drop` is VDD - V1 at 10 nA plus the follower's source-gate voltage at the 100 Hz setting, from the chosen tables.
- An internal node holds VDD - V0, and its equation is the state equation above with the capacitor current C dV/dt, so the internal currents are those of M_R.
- OUT sources I0M z^(1/hM).

The corner is set from I_BIAS by the relation of the sizing tables. For each corner and temperature, `elbin.model.card` evaluates G_R at 25 biases over the rated range with `elbin.sizing.predict` (the follower curve at k_B I_BIAS, then the resistor curve at that source-gate voltage) and fits ln G_R as a cubic in ln(I_BIAS / 1 nA). The card generator fails when the fit misses the curves by more than 1% at any corner and temperature, and it wrote every card of the revised cell in `make veriloga-check` on 2026-12-23. C is the MiM array, the gate of M_OUT and the drain of M_R from the tables, as in the predictor, plus the wiring at V0 of the extracted cell, 151.2 fF in `make veriloga-check` on 2026-12-23, which the generator reads from `signoff extract` and checks against the chosen number of MiM units. The weak-inversion loading has no solution once z_in / z passes 1 + 1/a, so the view holds the denominator 1 + a g smoothly above 0.05 to keep Newton on one branch. Steps on the two pins are limited as at a diode, which lets the operating point converge without gmin stepping.

`make veriloga` compiles the view with OpenVAF (`openvaf -E warnings`, so that a warning also fails) into `build/veriloga/synapse.osdi` and writes the cards for tt, ss and ff at 0, 27 and 70 C to `build/veriloga/synapse_models.spice`, named `synapse_CORNER_TEMP`. Neither file is committed. A deck loads the view with `pre_osdi` in a leading `.control` block and includes `benches/options.spice`. The card at tt and 27 C holds these values (`make veriloga`, run by `make veriloga-check` at commit 42e6818 on 2026-12-23).

| Parameter | Value |
|---|---|
| quad_slope | 1.3895 |
| share | 0.009225 |
| input_drop | 0.8776 V |
| capacitance | 2.5873 pF |
| conductance_fit0 to 3 | -25.594, 0.99678, -0.0010779, -0.00043155 |

## View against the extracted cell

`benches/synapse/veriloga.spice` simulates the extracted cell and the view side by side in one ngspice run at tt, 27 C and 1.5 V. Each has its own nfet_01v8 sink and load as in the other benches, and a current-controlled source copies the cell's bias to the view. The deck searches the cell's 100 Hz setting with `benches/corner_search.spice`, runs the 100 Hz sine there, and sweeps both at the lowest and highest rated I_BIAS. Its post, `elbin.post.veriloga`, finds every corner and THD from the raw files and fails with a message when a corner of the view lies more than 10% from the cell's or the THD differs by more than one percentage point. It also fails at any other corner, temperature or supply, since the deck names the card of tt and 27 C.

`make veriloga-check` builds the view and its cards and runs the bench with `signoff sim signoff/synapse.toml veriloga --corner tt --at temp=27`, which simulates the extracted cell. It is part of `make test`. The run at commit 42e6818 on 2026-12-23 gave the figures below. The search started from `setting_a` (5.212 nA), where the extracted cell's corner was 94.5 Hz, and settled at 5.52 nA.

| Point | I_BIAS | Cell corner (Hz) | View corner (Hz) | Difference | Bound |
|---|---|---|---|---|---|
| 100 Hz setting | 5.52 nA | 99.94 | 99.51 | 0.43% | 10% |
| lowest rated bias | 120 pA | 2.215 | 2.201 | 0.65% | 10% |
| highest rated bias | 53 nA | 915.3 | 912.8 | 0.27% | 10% |

| Figure | Cell | View | Difference | Bound |
|---|---|---|---|---|
| THD at the 100 Hz setting | 0.98% | 1.66% | +0.68 points | 1 point |

The view's THD is the model's, 0.7 points above the cell's as in the table of the previous section, which leaves 0.3 points to the bound. Without the wiring at V0 the view's C would be 2.436 pF instead of 2.587 pF. The corners scale as 1/C, so they would rise by 6.2% and lie 5.5% to 5.9% above the cell's (computed from the card and the figures above, not simulated). That is inside the bound, but the wiring is what keeps the view within 1% of the cell.

## Tests

`tests/test_model.py` holds the THD of a linear system (hM = 1 and eta = 1 with modulation 0.05) below 0.05%, the Eq. 8 check within 0.2 points of 3.8%, the recomputed Eq. 15 figure, the probe of R10 within one point, and the failures with a message for a broken period count, a run that has not settled, a garbled parameter, a garbled corner and a broken extracted netlist. `tests/test_veriloga.py` compiles the view from source with OpenVAF into a folder of its own and fails when OpenVAF reports an error or is missing, loads it in ngspice between ideal sources and compares its operating point and corner with the card, and fails with ngspice's message on a card with a parameter out of range or a name the view does not have. It also holds the card generator to the view's parameter names and the bench's post to its raw files and its corner.

## Items closed

| Pending item | Closed by |
|---|---|
| `elbin:model:eq15` | `python -m elbin.model` and `tests/test_model.py` on 2026-12-23. They integrate Eq. 15 with the loading term by scipy, give 3.84% from Eq. 8 against the paper's 3.8%, and set the chosen point beside the extracted cell's thd bench at tt, ss and ff |
| `elbin:model:thd_recomputed` | the recomputation of `python -m elbin.model` on 2026-12-23, with every reading recorded above. No reading gives the paper's 4.2%, and the model reports 1.62% |
| `elbin:view:veriloga` | `make veriloga-check` on 2026-12-23, which ran the view that OpenVAF had compiled from `veriloga/synapse.va` the same day and found it within 0.65% of the extracted cell's corners and 0.68 points of its THD |
