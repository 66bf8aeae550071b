Design review
=============

Before the cells were built, the plan was reviewed by three reviewers who each hunted one kind of failure (ordinary operation, limits and mode changes, and budgets) and worked their cases in ngspice on the kit's models. Their fifteen reports come to the eleven findings below. Each was checked against the plan and the kit before the plan was changed, and no limit of the specification was eased.

The last column says what covers each finding today. When a later issue adds a test, a row or a fault, it updates that column, so you can read here which findings are still open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 17 7 22 22 29

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - The array's spread was budgeted at 27 C, but the spread row also holds at 125 C.
     - high
     - M = 9, array alone, 200 samples. The sigma/mean is 0.85 % at 27 C and 1.14 % at 125 C, against a bound of 1 %.
     - Choose M at 125 C against a whole-block target of 0.85 %. M = 25 is expected.
     - ``size ref`` chooses the side at 125 C and keeps M = 25 (side 5) for both cells, with an array term of 0.640 % (pmu) and a budget total of 0.735 % (0.648 and 0.764 % on the sizing before the collector's leakage was counted). ``test_array_spread_matches_the_prediction`` in ``tests/test_size_ref_spread.py`` runs 200 samples of the array alone at 125 C and holds the tool's figure within 15 % of the simulated sigma/mean (0.646 % against 0.675 % in ``make test`` on 2026-12-25). On the schematic the locked ``spread`` row gave 0.790 % at 125 C for pmu and 0.784 % for the sensor (40 samples, 3.0 and 3.6 V), and 200 samples of pmu gave 0.770 % (``doc/spread_attempts.md``), all on 2026-12-25; on the sizing with the collector's leakage counted it gave 0.806 and 0.887 %, and 0.797 and 0.875 % with the balancing devices of 10 emitters (2026-12-26). The row stays on the pending list (``ref_pmu:spec:spread``) until it holds after extraction.
   * - 2
     - The other spread terms were understated.
     - high
     - The amplifier offset reaches vref with a gain of about 5.2, not 4.1. Mirror pairs of 198 um2 give 0.29 %, not 0.2 %. Segments of rppd 0.5 um wide give about 1 % each. All terms but the array came to 0.65 % at 27 C.
     - Count the load in the offset gain (5.2), degenerate the mirrors by about 0.3 V and cut resistors from segments of 1 um or more.
     - ``size ref`` prints the spread budget (0.735 % at 125 C for pmu, with 0.257 % for the offset, 0.238 % for the mirror pairs and 0.095 % for the resistors). The ``spread`` row on the schematic measured 0.790 % at 125 C, 0.655 % at 27 C and 0.572 % at -40 C (``doc/spread_attempts.md``, which also holds the earlier sizings). The terms are not held one by one.
   * - 3
     - The start-up released on the branch current, which cannot see the Banba dead zone.
     - high
     - At -40 C, below 1.27 uA of 2.39 uA both diodes are off and va - vb is under 62 uV. An offset of -0.4 mV then parks vref at about 0.12 to 0.3 V.
     - Sense the Q3 copy of the diode current (picoamps when stuck, about 120 nA when running).
     - The locked ``startup_mc`` row passes on the schematic (40 samples, held, 1 us ramp, 3.0 V, -40 C, 29.4 to 31.7 us for pmu and 39.8 to 40.7 us for the sensor on the sizing with the collector's leakage counted, 2026-12-26). ``test_a_3_sigma_offset_of_either_sign_still_starts_from_the_held_state`` in ``tests/test_startup_checks.py`` forces 3 sigma of the offset (0.89 mV for pmu, 0.90 mV for the sensor) of each sign in series with MP2's gate, and all four settle. Operating points found from the 27 C values at -40 C landed in dead-zone states in 6 of 240 samples, because the starter (0.3/50 um) carries only 0.6 to 1.3 uA fully on, less than the branch current. ``size ref`` listed that as a miss until the starter was sized from the branch current. A starter of 1/10 um removed those states but latched the start-up transient near 0 V in most runs. The sweep shows that latch to be no DC state (``test_a_strong_starter_without_the_kick_makes_no_false_state``), and the README describes the relaxation cycle that it was. The benches still walk their operating point from 27 C, now for convergence alone. A kick that lifts the second stage's gate while the start-up node is high now shortens the start-up, and the starter carries 1.2 times the branch current where it is weakest (see the README). The ``startup_sweep`` bench breaks the loop at ``vbc`` and counts every equilibrium. ``test_the_sweep_finds_one_equilibrium_as_drawn`` and ``test_without_the_start_up_the_sweep_finds_the_zero_current_state`` in ``tests/test_startup_checks.py`` run it on both cells as drawn (one equilibrium) and on copies without the starter and the kick (the zero-current state as well), and the stretch rows ``crossings`` and ``crossings_mc`` hold it over the corners and over 40 samples.
   * - 4
     - A DC bench can print figures from a stuck state.
     - high
     - An ideal-amplifier core at -40 C converged at 1.21 uA with vref at 0.294 V, which the 0.3 V guard only just excluded.
     - Every bench requires vdd - v(vbpp) above 0.5 V and vref between 0.5 and 0.7 V before it prints.
     - Every bench carries the guard. ``test_the_op_bench_prints_no_figure_without_q1`` in ``tests/test_startup_checks.py`` runs the op bench on a copy of the schematic without Q1 at 27 and -40 C and gets no figure. ``test_op_guard_prints_nothing`` and ``test_every_deck_is_silent_when_stuck`` in ``tests/test_benches.py`` hold each deck silent on ideal cells with vref at 0.3 V or no diode current. The guard's bounds now come from the design file: vref between 5/6 and 7/6 of the specification's vref, and vdd - v(vbpp) above half the PTAT diode's least drop at its current (0.806 V for pmu), since in the zero-current state the diode drops 0.45 to 0.55 V and the first 0.5 V did not exclude it at slow. ``test_every_guard_follows_vref`` in ``tests/test_bench_bounds.py`` holds every guard of every deck for specifications at 0.45 and 0.75 V.
   * - 5
     - Miller compensation trades phase margin against PSRR.
     - high
     - With Cc to the first stage, 1 pF gives 45 to 65 degrees and 41.9 to 46.1 dB. 0.5 pF gives 48 to 53 dB with 15 to 36 degrees.
     - Place the dominant pole at ``vbp``, returned to vdd. The tool prints a loop gain of 55 dB or more at 1 kHz and a phase margin of 45 degrees or more at every corner.
     - Built in another form. The dominant pole sits at the first-stage output (case 1 below), and the locked ``psrr`` row passes on the schematic at every corner (77.4 to 90.3 dB for pmu, 70.9 to 86.2 dB for the sensor, 2026-12-26), because the diode-connected mirror and the cascodes keep most of the supply out of the branches whatever the loop gain (case 24). ``size ref`` estimates PSRR from the supply's paths into the branches, divided by the loop, at every corner, both supply ends and three temperatures, and ``test_the_estimate_agrees_with_the_psrr_bench`` in ``tests/test_supply_rejection.py`` holds it within 6 dB of the bench at slow, 3.0 V, 125 C (76.3 against 77.4 dB for pmu, 68.9 against 70.9 dB for the sensor, 2026-12-26). The tool's loop-gain table is compared at typ, 27 C with an ngspice loop run by ``test_loop_gain_and_margin_agree_with_an_ngspice_loop_run``, and the ``loop`` bench measures both figures at every corner.
   * - 6
     - The zero-TC ratio taken from a constant-current slope is wrong.
     - medium
     - The constant-current slope with an ideal (k/q) ln 8 gives R2/R1 = 9.1 and 214 ppm/C. The kit's core needs 7.85 (7 ppm/C).
     - Take both slopes under the in-circuit current law, with the fitted ideality of dVbe.
     - Built. The fitted ideality of dVbe is held by ``test_the_ideality_of_dvbe_rises_with_temperature`` in ``tests/test_characterise_proof.py``, with ``test_every_simulated_point_lies_on_its_fit`` and ``test_the_slopes_against_chords_at_27_5_c``. ``size ref`` solves the core with the fitted laws and with every device's collector leakage (case 22), and chooses R2/R1 for the least box TC at the worst corner. In ``tests/test_size_ref_proof.py``, ``test_the_tool_ratio_lies_within_2_percent_of_the_simulated_best`` finds the least box TC of the generated schematic of pmu at typ against the tool's ratio for typ alone, ``test_the_predicted_vref_lies_within_a_tenth_of_a_percent_at_typ`` and ``..._at_the_corners`` hold the predicted vref at -40, 0, 27, 60, 100 and 125 C within 0.1 % of the schematic's sweep at typ, slow and fast (within 0.049 % in ``make test`` on 2026-12-26, with the balancing devices of 10 emitters), and ``test_each_zero_slope_lies_within_10_c_of_the_prediction``, the T0 test, holds each zero-slope temperature of the simulated curve at typ within 10 C of the predicted one (a maximum at 18.5 C and a minimum at 113.5 C simulated, 18.1 and 111.1 C predicted). ``test_vref_at_27_c_lies_within_1_percent_of_the_prediction`` holds vref at 27 C.
   * - 7
     - Q3 ran above the model's VCE range, and its base current reversed.
     - medium
     - At a VCE of 2.1 to 2.9 V and 125 C, -5.6 to -33.7 nA flow into va. Vref moves by +0.14 to +0.8 %, PSRR is capped near 48.8 dB and the TC costs about 26 ppm/C.
     - An hv NMOS cascode holds VCE at 0.8 V or less. The tool checks that VCE of every npn13G2 stays below 1 V at every corner.
     - In part. ``size ref`` prints VCE of Q1, Q2 and Q3 (behind its hv NMOS cascode, with the gate on the amplifier's tail) at every corner and at -40, 27 and 125 C, and lists any value outside 0.1 to 1.0 V as a miss. Q3 predicts 0.55 to 0.88 V for pmu and 0.41 to 0.79 V for the sensor. On the schematic the locked ``psrr`` row passes (77.4 dB or more for pmu, 70.7 dB or more for the sensor) and so does the ``tc`` row (8.6 to 17.0 ppm/C for pmu, 6.6 to 21.6 ppm/C for the sensor), on 2026-12-26.
   * - 8
     - Swapping the amplifier inputs cannot fail the TC row.
     - medium
     - With the loop's sense reversed, ``.op`` from the same nodeset gives vref of 0.6012 V against 0.6009 V and the same box TC.
     - ``amp_swapped`` must fail ``spec:startup`` only.
     - ``test_exchanged_inputs_fail_the_start_up_bench`` in ``tests/test_startup_checks.py`` exchanges the pair's gates in a copy of the schematic of each cell. The start-up bench then prints no figure, so ``spec:startup`` catches it. The op bench on the same copy still gives vref of 0.59935 V at typ, 27 C, against 0.59931 V as drawn for pmu (``test_exchanged_inputs_keep_the_operating_point``, 2026-12-25). The ``amp_swapped`` fault entry waits for the planted faults.
   * - 9
     - The layout faults' words appeared in a clean run.
     - medium
     - signoff refuses a command fault whose ``says`` text is printed without the fault, and a passing check printed "centroid" and "guard ring".
     - The check prints words that only a failure uses (``centroid off by``, ``guard ring open``).
     - Not written yet. The test that the output of a clean run holds neither phrase waits for the layout check.
   * - 10
     - The settle time went negative for a slow ramp.
     - medium
     - With a 1 ms ramp and no hold the core regulates from about 2.2 V, so the last entry minus the end of the ramp is about -390 us, which signoff fails by its sign.
     - Take the last exit from the band after the end of the ramp, minus the end of the ramp, or 0. Compute it in ``.control`` and print it with ``echo``.
     - ``test_settle_us_is_zero_inside_the_ramp`` and ``test_settle_us_follows_the_rc`` in ``tests/test_benches.py`` run the start-up deck on RC cells with known answers (0, and 91.61 us against 91.61 us worked by hand). With a 1 ms ramp and no hold the schematic gives 0 at every corner. Case 2 below adds to this definition.
   * - 11
     - The ``area`` and ``noise`` stretch rows are at risk at the plan's sizes.
     - medium
     - The plan put M = 25 at 13,800 um2 alone. Mirror flicker gave 32.6 uVrms and the input pair about 29 uVrms, 44 uVrms in all.
     - Save area in the resistors, the MOS devices and the device pitch, never in M. Degenerate the mirrors to a gm Rs of about 2 and give the pair about 1000 um2. Record the best figures reached.
     - In part. The ``noise`` stretch row measured 25.9 to 26.9 uVrms for pmu and 21.6 to 22.7 uVrms for the sensor on the schematic against 20 uVrms (2026-12-25), and 22.9 to 23.8 and 26.6 to 27.8 uVrms on the sizing with the collector's leakage counted (2026-12-26). The ``area`` row waits for the layout of ref_pmu. The array alone measured 11,409 um2 in ``signoff run signoff/ref_pmu.toml`` on 2026-12-25.

Cases from a second review of the plan
--------------------------------------

The two cases below were found later by reading the plan. No reviewer simulated them. A hand calculation of the two poles holds case 1 for the plan, and case 2 follows from the definition of ``settle_us`` in the Benches section of the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 3 40 12 30 15

   * - No.
     - Case
     - Status
     - Rule for that part
     - Pending row
   * - 1
     - A capacitor at ``vbp`` alone cannot give 55 dB of loop gain at 1 kHz together with a phase margin of 45 degrees. The first-stage output (about 10 Mohm and 0.2 pF, a pole near 80 kHz) and ``vbp`` (about 170 to 350 kohm with 20 pF, a pole near 30 kHz) make two low poles. With a loop gain of 562 (55 dB) and poles at 30 and 80 kHz, unity gain falls at sqrt(562 x 30 kHz x 80 kHz) = 1.16 MHz. There the two poles add -88.5 and -86.1 degrees, -174.6 degrees in all, which leaves a margin of about 5 degrees. No bench of the plan measures phase margin.
     - Built. ``size ref`` places the dominant pole at the first-stage output with Cc to vss behind a series resistor for a zero, keeps ``vbp`` to the mirror gates and four estimated bias-cell units, and prints both poles, the zero, the loop gain at 1 kHz and the margin at every corner. ``test_loop_gain_and_margin_agree_with_an_ngspice_loop_run`` holds the model within 3 dB and 10 degrees of an ngspice run broken at MN5's gate (46.4 dB and 72.1 degrees against 46.5 dB and 64.3 degrees at typ, 27 C, in ``make test`` on 2026-12-25). The ``loop`` bench breaks the loop at the same gate with the bias cell's load on ``vbp``. Because the self-biased tail fed the pair past the slow NMOS mirror, it first measured 45.1 to 53.9 dB and 6.9 to 32.6 degrees over the corners, 3.0 and 3.6 V, -40 and 125 C. ``size ref`` now puts a low-pass (a PMOS held on and about 1 pF) ahead of the tail's gate and keeps the model's margin 22 degrees above the target, since the model reads 14 to 16 degrees high at -40 C. The bench then measured 52.9 to 80.5 degrees, which meets 45 degrees, and 42.1 to 50.9 dB, which misses 55 dB. On the sizing that follows the specification it measured 53.4 to 78.4 degrees and 41.6 to 50.4 dB for pmu, and 58.0 to 82.2 degrees and 33.3 to 43.0 dB for the sensor (2026-12-25), so the row stays open for the loop gain. With the starter at 1.2 times the branch current (2026-12-26) both cells read within 0.1 dB and 0.1 degrees of those figures. On the way the sensor read 45.8 degrees and 44.2 dB at slow, -40 C, 3.0 V, where the tail filter's PMOS barely conducts and ngspice's default gmin set its gate. The small-signal benches now use a gmin of 100 fS, and ``test_the_loop_bench_reads_the_same_with_a_starter_a_little_longer`` holds the figure there (see the README). ``test_loop_figures_of_two_poles`` in ``tests/test_benches.py`` holds the bench's own figures against a two-pole amplifier worked by hand. The 55 dB came from the first plan's rule that PSRR is the loop gain less 8 dB, which case 24 refutes. The loop gain's targets are now derived from the error and PSRR budgets (19.3 dB at 1 kHz and 25.7 dB at DC for pmu, 20.6 and 23.1 dB for the sensor, 2026-12-26), and the loop bench meets them with 13 dB or more in hand for both cells (38.7 and 34.0 dB at worst, 2026-12-26), so the row is closed. The model now counts each long device's drain charge against its gate, a right-half-plane zero in the mirror and the pair (see the README), and reads 73.5 degrees against 71.5 degrees from the ngspice loop run at typ, 27 C (43.8 dB at 1 kHz from both, ``make test`` on 2026-12-26).
     - Make the first-stage output the dominant pole, with its capacitor to vss, and keep ``vbp`` light, or add a series resistor at ``vbp`` for a zero. Show the loop gain and phase margin with an ngspice loop-gain run over the corners, with the bias cell's load on ``vbp``.
     - none (``release:command:size_ref:vbp_pole`` is removed)
   * - 2
     - The start-up bench can pass a reference that is still more than 1 % off. The plan centres the 1 % band on the last value of the transient and only requires that value to lie within 2 % of the operating point. Take an operating point of 0.600 V and a slow tail that reaches 0.584 V at 100 us and 0.589 V at the end of the run. The band is then 0.583 to 0.595 V and is entered before 100 us, so the row passes, although the true band starts at 0.594 V.
     - Built. The start-up bench centres its band on the operating-point vref of the same sample at the final supply and the run's temperature, and prints no figure when the run ends outside it. ``test_settle_us_is_absent_with_a_slow_tail`` in ``tests/test_benches.py`` runs an RC cell still 1.8 % low at the end of the run and gets no figure.
     - Centre the 1 % band on the operating-point vref of the same sample, supply and temperature, and print no figure when the run ends outside that band. The same definition serves ``startup_mc`` and the sensor.
     - none (``release:command:verify:settle_band`` is removed)

Cases found by running the tool and the schematic
-------------------------------------------------

The cases below were found after the benches landed, by running ``size ref`` and the schematic rather than by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 40 12 30 15

   * - No.
     - Case
     - Status
     - Rule for that part
     - Pending row
   * - 14
     - The budgets were written with the pmu's numbers, so a second specification got the pmu's design. ``size ref --spec specs/sensor.toml`` wrote the same currents and devices as for pmu, with 12.59 uA predicted at fast, 3.6 V, 125 C against the sensor's 6 uA, and printed no miss, because the supply target was a constant of 13.5 uA and I_P a constant of 1 uA.
     - Built. ``size ref`` derives every target from the specification (``Targets from the specification`` in its output), solves I_P for 90 % of the supply row at fast and at the row's own supply and temperature, sizes every device from its current, and names the row in every miss. ``test_the_sensor_budget_by_hand`` in ``tests/test_size_budget.py`` holds the sensor's I_P within 5 % of a hand calculation from the 5.4 uA target. ``test_a_third_specification_holds_its_own_supply_and_vref`` and ``test_a_third_specification_scales_i_p_by_its_budget`` size a specification written in the test at 0.55 V and 9 uA. ``test_a_specification_out_of_reach_is_named_and_nothing_is_written`` and ``test_a_supply_row_just_past_the_least_circuit`` hold the refusals. ``test_the_supply_current_at_fast_3v6_125_c_lies_within_10_percent`` in ``tests/test_size_ref_proof.py`` compares the prediction with the schematic for both cells, and CI runs every bench of ``ref_sensor`` on its schematic with ``signoff sim signoff/ref_sensor.toml``.
     - Derive each budget from the specification that the tool reads, and give a size that does not follow its current a named constant with its reason.
     - none (``release:proof:sensor`` is removed)
   * - 15
     - Sampled operating points cannot show that no false state exists. The starter carries 0.57 to 1.30 uA fully on against a branch current of 2.0 to 2.5 uA, and operating points found straight from the 27 C values landed at vref of 0.30 or 0.46 V in 6 of 240 samples at -40 C.
     - Built. The ``startup_sweep`` bench breaks the loop at ``vbc``, through which every loop of the cell passes, forces it from rail to rail in 400 steps and counts the sign changes of the current that the cell returns there (``src/obeyspec/sweep.py``). Both cells give one equilibrium at every corner, at 3.0 and 3.6 V and at -40, 27 and 125 C, and in 40 samples at typ, 3.0 V, 125 C. Without the starter and the kick the sweep finds three: the zero-current state, the operating point and the unstable state between them, since a bistable return changes sign an odd number of times. The starter now carries 1.2 times the branch current where it is weakest, and ``size ref`` lists no starter miss. A starter much stronger than that lets the start-up cycle (pmu did not settle at slow, -40 C with twice the drawn strength), and ``test_a_starter_half_as_strong_again_still_settles`` holds 1.5 times. ``tests/test_sweep.py`` holds the counting on lists and ideal cells with known answers.
     - A DC sweep with the loop broken at one node finds every equilibrium, exactly one with the starter and more than one without it, and the starter carries more than the branch current.
     - none
   * - 16
     - The reference's schematic cannot be read. It holds 445 instances on a grid joined by net labels, 418 of them rppd segments, so the mirror, the amplifier and the start-up are lost in the rendered sheet.
     - Built. Every resistor lies in the row cell (``ref_pmu_res``, ``ref_sensor_res``), and ``size ref`` draws the top schematic as a circuit with 28 instances: the mirror row on top, the core and the array below, the amplifier and the start-up beside them, and a text block with the key sizes and currents. ``tests/test_top_schematic.py`` holds the flattened device list of both cells against the flat schematic of before. ``ref_pmu_res`` passes DRC and LVS in ``signoff run signoff/ref_pmu.toml``.
     - The resistor row becomes its own cell, and the top schematic is drawn as a circuit with the array and the row as symbols.
     - none
   * - 18
     - One ntap ring on ``vdd`` for every PMOS group contradicts the schematic's bulks. MP1 and MP2 have their bulk on ``tail``, and each cascode on its own source (``vbp``, ``ca``, ``cb``, ``cc``), and netgen compares the bulk pin.
     - Drawn. ``layout/ref/ref.tcl`` puts the mirror units and the long PMOS devices in wells on ``vdd``, the pair in a well on ``tail`` and each cascode in its own well on its source, each inside its own ntap ring. signoff's ``lvs`` passes on ``ref_pmu`` in ``signoff run signoff/ref_pmu.toml`` in CI (428 devices and 5 ports, 2026-12-27), and passed on the sensor's whole layout in a scratch project on 2026-12-27.
     - Each n-well holds one bulk net inside its own ntap ring.
     - none
   * - 20
     - The loop command cannot find MN5 in an RC-extracted netlist, where MN5's pins land on pieces such as ``vbc__2``.
     - Built. The loop and sweep commands match a pin by its net before the ``__`` suffix, the loop cuts the gate's own piece, and the sweep takes off the shunt of every piece of ``vbc`` that the force reaches (``sweep.corrected``). ``test_broken_cuts_the_gates_piece_in_an_extracted_cell`` in ``tests/test_benches.py`` and the extracted cases of ``tests/test_sweep.py`` (an ideal cell with ``vbc`` in three pieces, whose touch the sweep misses without the correction) hold it. On signoff's rc extraction of the scratch project the loop read within 0.3 dB and 1.4 degrees of the schematic and the sweep found one equilibrium at two conditions (README, "Benches" and "Every equilibrium"). ``tests/test_extracted.py`` runs both commands on the netlist that ``signoff extract`` writes with ``rc`` in every build, where ``vbc`` lies in 12 pieces: the loop read 38.42 dB and 74.9 degrees against 38.67 dB and 77.6 degrees on the schematic at slow, 125 C, 3.0 V, and the sweep found one equilibrium (``make test`` on 2026-12-27).
     - The loop and sweep commands find a node by its net, break the pin they mean and subtract every forced piece's shunt current.
     - none
   * - 22
     - Every npn13G2 leaks from its collector into the substrate, about 85 pA at 125 C at typ, and the core model left that out. Q2's 200 devices carry about 7 nA each at 125 C, so the leakage is 1.2 % of their current against 0.15 % of Q1's, which raised dVbe by about 0.37 mV and vref by 1.87 mV at 125 C. ``size ref`` predicted a peak at 31.3 C and 9.5 ppm/C for pmu, where the schematic's vref rose from 100 to 125 C and gave 15.3 ppm/C at typ and 35.1 at slow. The 1 uA characterisation cannot see the leakage.
     - Built. ``obeyspec characterise`` reads the collector-substrate diode's law from the kit's card at each corner (``src/obeyspec/leakage.py``), records it in the device file and fits the junctions alone. The core model subtracts the leakage of Q1's, Q2's and the balancing devices from their branches at every corner and temperature, and ``size ref`` chooses R2/R1 for the least box TC at the worst corner and prints vref at -40, 0, 27, 60, 100 and 125 C, the box TC at each corner and every zero-slope point with both ends. It also weighs balancing devices on ``va`` (npn13G2 of 10 emitters, collector on ``va``, base and emitter on ``vss``, and the card's self-heating off, since with it on their thermal nodes took NaN on ngspice's first steps and one psrr run failed) in steps of the leakage of a unit of M and draws the fewest within 1 ppm/C of the best: 15 for pmu and 25 for the sensor. The first form drew 75 and 125 unit devices, which made the clean-clone CI run take 77 minutes on 2 cores. ``test_the_law_against_a_single_device`` and ``test_an_off_balancing_device_draws_the_law_from_va`` in ``tests/test_leakage.py`` hold the law within 10 % of single-device runs at 125 C (85.2 pA against 84.7 pA on the card, 88.9 and 464.5 pA against 84.7 and 438.9 pA for off devices of 1 and 10 emitters), ``test_ten_emitters_scale_the_card_by_hand`` holds the card's scaling with Nx, ``test_the_balancing_devices_by_hand`` holds the model's rise of dVbe at 125 C against a hand calculation, and a card or device file that lacks a term is refused with its name. On the schematic at 3.3 V the box TC of pmu is 8.9, 16.4 and 16.6 ppm/C at typ, slow and fast (worst 16.6, against 35.1 before), and ``doc/leakage_balancing.md`` holds the study with none, the drawn count and the 34 devices that balance Q2's extra devices in full. Every deck that starts from the nodeset sets ngspice's ``gminfactor`` to 2, since an off npn13G2 sends every operating point found from scratch into gmin stepping, which took up to 108 s a run with the default factor (one run still takes 170 s with 2).
     - Count every device's collector leakage in the core model at every corner, choose R2/R1 for the worst corner, and weigh balancing devices outside ``hbt_array``, which the locked ``dvbe`` row measures (case 19).
     - none (``release:proof:ztc`` is removed)
   * - 23
     - The benches after rc extraction cost far more than CI can hold. signoff's rc netlist of ``ref_pmu`` made a start-up run take 114 s against 22 s on the schematic (slow, held, 1 us ramp, 125 C, 3.0 V), and the extraction itself takes about 6 minutes of one core.
     - Built. ``make extracted`` runs ``signoff extract signoff/ref_pmu_rc.toml ref_pmu`` and ``obeyspec.reduce``, which shorts wiring resistors below 10 ohm, lumps the couplings of net pairs below 0.1 fF to ``vss``, drops devices with every pin on one net and copies ``selft`` from the schematic. ``signoff/ref_pmu.toml`` names the result with ``extracted``. The study in the README ran every bench at one condition on the schematic, signoff's netlist and four reductions with both solvers. The chosen reduction reads within 0.01 dB, 0.03 us and 0.006 ppm/C of signoff's netlist. KLU failed the operating point after the walk in the psrr, noise and loop benches, so only the start-up transient uses it, which read the 88 start-up runs of the schematic within 0.3 ns of the default solver. ``tests/test_reduce.py`` and ``tests/test_extracted.py`` hold the reduction and the commands on signoff's netlist.
     - KLU where it finds the point, then the project's own reduction of the extraction with stated thresholds chosen by a study against signoff's own extraction, and never a row, corner or sample dropped.
     - ``ref_pmu:spec:startup``, which misses after extraction for another cause (the starter's gate ``ng`` carries 85 fF of wiring)
   * - 24
     - The plan's rule that PSRR at 1 kHz is the loop gain less 8 dB does not hold for this circuit, so the tool printed false misses and chased a loop-gain target with no basis. The psrr bench reads 80.0 dB for pmu and 70.6 dB for the sensor at loop gains of 41.6 and 33.3 dB at 1 kHz. ``size ref`` estimated PSRR as the lesser of the output branch (120.6 dB) and the loop gain less 8 dB (38.4 dB), listed a PSRR miss for a specification whose bench read 76.9 dB against its 50 dB row, and set the loop-gain target at the PSRR row plus 10 dB.
     - Built. ``size ref`` models the supply's path into the branches with the loop open (the second stage's drain conductance, the cascoded branches, the second stage's gate-drain overlap and the tail's ripple through the pair's common mode), divides it by 1 + T and takes it into R3, and prints every part at every corner, both supply ends and three temperatures. The estimate lies 2.6 dB below to 2.2 dB above the bench over the 18 conditions of both cells, and ``test_the_estimate_agrees_with_the_psrr_bench`` holds the worst condition within 6 dB. The loop-gain target is derived at DC from the error that a finite gain leaves in vref and its TC, and at 1 kHz from the PSRR row with the model's 6 dB in hand. ``test_the_target_at_the_psrr_frequency_by_hand`` and ``test_the_dc_target_by_hand`` work both by hand at the governing condition, and the project's own ``loop_gain`` rows follow the targets.
     - Model the supply's path to vref in this circuit and derive the loop gain from what it buys. Hold the estimate against the psrr bench within 6 dB.
     - none
   * - 28
     - ``size ref`` gave one start-up estimate with no corner, supply or temperature, which lay above the bench for pmu and the sensor and 17 % below it for a specification held out from the project (a review run on commit 3882015: 44.4 us estimated, 53.2 us on its schematic at slow, held, 1 us ramp, 125 C, 3.0 V against a row of 50 us, with no miss listed). ``size ref --spec specs/pmu.toml --ratio 8`` exited 1 on its one miss, the area goal of the stretch table.
     - Built. ``size ref`` estimates the start-up at each of the row's 48 conditions from per-condition parts: the kick lifting Cc at its probed current, the tail's gate falling through the filter (a transient of the filter's PMOS and MIM alone) to within the swing that halves the tail's current, the loop into the band at that corner's unity-gain frequency, and the kick's lift that a fast ramp has not done. It prints every part, the estimate at each condition, and the worst condition with its parts. Where the worst lies above 0.8 of the row it draws the filter faster and sizes again with the same copies, at most three times; a step that brings a new binding miss is not taken, and a start-up miss names what blocked it. A miss of a goal of the ``[stretch]`` table is listed as a stretch miss and leaves the exit code 0. Against the startup bench (``signoff sim`` of both cells on their schematics, 2026-12-28) the estimate lies within 20 % at 43 of pmu's 48 conditions and all 48 of the sensor's, and its worst condition is the bench's worst for both (README, "The start-up estimate"). The five misses all lie 21 to 23 % below the bench, at typ and fast, 3.0 V. ``tests/test_startup_estimate.py`` holds the agreement at every condition (the misses listed), the worst condition, the parts at the worst condition by hand and by a second simulation, the worst pick in both orders and the resizing for a row of 27.5 us, whose bench figure is a listed miss. The sensor's specification with its row 10 % below its bench worst (64.2 us) is drawn with a filter 1.39 times faster, and its startup bench meets the row at all 48 conditions (worst 63.4 us at slow, held, 1 us ramp, 125 C, 3.0 V, ``signoff sim`` on 2026-12-28; README, "The start-up estimate"). ``test_a_row_below_the_sensors_bench_worst_draws_its_filter_faster`` and ``test_the_sensor_resized_for_the_row_meets_it_on_the_bench`` size it and run the bench at its worst condition. ``test_a_binding_start_up_row_below_the_estimate_exits_1``, ``test_the_same_row_as_a_goal_exits_0_with_a_stretch_miss``, ``test_a_stretch_miss_alone_exits_0`` and ``test_a_start_up_estimate_just_past_the_limit_misses`` in ``tests/test_size_ref_input.py``, and the garbled and moved start-up rows of ``tests/test_spec.py``, hold the exit codes and the refusals.
     - Estimate the start-up at every condition of the row, size what sets the worst, and let only binding rows fail the command.
     - Five of pmu's 48 conditions lie outside 20 % of the bench, all below it, and the resized sensor's estimate lies 1 to 35 % below its bench (14 of 36 conditions within 20 %). pmu's design resized for a row of 27.5 us read 39.0 us on the startup bench at slow, held, 1 us ramp, 125 C, 3.0 V against its estimate of 21.8 us (README, "The start-up estimate"): the estimate's kick part falls with the kick that the row sizes while the bench does not (a kick four times stronger left pmu's bench unchanged within 1.3 us, a filter four times faster took it from 44.2 to 20.6 us). The share of 0.8 covers the sensor's shortfall, not pmu's. A model of the start-up after the kick (the pull-back of ``vo1`` and the loop at the tail's share) is the open step.
   * - 29
     - After a power cycle at -40 C vref cycled: the MIM held ``vbt`` below vss, and the starter carried 2.3 times the branch current.
     - Built: a clamp on ``vbt``, the ``startup_cycle`` row.
     - Starter at most the branch current.
     - none

Defects of the benches found by a run on a new specification
------------------------------------------------------------

A review run sized a specification that the project had never seen and ran every bench of the result on its schematic. Most rows held with margin, but two decks failed in ways that pmu and the sensor had not shown.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Defect
     - Status
     - Pending row
   * - The TC bench printed no figure in 6 of 9 runs, because its template typed the guard's 0.5 and 0.7 V into its condition, and that design's vref lay between 0.49888 and 0.50035 V.
     - Built. Every bound of every deck comes from the design file's ``[bench]`` table, and the guard on ``vdd - v(vbpp)`` is half the PTAT diode's least drop. ``tests/test_bench_bounds.py`` renders every deck for specifications at 0.45 and 0.75 V with other supply and temperature ranges, PSRR frequency, noise band and start-up band, holds every guard against vref, finds no figure of pmu's design in their decks, and runs the TC bench of both on their schematics (8.0 ppm/C at 0.45 V).
     - none
   * - One start-up run of 48 gave no value. At fast, held, 1 ms ramp, 125 C, 3.6 V ngspice stopped just after the ramp's end, where the hold switch let go.
     - Built. The switch cut about ten times the branch current within one time step. The hold is now a conductance that follows time and falls by a factor e every 100 ns from the ramp's end, and every run of the start-up rows and of 40 samples at that condition gives a value for pmu, the sensor and the new design, with settle times within 0.46 us of the switch's. ``tests/test_startup_release.py`` runs the samples that stalled.
     - none
   * - Three of 39 small-signal runs of a held-out specification (vref 0.55 V, supply row 12 uA) gave no figure: psrr at slow, 125 C, 3.6 V and at fast, 125 C, 3.0 V, and loop at slow, 125 C, 3.6 V, because the pass after ``reset`` started every node but the nodeset's eleven at 0 V and no stepping method converged (the README, "Benches", traces the NaN that ngspice printed). The walk to a temperature below 27 C also stopped one step short, so the op bench printed -36.65 C's figures at -40 C.
     - Built. The benches go on from the walk's last point without a reset, the walk ends a thousandth of a step beyond the temperature, and every bench that walks prints no figure unless the walk ends at the run's temperature and the operating point after it repeats the walk's vref within 2e-3. ``tests/test_bench_repair.py`` runs op, psrr, line and loop of two designs sized in the test (0.55 V with 12 uA, 0.65 V with 9 uA) at slow, 125 C, 3.6 V, fast, 125 C, 3.0 V and typ, 125 C, applies ``tests/faults/walk_short.patch`` to copies of pmu's op and psrr decks, which must then print no figure, and holds pmu's and the sensor's figures at one condition per bench to those of the decks before the repair within 0.1 % (the start-up's, whose band centre moved, are listed misses). ``make study-robustness`` runs every small-signal bench of twelve sized designs and of pmu after extraction at every corner and both ends of temperature and supply (``doc/robustness.md``).
     - none
