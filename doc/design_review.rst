Design review findings
======================

These tables follow each finding of the plan's design review ("Design review of the synapse plan") from its failing case to the test or run that must close it, and a finding is marked closed only when that test or run has been made in full. Figures in the failing case and the fix are those of the review (its own calculations and schematic-level ngspice runs), and figures in the state come from the run named beside them. Equation numbers refer to Shoemaker, "A Methodology for Long Time Constant Log-Domain Filters in CMOS".

First review
------------

The first round found nine serious faults, and the plan was corrected before work started. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1. Well term of the time constant
     - The expression for tau in the plan shortens tau as VPP falls, against its own statement that the bias for a given corner rises about 150 times, and with a pfet slope factor of 2.2 it gives a factor of 3.8e4. At fixed source-gate voltage the lvt follower carried 3 to 31 times more current with its body at VPP than at VDD. At tt the corner rose far faster than I_B (6.8 Hz at 100 nA, 1090 Hz at 600 nA, regular M_R), and a predictor built on the closed form missed the ``prediction`` row by 5 times or more.
     - serious
     - One I0 convention, referred to the body of each device, and the derived formula with unequal body factors. The corner is predicted from extracted device curves (the source-gate voltage of the follower against I_B at its real body and source, and the conductance of M_R at that voltage). The closed form is kept for the weak-inversion study.
     - The tau_follower study with VPP = VDD against VPP = VDD - 0.5 V, and the ``prediction`` row at every corner.
     - Closed. The ``prediction`` row held on the extracted cell at all nine points in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 1.129 at worst (ff, 0 C). In the tau_follower study of ``make sizing``, lowering VPP by 0.5 V lengthened tau 19 to 29 times with M_R in the VDD well (``doc/sizing.md``). The predictor of ``make sizing`` came within 1.10 of the schematic-level AC runs at all nine points for the lead arrangement.
   * - R2. IN below ground behind an ideal sink
     - At ss, 0 C and 1.5 V, IN sat at -0.16 V with 100 nA of bias and at -0.24 V at the 500 Hz setting, yet every row passed because the ideal current source kept sinking below ground. The floor of 0.15 V in the plan came from one low-bias point.
     - serious
     - Every bench sinks IN through an nfet_01v8 mirror and measures the current with a 0 V source. IN of 0.15 V or more at 75 nA and the top of the rated bias is a constraint of the sizing search, and the benches print the lowest IN voltage.
     - A bench run on the extracted cell at ss, 0 C, 75 nA and the highest rated bias, and a test that no bench deck drives IN with an ideal source.
     - Closed. On the extracted cell ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``) gave ``headroom.in_min_v`` of 0.300 V at worst (ss, 0 C) and 0.200 V at 1.4 V, and 0.298 V and 0.196 V in the run of ``make test`` after the bench was trimmed to a true 75 nA (F4). At schematic level, in ``make sizing-search`` on 2026-12-23 (``doc/sizing_search.md``), the chosen point held IN at 0.301 V or more with 75 nA sunk through the nfet_01v8 mirror at the highest rated I_BIAS (59 nA), worst at ss and 0 C, and 0.200 V at 1.4 V. On the schematic, ``signoff run signoff/synapse.toml`` on 2026-12-23 gave ``headroom.in_min_v`` of 0.300 V at worst (ss, 0 C) and 0.200 V at 1.4 V, and ``tests/test_bench_sources.py`` fails on a bench deck that drives IN with an ideal current source.
   * - R3. Schematic-level rows not covered by the pending list
     - With a schematic but no layout, signoff judges the separate item ROW/schematic. On a small trial project the pending row NAME:spec:ROW covered ROW but not ROW/schematic, and the verdict was SIGNOFF FAIL.
     - serious
     - The locked pending list holds ``synapse:spec:*/schematic``, which the project narrows row by row.
     - A CI run with the synapse schematic and benches in place before the layout, ending in SIGNOFF OPEN.
     - Closed. With the schematic netlist and every bench in place and no layout, ``signoff run signoff/synapse.toml`` on 2026-12-23 judged each row on the schematic, met every one there and ended in SIGNOFF OPEN. No ``/schematic`` item failed, so ``signoff/pending`` needs no ``synapse:spec:*/schematic`` row.
   * - R4. gmin outside signoff
     - The sizing sweeps, our Monte Carlo and the Verilog-A comparison run ngspice outside signoff at the default gmin. A pfet (W 1 um, L 4 um) with 0.7 V across its drain junction leaked 0.71 pA instead of 0.011 pA. At C = 0.2 pF the 100 Hz setting then gave a gain of 0.86 instead of 0.99, and 0.24 instead of 0.87 at 10 nA of bias.
     - serious
     - One options file (``benches/options.spice``) is included by the ``[spice]`` settings of signoff and by every deck of ours.
     - A pytest that fails when a deck lacks the include, and one point of the sizing table compared with the same point simulated by signoff.
     - Closed. ``tests/test_decks.py`` fails on a bench deck without the include. The ``table_point`` row of ``signoff/primitives.toml`` biases the extracted ``tc_pfet_island`` where the follower curve of ``make sizing`` gives 10 pA, and ``signoff run signoff/primitives.toml`` read 0.991 to 1.007 times that current at tt, ss and ff. The tt deck of that run, rerun in ngspice from a copy with the options file and gmin taken out of its header, read 13.0 pA.
   * - R5. Eq. 9 cannot check the THD method
     - Eq. 9 is the small-signal equation, so integrating it gives no distortion and never the paper's 3.8%.
     - serious
     - Integrate Eq. 8 with a single input. It gave 3.84% THD with the mean 1.3% low at eta = 1.4, against the paper's 3.8% and 2%.
     - A model test that reproduces 3.8% THD from Eq. 8 within 0.2 percentage points.
     - Closed. ``python -m elbin.model`` on 2026-12-23 gave 3.84% THD from Eq. 8 at eta = 1.4 and modulation 0.5, with the mean 1.33% low, and ``tests/test_model.py`` holds it within 0.2 percentage points of 3.8% (``doc/model.md``).
   * - R6. THD margin with the SKY130 slope factor
     - The pfet slope factor at ss and 0 C is 2.28 to 2.30 (W 2 um, L 2 um). Eq. 15 gives 5.2% THD at that corner with hM = 2.3, and one schematic-level cell gave 4.96% at ss and 0 C. Another sizing gave 3.2%, so the margin depends on the quad.
     - serious
     - THD is a constraint of the sizing search at every corner, from Eq. 15 with the extracted hM and from the schematic. A wide quad (W 20 um, L 1 um) lowered the slope factor to 1.63 to 1.84.
     - The THD table of the sizing report at all nine corner and temperature points, and the ``thd`` row.
     - Closed. The ``thd`` row held on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 1.22% at worst (ss, 0 C). At schematic level, in ``make sizing-search`` on 2026-12-23 (``doc/sizing_search.md``), the chosen point's THD from the transient at the 100 Hz setting was 1.29% at worst (ss, 0 C) over all nine points at 1.5 V, and 1.29% at 1.4 V. Its quad of W 160 um a device is wide for a low slope factor.
   * - R7. Supply current at the sizing point
     - A regular M_R with a long lvt follower needs 680 nA of bias for 100 Hz, so the supply draws 0.87 to 1.37 uA against 100 nA. The search had no bound on the bias current.
     - serious
     - (1 + 1/k_B) I_B of 76 nA or less at the 100 Hz setting is a hard bound of the search at all nine points, and the type and size of the follower come out of the search. M_R in the VPP island with the follower is evaluated as well.
     - The bias table of the sizing report and the ``supply_current`` row.
     - Closed. The ``supply_current`` row held on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 34.2 nA at worst (ss, 70 C). At schematic level, in ``make sizing-search`` on 2026-12-23 (``doc/sizing_search.md``), the bias part of the supply, (1 + 1/k_B) I_B with k_B = 1, was 11.4 nA at worst at the 100 Hz setting (ss, 70 C) against the search's bound of 76 nA.
   * - R8. CI time
     - The locked rows imply about 449 bench runs, near 28 minutes on two cores, and about 50 minutes with our Monte Carlo, the faults, the drawn checks and the build. Running the synapse signoff in both ``make`` and ``make test`` would take about 78 minutes.
     - serious
     - CI runs ``make test`` only, with one signoff run per configuration. The gain bench uses the bias from the sizing table with no search, searches take two or three secant steps, and our Monte Carlo loops over seeds inside one ngspice process per worker.
     - ``make test`` timed under ``taskset -c 0,1`` at the first layout of the synapse and at every review after it.
     - Closed at the first layout. ``.ci/run``, which is ``make test`` with the tool checks, ran in a clean clone with an empty HOME in 8 min 5 s on 2026-12-23 as measured by ``time taskset -c 0,1 bash .ci/run`` (SIGNOFF PASS for the primitives and the synapse). After the Verilog-A check and the 40-sample Monte Carlo joined ``make test``, the same measurement gave 10 min 39 s. Every later review repeats it.
   * - R9. Lowest bias below the leakage, and ringing at IN
     - With an lvt M_R at ff and 70 C the 5 Hz corner needed about 110 fA of follower bias, below the tens of fA of junction leakage into V1, so leakage set the lowest corner. At 0.15 pA the impedance at IN peaked by 30 dB at 9 kHz, which the output does not show because the filter removes it.
     - serious
     - The lowest rated bias must be at least ten times the leakage into V1 at ff and 70 C. The tune and floor benches print the peaking of the impedance at IN. The earlier rule that the follower pole lie above the unity-gain frequency of the input loop at 75 nA cannot be met at pico-ampere bias, and the step bench of R11 replaces it.
     - The floor bench at ff and 70 C, and the IN peaking figure at the lowest rated bias.
     - Closed. In ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``) the floor bench met ``lowest_corner`` (2.34 Hz at worst, ff and 0 C, and within it at ff and 70 C) and ``lowest_corner_gain`` (0.953 at worst) on the extracted cell, and the tune and floor benches print the impedance peaking at IN, about 24 dB at the lowest rated bias. At schematic level, in ``make sizing-search`` on 2026-12-23 (``doc/sizing_search.md``), the follower's channel current with no bias at ff and 70 C, which is the leakage into V1 with the primitives' junction areas, was 0.09 pA, and the lowest rated I_BIAS (0.1 nA) is 1090 times that at 1.5 V and 1096 times at 1.95 V.

Smaller corrections
-------------------

The first review also made two minor corrections.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - VPP tap and LVS
     - The plan did not say that a missing VPP tap also fails LVS, because the body of the follower then floats.
     - minor
     - The plan now says so. Since the LU.3 repair the generator itself refuses an island with no n-tap within reach of its devices, and our layout check still names a ring that no VPP label reaches.
     - The planted fault ``vpp_tap_missing`` of ``signoff/primitives.toml``, which must make ``make gds`` fail with the LU.3 message, and ``vpp_label_off_tap``, which must make ``make layout-check`` print "no n-tap joined to VPP".
     - Open for LVS. Both faults were caught in ``signoff run signoff/primitives.toml`` on 2026-12-23. A cell without the tap can no longer be built, so no LVS run of one has been made.
   * - MiM over devices
     - The kit's older KLayout deck forbids capm across diffusion, poly, local interconnect and met1 edges, while the newer one allows MiM over devices.
     - minor
     - The test cells of the MiM primitive settle which deck signoff runs before the synapse floorplan puts the array over the transistors.
     - ``tc_mim_over_pfet`` in ``signoff run signoff/primitives.toml``.
     - Closed for the decks that signoff runs (see the section below).

Review of the sizing change
---------------------------

The sizing study and a schematic-level probe moved the plan toward a larger M_R and a follower bias of pico-amperes to nano-amperes, to win headroom at ss and 0 C. The review of that change checked each fault by a schematic-level ngspice run where a run could decide it. The probe has a quad of W 20 um and L 1 um, an lvt M_R of W 1 um and L 1 um and an lvt follower of W 4 um and L 1 um.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R10. M_R loads the follower
     - M_R takes its current from V1, so the follower carries I_B less a share a = I0R / I0F of it. The probe has a of about 0.25. Its transient at the 100 Hz setting (10 nA mean, modulation 0.5) gave 5.25%, 5.36% and 5.39% THD at ff 70 C, tt 27 C and ss 0 C, above the 5% row. Eq. 15 has no term in a.
     - serious
     - The search holds a at 0.05 or less and takes THD from the schematic transient. A W 20 um follower gave 2.9% to 3.1%, and the point with a W 40 um quad, M_R of W 2 um and L 1 um and a W 40 um follower gave 1.7% to 2.0%. The behavioural model and the Verilog-A view carry the loading term where a is not negligible.
     - THD from the transient at all nine points in the search report, the ``thd`` row, and a model test that reproduces the THD of the probe with a = 0.25 within one percentage point.
     - Closed. The ``thd`` row held on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 1.22% at worst. The model test is met, since the behavioural model with the quad's hM of 1.596 from ``make sizing`` and a = 0.25 gives 5.26% against the probe's 5.36% at tt and 27 C, which ``tests/test_model.py`` holds within one percentage point (``doc/model.md``). With ``python -m elbin.sizing.search --evaluate`` on 2026-12-23 the chosen point with its follower cut to one finger of W 5 um, which raises a to 0.25, gave 2.80% THD at worst (ff, 0 C) against 1.29% for the chosen point (a = 0.010), and its step bound failed (IN fell to 0.126 V). The search holds a at 0.05 or less and takes THD from the transient.
   * - R11. The peaking bound of the current gain cannot fail
     - The plan bounded the peaking of the output current gain to catch ringing in the input loop. The lowpass puts the resonance of the loop 380 to 7500 times above the corner, so the output cannot show it, and the probe measured no peaking at 5 nA to 75 nA. The quality factor of the loop is largest (4 to 6) when I_B is 1% to 2% of the input current, near the 100 Hz setting at 75 nA, which a step at the lowest bias misses.
     - moderate
     - The step bench steps the input from 5 nA to 75 nA and back at the 100 Hz setting and at the top of the rated bias, and the lowest IN voltage of the transient must stay at 0.15 V or more. The tune bench prints the peaking of the impedance at IN.
     - ``in_min_v`` of the step bench in the search report and on the extracted cell, and the overshoot figure of the datasheet.
     - Closed. On the extracted cell the step bench (``signoff sim`` at every corner, temperature and supply on 2026-12-23, ``doc/synapse.md``) gave a lowest IN of 0.281 V at 1.5 V and 0.182 V at 1.4 V (ss, 0 C). At schematic level, in ``make sizing-search`` on 2026-12-23 (``doc/sizing_search.md``), the lowest IN in the 5 nA to 75 nA step and back at the 100 Hz setting and at the highest rated bias was 0.285 V at 1.5 V and 0.185 V at 1.4 V, both at ss and 0 C. The step bench on the schematic (``signoff sim`` at every corner, temperature and supply on 2026-12-23, ``doc/synapse.md``) gave 0.284 V at 1.5 V and 0.184 V at 1.4 V, with no overshoot of the output. The tune and floor benches print the impedance peaking at IN, about 24 dB at the lowest rated bias.
   * - R12. The predictor's conductance was ambiguous
     - Read as a conductance in siemens, fc = G_R / (2 pi C UT) comes out about 39 times high and the ``prediction`` row fails everywhere. The plan did not name the current-like G_R (UT times the channel conductance), and with a as large as 0.05 the follower curve must be read at I_B / (1 + a).
     - minor
     - The plan names the current-like G_R and the share of the bias that the follower carries.
     - A predictor test at one point against a hand calculation, and the ``prediction`` row.
     - Closed. The ``prediction`` row held on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 1.129 at worst. ``elbin.sizing.predict.corner_frequency`` takes the current-like G_R, and ``tests/test_sizing_predict.py`` compares it at one point with a hand calculation from the tables within 1%. The reading at I_B / (1 + a) was tried and not adopted: in DC the drain of M_R sits at V1, so M_R carries none of the bias, and in a scratch tune run of a W 40 um lvt follower with an lvt M_R of W 2 um and L 1 um the reading at I_B / (1 + a) gave 0.75 to 0.86 of the simulated corner against 0.997 to 1.010 at the whole I_B. The search's predictor came within 1.041 of the simulated corner over the rated range at all nine points for the chosen point.
   * - R13. A probe figure was misquoted
     - The plan quoted the corner of the probe as 12 to 17 kHz at 2 nA, which contradicts linear tuning from 78 pA to 160 pA for 100 Hz. That run had reached 20 nA. At 2 nA the probe gave 1.6 to 1.9 kHz.
     - minor
     - The figure is corrected, and the top of the rated bias is set from the bias for 500 Hz at ss and 0 C with margin, below the bias where ``in_headroom`` fails.
     - The tune and headroom benches at ss and 0 C.
     - Closed. The tune and headroom benches on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``) met ``tuning_high`` (778 Hz at worst) and ``in_headroom`` (0.300 V) with the rated range set from the bias for 830 Hz at ss and 0 C. The plan now quotes 1.6 to 1.9 kHz at 2 nA.

The same reading found these sound: leakage into V1 and V0 at ff and 70 C (0.12 pA to 0.23 pA, against 15 pA to 50 pA of bias for 5 Hz at the new point), slewing at the 100 Hz setting, the figures at VDD 1.95 V, and start-up at the lowest bias (about 0.1 s, with no latched state).

Second reading
--------------

A second reading of the plan and the specification was filed later as an issue. It found its cases by reading alone, with no simulation, and gave them no severity.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Case 1. No gate checks IN at 75 nA and the top of the rated bias
     - The bench table of the plan prints the lowest IN voltage but judges it nowhere, the ``state`` bench stops at 50 nA, and only the schematic-level sizing search holds the 0.15 V bound.
     - not graded
     - The locked specification row ``in_headroom`` requires ``headroom.in_min_v`` of 0.15 V or more at all nine corner and temperature points, and its stretch twin ``in_headroom_1v4`` asks the same at 1.4 V. The ``headroom`` bench sinks 75 nA through the nfet_01v8 mirror at the highest rated I_BIAS on the extracted cell and prints the voltage at IN. The 0.15 V bound is the compliance of the nfet sink that drives IN, as the port table gives it.
     - The ``in_headroom`` row of ``signoff/synapse.toml`` at all nine points.
     - Closed. The ``in_headroom`` row held on the extracted cell in ``signoff run signoff/synapse.toml`` on 2026-12-23 (SIGNOFF PASS, ``doc/synapse.md``), 0.300 V at worst (ss, 0 C), and its stretch twin 0.200 V, and 0.298 V and 0.196 V after the bench was trimmed to a true 75 nA (F4). The row ``synapse:spec:in_headroom`` has left the pending list, as did the earlier miss ``misses:in_headroom_75na``.

Review of the built synapse
---------------------------

Once the synapse was sized, drawn and signed off, it was read for faults with only the locked specification, the plan and the documents of the chosen point and the layout to hand, and ngspice decks were run where a run could decide a fault. These runs are schematic-level unless a row names the extracted cell or netlist. No row of the specification failed at 1.5 V or 1.95 V. The review also found sound the predictor's reading at the whole I_B, the leakage into V1 (0.36 pA at zero bias at ff and 70 C, a margin of 280 against 10), VPP drawing leakage only, the state independence from 2.5 nA to 75 nA, and the impedance peaking at IN, which showed no sustained ringing. It noted that the bias range now runs from 0.1 nA to 59 nA rather than in pico-amperes, and that the IBIAS pin falls to 0.35 V at 59 nA at sf, 0 C and 1.4 V, which the bias generator of the next release must allow for.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1. The kit's sf corner is the slowest for the cell
     - The kit's sf parameter file makes the pfets slower than at ss (pfet_01v8_lvt threshold shift -0.149 against -0.090) and the nfets fast, though the library header names it slow N and fast P. At sf and 0 C the review's schematic-level runs gave IN of 0.205 V at 1.5 V and 0.105 V at 1.4 V with 75 nA at the highest bias, and 0.189 V and 0.091 V in the step, against 0.300 V and 0.200 V at ss. The locked rows run tt, ss and ff only, so CI does not watch this margin.
     - moderate
     - The crossings are relabelled in ``doc/synapse.md`` and ``signoff/crossings.toml``. The sizing search should hold its headroom, step, corner and gain bounds at sf and fs as well.
     - ``signoff sim signoff/crossings.toml headroom --corner sf_typical`` and the step bench at sf, 0 C, both at 0.15 V or more at 1.5 V, and a search report with sf and fs points.
     - Open. On the first cell, with the headroom bench trimmed to a true 75 nA, sf at 0 C gave 0.202 V at 1.5 V and 0.100 V at 1.4 V. On the revised cell the crossings of 2026-12-23 gave 0.112 V at 1.5 V, and at 1.4 V the sink could not reach 75 nA (``doc/synapse.md``, Crossings), listed as ``misses:crossing_sf_cold_in_headroom`` and ``misses:crossing_sf_cold_in_headroom_1v4``. The search has no sf or fs points yet.
   * - F2. A quoted mismatch spread of the gain could not be reproduced
     - A schematic-level run was quoted as spreading the 40 gain samples from 0.78 to 1.30. Runs of the review with the kit's mismatch (mult of 32 on the quad) gave 0.949 to 1.062 on the schematic at tt, ss and ff, and 0.950 to 1.030 on the extracted cell. The quoted spread fits a sigma taken per finger.
     - moderate
     - The sentence is removed from ``doc/synapse.md``. Which sampler and netlist gave the wider spread is to be found, since a spread four times too wide could fail a correct cell at ``gain_yield_1v4``.
     - The gain bench's 40 schematic samples at ss and 0 C with a sigma within 1.5 times that of the extracted cell.
     - Open. The ``gain_yield`` rows read 1 in every sample on the schematic and the extracted cell.
   * - F3. Magic counts the V0 junction twice
     - Magic writes a whole net's junction onto one shorted dummy, and the drain-side dummy of M_R carries V0's junction a second time. DC runs of the review in ngspice at 0.1 nA gave a floor gain of 0.972 on the extracted netlist and 1.008 with that dummy's source area and perimeter set to zero, against 1.006 on the schematic (ss, 70 C).
     - minor
     - The cause is written into ``doc/synapse.md``. The drain-side dummy of M_R could be dropped or its V0 diffusion shrunk, and the search could model V0's junction with a bound on V0 - V1 at the lowest bias and 70 C.
     - The floor bench on the extracted cell at ss and 70 C within 1% of the schematic.
     - Closed. M_R of the revised cell has no end dummies, so no shorted dummy carries V0's junction. The floor bench at ss, 70 C and 1.5 V gave a gain of 0.9869 on the extracted cell and 0.9868 on the schematic (``signoff sim signoff/synapse.toml floor --corner ss --at temp=70 --at vdd=1.5``, with and without ``--schematic``, 2026-12-23). ``misses:review_f3_v0_junction_twice`` has left the pending list.
   * - F4. The headroom bench sank less than 75 nA
     - At IN's low voltage the bench's nfet mirror sank 71.6 nA at ss, 0 C and 1.5 V, and 67.9 nA at sf, 0 C and 1.4 V, instead of 75 nA.
     - minor
     - ``benches/synapse/headroom.spice`` scales its reference until 75 nA flows into IN, fails the run when four trims do not reach it within 0.1%, and prints ``sunk_na``.
     - The headroom bench printing ``sunk_na = 75`` beside ``in_min_v``.
     - Closed. ``signoff sim`` on 2026-12-23 gave 0.298 V at ss, 0 C and 1.5 V and 0.196 V at 1.4 V on the schematic, with 75 nA sunk.
   * - F5. The quad's centre n-tap is tied to VDD through the well only
     - The n-tap under the quad's source rail is contacted to li only and reaches VDD through the n-well. It meets LU.3, but neither DRC nor LVS sees a tap with no low-resistance path to its supply.
     - minor
     - In the synapse, where the source and the body are both VDD, mcons can join the tap's li to the source rail. The primitive cannot, because its test cells keep S and B apart.
     - A layout check that every n-tap reaches its supply net through metal.
     - Open.
   * - F6. The step delay at the lowest bias is not reported
     - The plan's step bench prints the output delay at the lowest bias for the datasheet. A schematic-level ngspice run at ss, 0 C and 0.1 nA (a 2.10 Hz corner) gave a delay of 31 ms up and 70 ms down.
     - minor
     - The step bench prints ``delay_ms`` at the lowest rated bias as well.
     - The step bench at ss and 0 C with the lowest-bias delay in the datasheet.
     - Open.
   * - F7. The noise knee is the bench's sink
     - The ``noise_knee`` stretch row reads 10.6 Hz to 12 Hz, set by the 1/f noise of the bench's nfet sink, while the cell's own devices gave 0.18 Hz for the first cell alone.
     - minor
     - Report the cell's own contributions in the row and keep the sink's figure in the datasheet.
     - A noise bench run that lists each device's contribution.
     - Open. ``doc/synapse.md`` says which figure the row carries.

Random draw of the primitives
-----------------------------

A random draw of 40 legal parameter sets (``make random-draw SEED=20261222 COUNT=40``) found these faults in the generators. The scores before and after the repair are in ``doc/primitives.md``.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - P1. Gate contacts off the grid at odd lengths
     - The gate and dummy contacts were centred on the gate, which puts them on a half-grid point when L is an odd multiple of 5 nm (L = 0.355 um, 5.005 um). licon, mcon, li, npc and the met1 jogs of quads and mirrors followed (x.1b), a one-finger gate li was re-centred to 0.077 um of enclosure (li.5), and a quad had a 0.169 um contact where half-grid ends rounded apart (licon.3, ct.1_a).
     - serious
     - Contacts are placed on the grid at the nearest point on the low side of the centre, the li of a short gate contact row is widened outward to the grid on both sides, and the quad's via jogs are snapped the same way.
     - ``tests/test_grid_and_taps.py`` builds nine cells at odd lengths and finds no vertex off the 5 nm grid. The failing rows and four more at odd lengths are in ``cells/sweep.tsv`` and ``signoff run signoff/primitives.toml``.
     - Closed. All 85 test cells were clean in DRC and matched in LVS in ``signoff run signoff/primitives.toml`` on 2026-12-23.
   * - P2. p-diffusion beyond LU.3 of every n-tap
     - A plain pfet had one n-tap strip above its gate rail and failed Magic's LU.3 at W = 14.5 um and 20 um. A quad that is both tall and long (W 13.83 um, L 1.84 um, four fingers a unit) left the inner halves of its rows more than 15 um from the island's ring.
     - serious
     - The reach (14.915 um, the sum of the grows of Magic's ``ntap_reach`` layer) is read from the kit. A plain or guarded pfet gets a second n-tap below its source rail when the first does not reach, and the quad has an n-tap under its shared source rail, contacted to li only. Every test cell is checked for reach when it is drawn, and a size that the taps cannot reach is refused with the LU.3 message.
     - ``tests/test_grid_and_taps.py`` (diffusion at the reach passes and 5 nm past it fails, a plain pfet gets its second tap only when needed, sizes beyond two taps are refused). The plain pfets of W 14.5 um and 20 um and the tall quads are in the primitives sign-off.
     - Closed. The synapse layout calls the same reach check on its top cell.
   * - P3. Guard margin raised silently
     - ``elbin/cells.py`` raised a guard margin below 0.505 um to 0.505 um without saying so.
     - minor
     - A margin under psdm.1 + psd.5a is refused with the rule's name, and a negative island margin is refused.
     - ``tests/test_grid_and_taps.py``, a margin 5 nm under the rule and one at it.
     - Closed.
   * - P4. A size that is no number
     - A NaN or infinite W or L ended in a Python conversion error rather than a layout error naming the parameter.
     - minor
     - Every generator refuses a NaN, an infinite or a non-numeric size by its name before anything is drawn.
     - ``tests/test_grid_and_taps.py``, 56 cases over every generator.
     - Closed.

MiM over devices
----------------

The first review left open whether the MiM array may sit over the transistors. The test cell ``tc_mim_over_pfet`` places a 2x2 array of 5 um by 5 um units over a three-finger pfet with its n-well and n-tap, so capm edges cross n-well, diffusion, tap, poly, li and met1.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run signoff/primitives.toml`` with ``tc_mim_over_pfet`` in the cell list
     - DRC clean in both decks that signoff runs (the kit's ``sky130A_mr.drc`` in KLayout and Magic's full rules), LVS matched, SIGNOFF PASS.

The decks that signoff runs accept capm over devices, so the synapse floorplan may put the array over the transistors. The rule that forbids it, capm.10 ("capm must not straddle nwell, diff, tap, poly, li, m1"), stands only in the kit's older ``sky130A.lydrc``, which signoff does not run. A pass here does not show that capm.10 is met, and a tape-out that must meet it would need the array beside the devices.

Plan review of the second release
---------------------------------

The plan of the second release (the synapse revised for tiling, the neuron, the bias generator and the tile) was read for faults with only the requirements, the plan, the new locked rows and the synapse's documents to hand, and five short schematic-level ngspice decks were run where a number decided a fault. Five serious faults were found, and the plan and the new blocks' limits files were corrected before any block landed. No limit was changed. Figures in the failing case and the fix are those of the review, from its own calculations and those five runs. The lesser findings of the same reading are the minor rows at the end.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1. The neuron's rate rows contradicted ``refractory_long``
     - The rate rows were stated at the lowest refractory bias, where ``refractory_long`` requires 20 ms or more. The period is the refractory plus the integration, so the rate stays below 50 Hz at every corner (the probe's 27.5 ms at 0.1 nA caps it at 36 Hz), and linearity fails with it. With the refractory capacitor charged to VDD the refractory grows 38% from 1.5 V to 1.95 V. That moves the rate by about 25% there, and by 7% at 200 Hz even with a refractory of 1 ms.
     - serious
     - The rate, linearity and supply rows run at the highest refractory bias, which gives the shortest period. The refractory capacitor charges to a level clamped by a diode instead of VDD.
     - The neuron's rate and sag benches at the shortest refractory at every corner, and a run of the sag bench with a refractory of 1 ms.
     - Closed on the schematic. The rate, linearity and sag benches run with IREFR at 100 nA, the highest refractory bias, and the refractory capacitor charges through a gate to a diode clamp that is switched off at rest. In ``signoff run signoff/neuron.toml`` of 2026-12-23 the rate at 10 nA lay between 69.9 Hz and 104.5 Hz, linearity at 6.32% at worst and the supply sensitivity at 1.40% at worst. The sag bench with IREFR at 4 nA (a refractory of about 1.2 ms, ``signoff sim signoff/neuron.toml sag --at sag_refractory=4n``) moved the rate by 0.22% to 0.88% at tt, ss and ff and 0, 27 and 70 C (``doc/neuron.md``). The extracted neuron is the next layout issue's.
   * - S2. The generator could not bias the tile
     - With sixteen M_BR diodes in parallel the tile needs sixteen times one cell's bias, 78 nA for 100 Hz at tt and 27 C (about 97 nA at ss and 70 C), against the generator's 60 nA row. 500 Hz needs about 460 nA, which a core drawing four times its master current cannot afford under the generator's 1000 nA supply row.
     - serious
     - The tile's cells are the synapse without M_BR, and one diode at the tile's edge drives the gates of all sixteen M_B, so the tile's IBIAS is one cell's bias.
     - The tile's ``corner_match`` row at one cell's 100 Hz setting, and a system run of the generator driving the tile.
     - Open until the tile's ``corner_match`` row runs at one cell's 100 Hz setting and the generator drives the tile in a system run. The layout module draws the cell without M_BR (``synapse_nodiode``), which our layout check judges, but it is not signed off.
   * - S3. The generator's output window did not fit the synapse's bias diode
     - The plan put OUT 0.3 V to 0.7 V below VDD, but the synapse's M_BR (pfet_01v8 of W 2 um and L 4 um in two fingers) drops 0.81 V at the 100 Hz setting at tt and 27 C, 0.89 V at ss and 0 C, 1.02 V at 59 nA at ss and 0 C, and 1.05 V at 100 nA. That leaves OUT at 0.48 V at 1.5 V and 0.38 V at 1.4 V, below the 0.56 V or so that a stacked-diode cascode needs before its switch is added. A bench loaded by an unsized pfet diode would pass with OUT at 0.8 V.
     - serious
     - The OUT window is 0.5 V to 1.1 V below VDD, the cascode is a low-voltage one checked down to 0.35 V, and every generator bench loads OUT with a copy of the synapse's bias diode at its current size.
     - The range and line benches at ss, 0 C and 1.4 V with that load, printing the OUT voltage.
     - Open until the bias generator's schematic is drawn and its range and line benches run at ss, 0 C and 1.4 V with the synapse's bias diode as the load.
   * - S4. The lowest code missed ``range_low`` at the plan's point
     - A 100 nA master with 10 bits gives 97.7 pA at the lowest code. The resistor corner (+15%) makes that 112 pA at 27 C, and the temperature law makes it 122 pA at 70 C, against the row's 100 pA.
     - serious
     - The splitter has 11 bits or more, which give 49 pA nominal and 61 pA at worst.
     - The ``range_low`` row at every corner, the resistor corners included, at 70 C.
     - Open until the bias generator's schematic with 11 bits and the generator's temperature law are in place and ``range_low`` runs at 70 C at every corner, the resistor corners included.
   * - S5. The ``corner_spread`` attribution did not add up
     - The quoted parts (M_R 0.151, the bias mirror 0.026, the follower 0.021) give 67% of the variance of the measured 0.189, not 84%, because they came from runs on different seeds. Scaling M_R and the mirror as planned leaves 0.122 if the unassigned part stays, against the row's 0.08, and 40 samples leave about 11% of error on a sigma.
     - serious
     - The attribution is redone on one set of seeds, device group by device group, with a check that the parts add up, and the search sizes for 0.07 or less.
     - The attribution table of the synapse's study and the ``corner_spread`` row.
     - Closed. On the first cell the groups' variances add up to 99.2% of the whole on seeds 1 to 40 (``python -m elbin.sizing.spread_study``, ``doc/spread_study_first_cell.md``), with M_R at 92.5%. The search holds each candidate's 40-seed spread at 0.07 or less, and ``corner_spread`` read 0.0466 on the revised extracted cell in ``signoff run signoff/synapse.toml`` of 2026-12-23 (chosen point ``q10x1f4_rl3x18vpp_fl20x4f4_c10x10_k1``).
   * - ``temperature_drift`` read with the resistor's coefficients dropped
     - Because ngspice drops the resistor's temperature coefficients, signoff would read about -9.9% at 70 C for a correct design, against the row's 10%.
     - minor
     - The bench changes the temperature within one run, the design is sized on the restored coefficients with margin, and the row's two readings are compared.
     - The ``temperature_drift`` row and the comparison of its two readings.
     - Open until the generator's temperature law is designed and the ``temperature_drift`` row is read both ways.
   * - ``monotonic`` on nominal devices
     - The row is judged on nominal devices, where a binary ladder is monotonic by construction, so it guards the wiring of the bits only.
     - minor
     - The spread of the output under mismatch is the ``spread`` row, and the worst step at a carry under mismatch goes in the datasheet.
     - The ``spread`` row and the datasheet's worst step at a carry under mismatch.
     - Open until the bias generator's schematic runs the ``spread`` row and its worst step at a carry under mismatch is in the datasheet.
   * - ``rest_current`` biases
     - The row named default biases that no file defined.
     - minor
     - The row now states each bias at 1 nA.
     - The neuron's ``rest_current`` row with ILEAK, IREFR and ITHR at 1 nA each.
     - Closed on the schematic. The power bench sets ILEAK, IREFR and ITHR to 1 nA each with no input, and the row read 3.51 nA to 3.54 nA in ``signoff run signoff/neuron.toml`` of 2026-12-23.

Review of the revision for tiling
---------------------------------

The revised synapse (follower 4 um long, M_R of W 3 um and L 18 um, ten MiM units, the island beside the VDD well, no end dummies on the follower and M_R) was read for faults by one reader with only the locked limits of the synapse, the tile and the bias generator, the plan, and the revision's own documents (the synapse note, the search report and the chosen point) to hand. Nine short schematic-level ngspice decks of the candidate's cell were run where a number decided a fault (the review's decks t0, d1, d4, d5 and sa). A first deck reproduced the plan's first-cell figures (100.1 Hz at 1.5 V and 85.06 Hz at 1.95 V against 100.9 Hz and 85.8 Hz). No synapse row failed at a point the revision had left unrun. The review found sound the supply shift (5.83% to 5.84% at 0 C at tt, ss and ff, monotonic in VDD), the headroom at 1.5 V (0.208 V at ss and 0 C), the bias diode's window (0.537 V to 1.023 V over the rated range and the corners, inside 0.5 V to 1.1 V with 37 mV to spare at the low end), the shared M_B gate line of a 16-cell tile (34 uV to 40 uV of movement for a 5 nA to 75 nA step on one input), and the tile's area (16 cells of 1745 um2 leave 4080 um2 of the 32000 um2 row). The sf crossing was found afterwards, when the crossings were run on the extracted cell, and is the first row below.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - T1. The headroom at sf and 0 C falls below its row
     - On the extracted revised cell at sf and 0 C, IN fell to 0.112 V at 1.5 V with 75 nA at the highest rated bias, against the row's 0.15 V, and at 1.4 V the bench's sink could not reach 75 nA. The first cell gave 0.202 V. sf lies outside the specification's corners, so no row fails, but sf is the kit's slowest pfet point. The longer follower needs about 90 mV more VSG at the highest bias.
     - moderate
     - The cascoded follower of the follower study (a W/L 180 lvt follower over an lvt cascode with its gate on IN) holds the shift at about 2% and keeps the first cell's headroom. It needs the predictor to read the follower's curve at the cascode's VDS and a longer cascode for the state shift (both measured in the synapse note). The search should also hold its headroom at sf (F1).
     - The headroom bench at sf, 0 C and 1.5 V at 0.15 V or more on the extracted cell.
     - Open. ``misses:crossing_sf_cold_in_headroom`` and ``misses:crossing_sf_cold_in_headroom_1v4``.
   * - T2. Routing on met5 over a cell couples into its V0
     - The MiM array lies over both wells, and all met4 over it is V0, the integrating node, with nothing above it. The plan still offers met5 over the cells for the inner cells' IN and OUT. In the review's 16-cell tile deck (d4), each fF from a stepped cell's IN to a victim's V0 gave about 0.28% of the victim's output (1.42% for 5 fF at tt and 27 C, 1.44% at ss and 0 C), so the 1% crosstalk row is reached at about 3.5 fF. One met5 line of 1.6 um over 20 um of V0 comes to about 5.5 fF by Magic's plate and fringe coefficients (an estimate, not a run, with the met5 width not looked up in the kit).
     - moderate
     - Bring the inner cells' IN and OUT out on met2 in channels between the columns and keep met5 off every V0.
     - The tile extracted with its coupling capacitance, and its crosstalk row at 0, 27 and 70 C.
     - Open until the tile is drawn.
   * - T3. The generator's temperature law was fitted to the first cell
     - At fixed bias and 1.8 V the revised cell gave 104.06 Hz, 100 Hz and 93.92 Hz at 0, 27 and 70 C (deck d1), against the plan's 105.5 Hz, 100 Hz and 92.8 Hz for the first cell, so it needs a bias that rises about 0.15% a kelvin rather than 0.19%. Keeping the old law leaves about 1% of drift by a linear estimate, well inside the 10% row.
     - minor
     - Refit the mix of delta-VBE/R and VBE/R against the revised cell.
     - The generator's ``temperature_drift`` bench loaded by the revised synapse.
     - Open until the bias generator is designed.
   * - T4. The reason given for dropping the dummies did not hold
     - The synapse note said that neither the follower nor M_R is matched to another device, but the corner is set by M_R's conductance against the follower's curve. The kit's length-of-diffusion terms for these lvt devices are not zero, and with the drawn rows the review's deck d5 put the corner 2.6% above the run without them, and 5.8% above it with dummies drawn. Extraction leaves sa and sb at zero, so signoff does not see it.
     - minor
     - The note now gives the pairing and the offset. The offset is the same in every cell, so the bias takes it up and the spread does not change.
     - The synapse note's layout section.
     - Closed in the synapse note. The offset itself stays unmeasured on the extracted cell, because the extraction writes no sa and sb.
   * - T5. Two misses at 1.4 V were left out of the traded row
     - The note's section on the traded stretch row named only ``in_headroom_1v4``. The search also misses its step bound at 1.4 V (IN at 0.102 V against 0.15 V) and its own 7% supply-shift bound at 1.4 V (7.03%), while the ``supply_shift_1v4`` row holds at 7.16% against 10%.
     - minor
     - List both in the section.
     - The synapse note's section on the traded stretch row.
     - Closed.
   * - T6. The spread was split by device group for the first cell only
     - The bias mirror alone gave 0.038 on the first cell, which would be about half of the revised cell's variance. In the tile M_BR is shared, so its part drops out of the cell-to-cell spread and M_B's part stays.
     - minor
     - Run the spread study on the revised cell.
     - ``python -m elbin.sizing.spread_study`` on the revised extracted cell.
     - Closed. On 2026-12-23 it gave 0.065 for every group on seeds 1 to 40, with M_R at 44.6%, the bias mirror at 45.7% and the follower at 8.4%, and the parts add up to 98.7% (``doc/spread_study_revised_cell.md``). The hand estimate for M_R was 1.12 times its simulated 0.0434.
   * - T7. VPP's order against VDD unstated (found later)
     - VPP late behind VDD forward-biases the island; OUT sources microamperes for seconds.
     - minor
     - The ports and range say VPP rises with VDD or before it.
     - None; outside the specification.
     - Closed.

Review of the neuron's design
-----------------------------

The neuron as built differs from the plan's topology (a cascoded attenuator of 8 by 5, a five-stage inverter chain, a gated refractory clamp, a leak of 1/64). One reader with only the neuron's locked limits, the plan's neuron section, finding S1 and ``doc/neuron.md`` read it for faults and ran ten short schematic-level ngspice decks of ``build/xschem/neuron.spice`` where a number decided a fault (decks d1 to d8 of that review). A first deck reproduced the documented figures at tt and 27 C (80.9 Hz, a threshold of 0.758 V, a spike of 34.5 us). Every bench of the neuron runs ITHR at 1 nA, and the review found that the rows fail at both ends of ITHR's range of 0.1 nA to 100 nA, which no row names. The review found sound the rest current (3.536 nA at ff, 70 C and 1.95 V), the energy's baseline (within 0.04 nA of the quiet current), ``rheobase_low`` (0.5 nA fires every 232 ms at ff and 70 C), ``refractory_long`` at ITHR 1 nA (29.0 ms at ff and 70 C), the linearity at tt and 70 C (6.15%), and start-up from a VDD ramp of 100 us with the membrane or C_R at any level.

.. list-table::
   :header-rows: 1
   :widths: 12 26 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - N1. The neuron latches at low ITHR
     - M_RC charges C_R at 8 ITHR while M_FO drains it at IREFR / 64, so below ITHR = IREFR / 512 C_R cannot charge during the spike. With ITHR at 0.1 nA and IREFR at 100 nA, C_R stayed at 0.02 V, SPIKE stayed high and the membrane went to VDD at tt and at 27 C and 70 C (decks d5 and d7).
     - serious
     - M_FG, an nfet in M_FO's drain gated by A4, holds the discharge off while SPIKE is high.
     - The rate bench at ITHR 0.1 nA and IREFR 100 nA.
     - Fixed on the schematic. A run at tt and 27 C with ITHR 0.1 nA, IREFR 100 nA and 10 nA in fired every 9.98 ms. No bench runs ITHR at 0.1 nA (``misses:review_n1_ithr_low_bench``).
   * - N2. Energy fails at ITHR of 10 nA and above
     - The threshold stage carries up to ITHR while the membrane creeps toward the threshold. Energy per spike at 10 nA in was 242 pJ at tt and 27 C and 263 pJ at ss and 0 C with ITHR at 100 nA, and 20.7 pJ at ss and 0 C with ITHR at 10 nA (decks d2 and d3).
     - serious
     - Give ITHR a rated range that the design holds and name it in the rows' wording, or make the threshold load independent of ITHR.
     - The power bench at the top of the rated ITHR range at ss and 0 C and at ff, 70 C and 1.95 V.
     - Open (``misses:review_n2_energy_ithr_high``).
   * - N3. ``refractory_long`` fails at low ITHR
     - The clamp carries 8 ITHR, so its level follows ITHR. At ff and 70 C with ITHR at 0.1 nA, C_R peaked at 0.627 V and the refractory period was 15.5 ms (deck d6).
     - moderate
     - A larger C_R, or a clamp current that does not follow ITHR.
     - The refractory bench at the low end of ITHR at ff and sf and 70 C.
     - Open (``misses:review_n3_refractory_ithr_low``). The deck ran before M_FG.
   * - N4. ``rate_low`` fails at ITHR 100 nA
     - The threshold rises with ITHR. At ss, 0 C and 1.5 V the rate at 10 nA was 49.4 Hz with a threshold of 1.24 V (deck d3).
     - moderate
     - The rated ITHR range of N2, or a lower k.
     - The rate bench at the top of the rated ITHR range at ss and 0 C with high MiM.
     - Open (``misses:review_n4_rate_ithr_high``).
   * - N5. ``spike_width`` fails at ITHR 100 nA
     - The spike was 0.92 us wide at ff and 0 C (deck d4, a step of 20 ns) and 1.00 us at tt and 27 C.
     - moderate
     - The rated ITHR range of N2, or a charging current of C_R that does not scale as 8 ITHR.
     - The spike bench at the top of the rated ITHR range at ff and 0 C with a fine step.
     - Open (``misses:neuron_spike_width_top_ithr``).
   * - N6. Linearity fails at ITHR 0.3 nA
     - At tt and 27 C the rate at 75 nA fell 13.9% short of proportion, because the spike was 194 us wide while C_R charged at 2.4 nA less 1.56 nA (deck d8).
     - moderate
     - N1's gate together with a lower bound on ITHR.
     - The rate bench at the low end of the rated ITHR range at 70 C.
     - Open (``misses:review_n6_linearity_ithr_low``). M_FG now charges C_R at the whole 8 ITHR, which the deck did not see.
   * - N7. At 1.4 V and ITHR 100 nA the neuron never fires
     - At ss, 0 C and 1.4 V no spike came in 50 ms, the membrane sat at VDD and the supply drew about 118 nA more than at rest (deck d3). T is thought unable to fall below M_T2's gate-source voltage, which the deck did not record.
     - moderate
     - The rated ITHR range of N2.
     - The stretch rate rows at the top of the rated ITHR range.
     - Open (``misses:review_n7_stretch_ithr_high``).
   * - N8. The attenuator's input time constant was misstated
     - ``doc/neuron.md`` gave about 20 ms. The pfet mirror's gate is about 0.8 pF against about 34 nS at 1.25 nA, about 23 us, and a step of the input from 10 nA to 40 nA changed the membrane's slope within 0.2 ms (deck d7).
     - minor
     - Correct the document.
     - The reviewer's step run.
     - Closed. ``doc/neuron.md`` gives about 20 us and the step run.
   * - N9. The rheobase bench stands in for firing by an operating point
     - With the membrane between the two thresholds the circuit is bistable, and at ff and 0 C with ITHR 100 nA the operating point had SPIKE high and C_R at 1.37 V. The bisection was checked by a transient at the highest leak only.
     - minor
     - A transient at the row's 0.5 nA limit at the lowest leak.
     - The reviewer's deck d6 at ff and 70 C.
     - Closed by that run. 0.5 nA fired every 232 ms at the lowest leak.
   * - N10. The spike bench reads a fast rise to its time step
     - ngspice did not refine its step at SPIKE's edge. With a maximum step of 20 us the edge read 2.96 us (deck d1), so a rise read with the bench's 1 us step is bounded by the step.
     - minor
     - A maximum step of 20 ns or less around each edge.
     - A run of the spike bench with a fine step at one point.
     - Open as a weakness of the bench. At tt and 27 C a step of 0.1 us read 0.021 us where the bench reads 0.061 us (``doc/neuron.md``), so the bench overstates the rise against a maximum row.
