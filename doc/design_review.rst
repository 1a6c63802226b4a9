Design review
=============

The cases below were found in the plan of abbmatchcells before any design work, by reading and hand calculation with short ngspice runs on the PDK's models. Those runs have not been repeated in this repository. Every case changed the plan, and no limit was eased. The table gives each failing case, its severity, the fix that the plan took, and the test or run that covers it in this repository. A severity of *blocks* means that a binding row or an acceptance item fails. A severity of *margin* means that a row's margin or a stretch row suffers.

Most covering tests belong to parts that are not built yet. Those rows say so, and the part stays open in ``signoff/pending`` until it is built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice's default gmin puts 1e-12 S across every junction, which swamps the timing leakage. A 0.42/0.5 um nfet read 1.92 pA at 1.8 V with the default and 0.12 pA with gmin 1e-15, and the ring period and its mismatch spread both came out wrong.
     - blocks
     - gmin of 1e-15 or lower in every simulation.
     - ``tests/test_sim_settings.py::test_gmin`` runs one delay stage at tt, VCON 0.5 VDD: gmin cut from 1e-15 to 1e-16 moves Td from 101.656 to 102.268 ms, 0.602 % against the 2 % limit (``pytest -q -s tests/test_sim_settings.py tests/test_vco_bench.py`` at commit 8701555, with the sizing loop's sizes; before the sizing loop it gave 51.489 to 52.131 ms). Every project run takes gmin from ``[spice] options`` through ``abbmatchcells/spice.py``. No test cuts gmin on the ring's period.
   * - 2
     - The default abstol and chgtol are as large as the timing current and charge, so consecutive periods scattered from 0.80 to 2.34 ms and the period followed tmax.
     - blocks
     - abstol near 1e-17, chgtol near 1e-20, tmax at most 0.3 % of the period.
     - ``tests/test_sim_settings.py`` at stage level: halving tmax moves Td by 0.031 % (limit 2 %) and halving abstol by 0.145 % (limit 1 %). ``tests/test_vco_bench.py`` on the VCO at tt, 0.5 VDD, through the mismatch bench's deck: halving tmax from 822.22 to 411.11 us moves the period from 314.505 to 314.564 ms (0.019 %, limit 2 %), and the three periods, the settling one included, are 314.507, 314.500 and 314.509 ms (limit 0.5 %). ``tests/test_sim_settings.py::test_reltol_on_the_ring_period`` halves reltol on the same deck: 314.505 to 314.392 ms (0.036 %, limit 1 %). These figures are from ``pytest -q -s tests/test_sim_settings.py tests/test_vco_bench.py`` at commit 8701555, the first at which the mismatch bench's deck runs with KLU. The sweep and mc benches set tmax to 0.3 % of the shortest period that the hand model allows, and fail a point whose measured period is shorter than tmax allows. No test halves abstol on the ring's period.
   * - 3
     - The period equation with a threshold voltage as the swing overestimates the stage delay by about 2 times, because the pair regenerates once its loop gain reaches one with N2 near 0.1 V.
     - blocks
     - The hand model integrates both coupled nodes to the loop-gain point, adds the pfet's GIDL, and is fitted at each corner.
     - The delay element has since changed (``doc/delay_element.md``): N1 is discharged by a leakage-referenced sink down to a trip level near 0.45 V set by trip_n against the limited thyristor pfet, and the hand model (``doc/hand_model.md``) follows that trip rather than the pair's loop-gain point. ``tests/test_hand_model.py::test_model_within_factor_of_settled_ring_at_tt`` runs the settled ring at tt, 0.5 VDD: the model gives 155.21 ms against 158.41 ms, a ratio of 0.980. ``make model-check`` gives 0.932 to 1.024 at the five corners, tt 85 C, tt -20 C and tt VDD 0.9 V over the seven VCON points.
   * - 4
     - The node that wins the race changes with the corner, so tuning one node gives about 12 %/V where 15 %/V is needed.
     - blocks
     - The plan allowed tuning both nodes or sizing the tuned race to win everywhere. The stage was changed instead, so that N2 has no race and only N1 is tuned, and the stage bench prints the first node to move and the delay's sensitivity to each capacitor.
     - The stage bench (``python -m abbmatchcells.bench.stage``, reported in ``doc/delay_element.md``) finds N1 first at every point of the five corners, 85 C and VDD 0.9 V, with Td moving 5.5 % to 7.5 % for 10 % more C1 and 0.6 % to 2.5 % for a tenth of C1 added on N2. The settled ring of three stages (``make ring-sweep``) gives 46.4 to 54.0 %/V at the five corners. The tuning_gain row on the VCO is not built yet.
   * - 5
     - A MOS capacitor with its well on N1 and its source and drain on VCON is forward-biased and draws 0.2 nA or more from VCON, which the VDD current never shows.
     - blocks
     - The gate is the timing node's only plate. Source, drain and well go to VCON in an n-well of the array's own. The supply current counts the VCON current.
     - The stage's C1 has its gate on N1 and source, drain and well on VCON, held by ``tests/test_delay_stage.py``. The stage bench reads at most 0.000011 nA from VCON at the five corners. The supply_current row, whose figure adds the VCON current, is not built yet.
   * - 6
     - With a junction-tuned capacitor, opening its gate barely moves the capacitance (4.38 to 6.07 fF tied, 4.23 to 5.91 fF open), so the fault cap_gate_open can't fail the gain row.
     - blocks
     - The connection of case 5, where an open gate leaves no tuned capacitance. The patch opens the array's gate strap.
     - The array's gate strap is one met1 polygon, and ``tests/test_moscap.py`` shows that every gate floats on met1 without it. The fault cap_gate_open and the tuning_gain row are not built yet.
   * - 7
     - The mirror's systematic error stays near 5 % however long the channel, because the output sits at 0.9 V and the reference drain near 0.42 V.
     - blocks
     - Equal drain voltages on every branch, with a headroom check at 0.9 V. After the second review (cases 22 and 27 below) this means a self-cascode on every branch, whose bias does not depend on the outputs.
     - Not built yet. The mirror rows and the stretch row of the systematic error at every corner will cover it.
   * - 8
     - A pfet 1.0 um wide and 7.9 um or longer stops the ss models with a fatal Pclm error unless ng_nomodcheck is set.
     - margin
     - The project's own ngspice runs use signoff's start-up settings, a test runs every device size at all five corners, and the sizing loop scores an aborted corner as failed.
     - Every project run writes signoff's start-up lines through ``abbmatchcells/spice.py``. ``tests/test_models.py`` runs an operating point of every device size in ``cells/``, the delay stage's included, at the five corners, and passes with no model error. The sizing loop screens every size that its choices can make at the five corners with the models' checks on, and left out C1 at 1/8 um, which stops the ss models with a negative Pclm (``tests/test_sizing.py::test_screen_leaves_out_the_size_that_the_ss_models_refuse``). A trial whose run aborts scores -100 (``doc/sizing.md``).
   * - 9
     - The reset pfet recharging N1 is not current-limited, so a ring peaked at 94 nA while its limiters carried 1.2 nA.
     - margin
     - The reset devices go through current limits too.
     - The reset pfet of the delay stage goes through eight limit units on VBP. The stage bench reads a peak VDD current of 0.39 to 1.78 nA per stage at the five corners. In the ring, the phases bench reads a reset peak of 0.075 to 0.155 nA from VDD at the five corners (row phase_reset_peak_current of ``make signoff``), and peak_supply_current reads 0.172 nA at most.
   * - 10
     - One 0.42/0.5 um nfet's off-current spreads about 40 % in mismatch, which puts the period's spread near the 25 % limit.
     - margin
     - The timing devices are sized for mismatch, and the sizing loop scores a 10-seed mismatch run.
     - The sink that times N1 is a mirror of the bias, not a single device's off-current. The sizing loop scores sigma/mean of the settled ring's frequency over seeds 1 to 10 at tt. The chosen sizes put the sink and the bias's diodes at 0.42/1 um, and signoff's mc bench gives sigma/mean 0.190 over 40 samples at tt on the schematic (``make mc``, against 0.1146 with the sizes before the loop), under the 0.25 limit. ``make mc`` with 500 samples is not built yet.
   * - 11
     - A planted fault that patches a generator changes nothing unless the views of the copy are drawn again.
     - blocks
     - Every such fault has ``build = "make views"``.
     - The faults well_spacing_cut and dummy_removed both patch a generator and have ``build = "make views"``. Signoff's faults check reports well_spacing_cut caught by DRC of the redrawn pfet cells and dummy_removed caught by the layout check of the redrawn matched rows.
   * - 12
     - About 165 transients of ten periods each take about 45 minutes on 2 cores, close to the 60 minute limit.
     - margin
     - Each deck runs all its points in one process, with one settling and three measured periods, and the budget is stated for 2 cores.
     - Each whole ``.ci/run`` is timed on 8 and on 2 cores. With the sweep at the five corners at 1.8 V and 0.9 V, the 40 mismatch samples and the startup, supply, temperature and phase benches, all on the schematic, ``.ci/run`` on a clean clone of commit 53323e3 took 10 min 13 s on 8 cores (pytest 4 min 57 s, the specification's benches 286 s), and on a clean clone of commit 9ab96d3, which runs the same code, 23 min 35 s on 2 cores with ``taskset -c 0,1`` (pytest 7 min 40 s, the specification's benches 925 s). The budgets are 5 and 10 minutes for pytest and 10 and 25 minutes for the benches, so pytest on 8 cores has 3 s to spare, most of it taken by the startup tests' real searches. Each VCON point stops at its fifth falling edge of OUT, so a point costs about 4.7 periods.
   * - 13
     - The slowest corner is fs at -20 C, not always ss, so a stop time fitted at tt would cut runs short.
     - blocks
     - Stop times come from the model's period bound at each corner, a missing edge fails the measure, and the crossings include fs at -20 C.
     - The sweep and mc benches take each point's stop time from the hand model's period bound at the corner and supply being run, and a point with fewer edges than its count fails. The bound at VDD 0.9 V first used tt's slowing at every corner and ran out at fs and ss (case 38). fs at -20 C has not been run. The startup row and the crossings study are not built yet.
   * - 14
     - The ring can rest in a stable latched state with all outputs at 1.44 V and 21 nA, which a bench started from the operating point or from a kick would hide.
     - blocks
     - The design must have no stable rest state. The startup bench starts from a plain VDD ramp with no kick, and a test perturbs the operating point at every corner.
     - ``tests/test_rest_state.py`` starts a ring of three stages at its operating point with a 0.5 mV perturbation at each of the five corners, and it leaves rest, oscillates and settles at all five (settled periods 84.04 to 223.09 ms, none before settling). Only the symmetric rest point is tried there. The sweep and mc benches start the ring in step from ``.ic`` without uic and fail a point whose outputs do not fall in the order ring2, ring1, ring3 within each measured period of OUT (``tests/test_vco_bench.py::test_collect_outputs_out_of_order``). The startup bench starts from a VDD ramp and from every fixed point that the search finds, with no kick, and ``tests/test_startup.py`` starts every candidate with a thermal-noise kick (cases 23, 28 and 41).
   * - 15
     - Trapezoidal integration makes false edges at these currents, giving a period 8 % short that the timestep test still passes.
     - blocks
     - method=gear, and the timestep test runs with the product's method.
     - Every project run uses method=gear from ``[spice] options``, and the stage-level timestep and tolerance tests and the VCO's timestep test (``tests/test_vco_bench.py::test_timestep``) run with it.
   * - 16
     - A leakage-referenced bias spreads about 100 times over the corners, nearly using the whole 5 nA at ff and stalling the ring at fs.
     - blocks
     - A current budget for each corner, and each starving device sized against the off-current that it must overcome at that corner.
     - The bias is referenced to the sum of four off pfets and four off nfets and draws 1.7 to 4.7 pA at the five corners. ``python -m abbmatchcells.bench.budget`` compares each limited device with the off-current that it faces at the five corners, 85 C and VDD 0.9 V, and every row holds a margin of 3 or more (``tests/test_budget.py`` checks tt). The ring test starts at fs. The supply_current and startup rows are not built yet.
   * - 17
     - With IREF at 10 nA the 4x output gives the LED 40 nA, under the 60 nA that it needs to be visible.
     - margin
     - IREF is 15 nA in the benches, so OUT4 carries 60 nA.
     - Not built yet. The mirror bench conditions will cover it.
   * - 18
     - A fault that halves a mirror unit's width below 0.42 um makes the generator refuse the size, which signoff reports as a failed build and no catch.
     - blocks
     - The mirror units are wide enough that half their width is still legal, and the patch changes the drawing, not the checked parameter.
     - The mirror row draws half units whenever a ratio entry is odd and refuses a w whose half is under 0.42 um or off the grid, tested in ``tests/test_mirror_row.py``. The generator's refusal of w under 0.42 um is tested in ``tests/test_parameters.py``. The mirror bank and the faults mirror_half_width_ratio and mirror_half_width_lvs are not built yet.
   * - 19
     - The supply and phases benches feed no row, so signoff never runs them.
     - margin
     - The project's configuration adds stretch rows for the supply sensitivity and the phase currents.
     - ``signoff/abbmatchcells.toml`` holds the stretch rows supply_sensitivity, supply_curve, temperature_curve, the six phase rows and three phase rows at VDD 0.9 V, and every ``make signoff`` prints them.
   * - 20
     - The sizing loop scored corners on the schematic only while its area term pushed the timing devices smaller, so the spread and the rest state could fail unseen.
     - margin
     - The loop also scores the start-up check, the 10-seed spread and an estimate of the extracted wiring capacitance.
     - The sizing loop scores every corner on the schematic with the wiring that ``signoff extract`` finds on N1, N2 and OUT of the trial's own drawn stage, the 10-seed spread, the current budget and the drawn area (``doc/sizing.md``). The start-up check is not in its score. signoff's startup bench judges the chosen sizes at every ``make signoff``.

Second review and the review of its changes
-------------------------------------------

The plan's own record (Design review of the plan, section "Second review and the review of its changes") says that a second reading of the plan and the specification found cases 21 to 23, that case 24 came up while the fix for case 21 was written into the plan, and that a further review of those changes, by hand calculation and short ngspice runs, found cases 25 to 29. Its figures are quoted from that record; none of those runs has been repeated in this repository. Every case changed the plan, and no limit was eased.

Nothing that covers these cases is built yet: no block is drawn, no block layout check exists, and neither the mirror bank, the startup bench, the DC-solution test nor the light-margin study exists. Each rule stands in the reason of its open row in ``signoff/pending``, and the last column names the test or run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The die works under light. Silicon collects about 0.3 A/W, so full sun gives about 300 pA for each um2 of junction, about 30 pA on a 0.1 um2 timing-node drain against race currents of 0.1 to 0.4 pA. The frequency would follow the light instead of VCON, or the ring would stall, while every dark simulation passes.
     - blocks under light
     - An opaque met4 shield tied to VSS over each block, drawn as part of its layout and extracted with it, and a layout check of its coverage.
     - Not built yet. The block part of the layout check (row unbuilt:check:layout) and the light-margin study (row unbuilt:study:light_margin) will cover it.
   * - 22
     - A reference drain regulated to an output voltage loses control whenever the switch opens OUT4. OUT4 falls to VSS, the shared gate rises, and OUT1 sinks microamps. A static mirror bench never shows it.
     - blocks in use
     - No output is sensed. The drains are equalised by cascodes whose bias does not depend on the outputs (the self-cascode of case 27), and a transient bench opens and closes OUT4 through the switch.
     - Not built yet. The mirror switching bench (row unbuilt:bench:mirror_switch) will cover it.
   * - 23
     - A supply rising slowly can lead the ring into a stable DC solution that one perturbed operating point and a fast ramp never visit.
     - blocks
     - Find every DC solution and start the closed ring from each, and add a slow start-up case (cases 28 and 29 say how).
     - A supply that rises over seconds passes through the ring's DC fixed points at every VDD on its way, so the slow case is the fixed-point search (case 32) at each supply. The startup row takes the smaller count of whole periods of a fast ramp and of starts from every fixed point at 1.8 V. In ``make signoff`` it reads 4 whole periods at tt, ss and fs and 5 at ff and sf, against at least 3. ``make fixed-points`` repeats the search and the starts from the lowest switching supply to 1.98 V (``doc/vco.md``, Fixed points over the supply). The points it can't reach are case 41.
   * - 24
     - The same light reaches the n-wells of the timing capacitors, several hundred um2 on VCON, and pushes tens of nanoamps into the divider of several megohms that sets VCON. In the mirror bank it reaches the units' drains and shifts the ratios by several percent.
     - blocks under light
     - The shield covers each block whole, the mirror bank as well as the VCO.
     - Not built yet. The layout check of the shield on both blocks (rows unbuilt:check:layout, unbuilt:block:vco and unbuilt:block:mirror_bank) will cover it.
   * - 25
     - A shield that overhangs by 2 um stops little. Electrons made in the lit substrate beside the block diffuse 20 um or more under it, about 90 % of them getting 2 um in, and rays more than 44 degrees off normal land 3.5 um inside its edge, since met4 lies 3.7 um above the diffusion. A timing drain near the edge still collects 10 to 30 pA.
     - blocks under light
     - A continuous n-well collector ring tied to VDD outside each block's substrate ring, with the shield reaching to the middle of that ring.
     - Not built yet. The layout check of the closed collector ring and of the shield's coverage inside it (row unbuilt:check:layout), and the light-margin study with the collected current against distance (row unbuilt:study:light_margin), will cover it.
   * - 26
     - A 2 um overhang past the outer ring takes 420 to 517 um2 of the 650 um2 set aside for rings and routing, so a block four times as long as it is wide came to 3111 um2 and failed vco_area before any routing.
     - blocks
     - The shield ends over the collector ring, the ring's cost is budgeted by perimeter, and the block is kept near square.
     - Not built yet. The vco_area row on the drawn VCO will cover it.
   * - 27
     - Cascodes biased from a stacked diode branch under IREF put the IREF pin at 0.91 to 1.03 V over the corners, above the 0.9 V stretch supply. When the switch opened, OUT4's cascodes drew their gate charge from a bias line that 15 nA recharges, so OUT1 fell 78 % for 350 us and spiked to 63 times its current on closing (a review run at tt with 10/16 um units).
     - margin (stretch supply and switching)
     - A self-cascode on every branch: a 20/0.5 um cascode above each 10/16 um unit, sharing its gate. In the same review it held IREF at 0.41 to 0.46 V and the ratio error at 0.41 to 0.50 % at the five corners. If the switching bench still shows OUT1 moving by more than the ratio limit, OUT4 is steered between the LED and a dump node near 0.9 V instead of being opened.
     - Not built yet. The mirror switching bench (row unbuilt:bench:mirror_switch) and the low-supply stretch rows of the mirror bank (row unbuilt:block:mirror_bank) will cover it.
   * - 28
     - A search for one stage whose output equals its input finds only the two symmetric rest states. With each of the three stages on either branch there are eight DC solutions, and the six mixed ones were never started. A 1 mV start may also need about seven growth time constants to escape, longer than a window sized from the period.
     - blocks
     - The ring is broken and the chain of three stages is swept up and down with each stage preset into each branch by ``.nodeset`` on N1 and N2, eight presets in all. The closed ring starts from each candidate with a perturbation of the size of the node's thermal noise, in a window of at least ten growth time constants plus the counted periods.
     - The preset chain sweep was replaced by case 32's search, which sweeps each stage alone up and down and composes the curves over all eight choices. Each start carries a kick of N1's thermal noise, sqrt(kT/C), and opens its window ten growth time constants C n UT / I after the start (1.49 ms and 0.315 mV at tt with the sizing loop's sizes, 0.91 ms and 0.40 mV before, worked by hand in ``tests/test_startup.py::test_growth_worked_by_hand``). ``tests/test_startup.py`` runs it at 1.8 V and 0.9 V at the five corners, and the ring leaves every point it starts, the refused ones included, except at fs and 0.9 V where the search fails (case 41).
   * - 29
     - A ramp a few periods long spends a fraction of one period near VDD 0.9 V, so it cannot show the latch that a supply rising over seconds reaches, and a ramp long enough would take about 18 minutes of CPU over the five corners, over the 2-core budget.
     - blocks (CI budget)
     - A DC sweep of VDD from 0 to 1.8 V on the closed ring, the slowest possible ramp, followed by a short transient from its end point with the thermal-noise perturbation. The fast ramp is kept as the second case.
     - Superseded by case 32, which found the closed-ring DC sweep unusable. The slow case is the fixed-point search at each supply step, outside CI in ``make fixed-points`` and at 1.8 V and 0.9 V in CI. The fast ramp is kept.

Review of the built delay element
---------------------------------

The delay element was built with another topology than the plan's, one timed node discharged by a leakage-referenced sink down to a trip level, and the plan was rewritten to it. The plan's own record (Design review of the plan, section "Review of the built delay element") says that one further reviewer checked that change with ngspice runs of the committed stage and bias, giving cases 31 to 34, and that case 30 was found while the landed work was checked with the project's own ring deck. The figures of cases 31 to 34 are quoted from that record, and none of those runs has been repeated in this repository. Case 30 was run again here, and its row gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The ring deck reported the period over the last three of the first seven falling edges from rest. The same decks run for twelve period bounds gave 137.58 ms at ff (reported 150.23 ms) and 170.28 ms at ss (reported 147.62 ms), as if the ring were still growing out of rest, so the ring would run 6.7 % faster and 18.6 % slower than 3 Td of the stage bench.
     - blocks every ring figure, as filed
     - Every ring figure is taken only from a settled ring. Run again with the project's settings, the ring had settled from its first period at every corner, and the filed periods came back exactly only from the same decks run without ``set ngbehavior=hsa``, which changes how ngspice reads the ff and ss models. Every deck that ``abbmatchcells/spice.py`` runs now stops unless ngbehavior is hsa: ``spice.run`` writes the guard into the deck after the title, since commit 8701555 (case 67). The ring's period is 1.84 % to 2.82 % over 3 Td, almost all of it the falling-edge delay Tf, which the stage bench now reports. 3 (Td + Tf) lies within 1.25 % of the settled period, and its implied R2 at ff, 0.9782, shows the miss of case 31 that 3 Td alone had hidden.
     - ``tests/test_settle.py`` (the settling check), which the sweep and mc benches apply to every point. ``tests/test_rest_state.py`` runs the ring at the five corners and asserts settled periods, a tt run with VCON ramped that must fail as not settled, and the stage bench's Td within 5 % of a third of the settled period. ``tests/test_spice.py`` runs a deck with no header and no guard of its own through ``spice.run`` with hsa, without ngbehavior, and with ps and hs. ``make ring`` and ``make ring-sweep`` give the figures in ``doc/delay_element.md``.
   * - 31
     - frequency_linearity has almost no margin on the schematic at ff. A settled ring sweep at ff gave R2 within 0.001 of the limit of 0.98, where the stage bench implied 0.9863, because the reset of N1 runs through C1 too. 5 fF more on every N1 lowered R2 by about 0.0005 and the gain by 8 %.
     - margin
     - Every ring figure comes from the settled ring. The reset is made fast enough to take VCON out of it (reset_p_limit at 24 units raised R2 at ff by about 0.005 in the record's sweep), and the sizing loop holds R2 of at least 0.985 at every corner on the schematic, with N1's extracted capacitance in its score.
     - Met on the schematic. The sizing loop (``doc/sizing.md``) scores R2 against 0.985 at every corner on the settled ring with each trial's extracted wiring added, and its best trial gave 0.9879 at ff and 0.9921 to 0.9938 elsewhere with that wiring. It found the margin in a longer C1 (2/8 um) rather than a faster reset, which stayed at 8 units. With those sizes the sweep bench on the VCO schematic gives R2 of 0.98975 at ss to 0.99221 in ``make signoff`` at commit e4973ba (0.990191 at ff). The row stays open in ``signoff/pending`` until it is judged on the extracted block.
   * - 32
     - A DC sweep of VDD on the closed ring returns points that are no DC solution, with exit status 0. At tt, 125 of 181 points logged failed gmin and source stepping as warnings, and the end point (OUT 1.281 V) is not a solution, since one stage with IN held there gives OUT 1.7995 V. A transient from such a point moves at once, so the slow-ramp case could never fail.
     - blocks start-up
     - The closed-ring DC sweep is dropped. Each stage's two-branch transfer curve is swept alone, up and down, with vntol 1e-12, the ring's fixed points come from composing the curves, every point is validated by solving each stage alone at its input (its output within 1 mV), a run that logs failed stepping fails, and the closed ring is started from every validated point.
     - ``abbmatchcells/bench/fixed_points.py`` does so, with the changes of cases 39 and 40. Its tests compose curves with one and with three known crossings, unequal stages worked by hand, validation just inside and past 1 mV, logs with and without a solution after stepping, and missing and garbled sweeps. At tt the one fixed point that it validates lies within 0.5 mV of the operating point of one stage with its output tied to its input (``tests/test_startup.py::test_fixed_point_against_a_stage_in_a_loop_of_one``).
   * - 33
     - The sink is not a constant current. It carries 1.81 pA with N1 at 1.8 V, 1.34 pA at 0.9 V and 1.10 pA at 0.45 V for a reference of 0.904 pA at tt, so a model that divides the charge by the reference gives 82.8 ms per stage against ngspice's 51.3 ms, a ratio of 1.61, outside the 1.5 allowed. The VBP mirror likewise carries 1.58 pA for 0.903 pA.
     - blocks the hand model and the stop times
     - The model takes every copied unit's current at its own drain voltage, with the drain term of the subthreshold equation fitted at each corner, and integrates C(V) dV / I(V) over the discharge.
     - ``tests/test_hand_model.py``: the model's sink carries 1.812 pA at 1.8 V and 1.100 pA at 0.45 V against 1.820 pA and 1.108 pA from two ngspice DC points (``test_sink_against_dc_points``), its VBN lies within 2 mV of the bias's operating point at all eight conditions (``test_bias_against_operating_point``), and its period at tt lies at 0.980 of the settled ring's (``test_model_within_factor_of_settled_ring_at_tt``).
   * - 34
     - cap_gate_open on one stage can't fail tuning_gain. A ring with one stage whose C1 gate floats still gave 44.6 %/V and R2 0.9893 at tt, and with two open about 34 %/V.
     - blocks the fault
     - The patch opens the gate strap in the stage cell that all three instances share, and says so in its first lines. The design is not changed to make the fault easier to catch.
     - Not built yet. The fault cap_gate_open in signoff's faults check will cover it.

Review of the hand model
------------------------

Cases 35 to 37 were found while the hand model was built and checked against ngspice. Their figures come from the runs named in each row. Figures marked as a one-off run were read from short decks or earlier versions of the model outside the repository, which the repository does not keep.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - At ff and ss, ngspice gives another off-current for a device whose size is written as a parameter (``w={w}``) than for the same size written as a number. In a one-off run at ff, a 0.42/0.5 um pfet with gate and source on VDD and its drain at 0.1 V carried 0.1935 pA with the parameters and 0.1651 pA with the numbers, and a one-off version of the model fitted to sweeps written with parameters put its reference 10 % to 12 % over the bias's at ff. tt, fs and sf gave the same currents either way.
     - blocks the fits at ff and ss
     - Every deck that the project writes carries sizes as plain numbers: the cells always did, and the device sweep (``benches/devices.sp``) and the capacitor study (``benches/capacitor.sp``) now take their sizes into the device line from the runner. The capacitor study moved by at most 0.01 fF at ff and ss, and ``doc/delay_element.md`` gives the new table.
     - ``tests/test_model_fit.py::test_sweep_deck_writes_plain_sizes``. ``tests/test_hand_model.py::test_bias_against_operating_point`` holds VBN within 2 mV and the diode's current within 0.6 % of ngspice's at the five corners.
   * - 36
     - The off nfets of the bias give VBN their source current, not their drain current. The drain junction leaks to the body, and the source junction, which sits at VBN, leaks part of the channel's current back to VSS. In a one-off run at tt, an off nfet with its source 0.1 V above the body carried 0.059 pA into its drain and gave 0.038 pA at its source, and at -20 C the source current of the sweep turns round with the source 0.1 V above the body. A one-off version of the model that took the drain current put the reference 1.6 % high at tt and 5.3 % high at VDD 0.9 V.
     - margin (the model's error)
     - The device sweeps write the drain and the source current, each fit carries a junction term for each side, and the off nfets enter the reference by their source current.
     - ``tests/test_hand_model.py::test_bias_against_operating_point`` at the eight conditions: the diode's current within 0.6 % of ngspice's at the five corners, 2.0 % at VDD 0.9 V and 3.9 % at -20 C. ``doc/hand_model.md`` gives the fits' residuals.
   * - 37
     - The hand model's line fit is more linear than the ring's. Its period runs 4 % to 5 % short at 0.8 VDD and 1 % to 3 % short at 0.2 to 0.5 VDD, so its R2 lies 0.0100 over the ring's at ff (0.9886 against 0.9786, under the limit) and 0.0197 over it at 85 C. The model would pass a corner that the ring fails on frequency_linearity.
     - margin (sizing)
     - None in the model, whose period lies within a factor of 1.5 as asked. The sizing loop takes the model only for the period and the stop times and scores R2 on the settled ring, as its plan says, and ``doc/hand_model.md`` says so.
     - ``make model-check`` prints the model's and the ring's R2 and gain at the eight conditions. The sizing loop takes the model's R2 only into its first pruning step and scores R2 on the stage bench and then the settled ring. For the sizes before the loop, with their wiring, the model gave 0.9868 at ff against the settled ring's 0.9680, so that step prunes on area, current and the budget rather than on R2 (``doc/sizing.md``, Checks of the loop's own figures).

Review of the VCO benches
-------------------------

Case 38 was found in the first signoff run of the sweep bench on the VCO schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The hand model's bound at VDD 0.9 V scaled each corner's 1.8 V bound by tt's slowing, 1.83 times, because only tt had fits at 0.9 V. The slowing differs by corner: the sweep at fs and 0.9 V ran 1.36 s per period at 0.2 VDD, past its window of five bounds, and ss ran out likewise, while at ff and sf the bound's tmax came out over 0.3 % of the period (735.55 us against 209.9 ms at ff, 0.2 VDD). Four of the five low-supply runs gave no value.
     - margin (the low-supply stretch rows)
     - The model is fitted at VDD 0.9 V at every corner (``ff_0v9``, ``ss_0v9``, ``fs_0v9``, ``sf_0v9``), and a bench at 0.9 V takes its corner's own condition. The model's longest period grows from 1.8 V to 0.9 V by 1.05 times at ff, 1.83 at tt, 3.35 at ss and 4.59 at fs, and shrinks to 0.88 times at sf.
     - ``tests/test_hand_model.py::test_low_supply_slowing_differs_by_corner``. ``make model-check`` gives model against ring ratios of 0.983 to 1.040 at the four new conditions. In ``make signoff`` every low-supply run now gives its figures.

Review of the start-up and fixed-point benches
----------------------------------------------

Cases 39 to 42 were found while the fixed-point search and the supply and temperature benches were built and run on the VCO schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - With gmin at 1e-15, Newton alone does not converge at many points of a stage's sweep where the transfer curve is steep, and ngspice logs a failed gmin stepping before true gmin stepping completes. A sweep of 201 points 2 uV apart near the crossing at tt logged 9 such failures, and the same sweep with gmin at 1e-14, which the simulation settings do not allow, logged none. The same happened with N1 held by a source. A run that fails on any logged failure could never pass.
     - blocks the search as filed
     - A point counts as failed only where every fallback failed: a source stepping failure, or a gmin stepping failure that no completion follows before the next point or the end of the log. Such a run fails with the lines it logged. Every candidate is checked again by its own validation sweep.
     - ``tests/test_fixed_points.py``: a log whose stepping completes passes, and one that ends in a failed source stepping, a gmin failure that the next point follows, or a gmin failure at the end of the log fails with its lines.
   * - 40
     - At tt and 1.8 V a stage's output falls from 1.60 V to 1.39 V for 0.5 nV more input near the crossing, and a sweep in steps of 100 pV scattered the output by about 5 mV through Newton's tolerance, so no single solve at a candidate's input can reproduce the output within 1 mV.
     - blocks the validation as filed
     - Each stage is swept alone over its candidate input +/- 0.5 mV in 20 steps, continuing from the candidate's branch, and is valid where its output passes within 1 mV of the next stage's input while N1 moves less than 10 mV from step to step, so a jump to the other branch is refused.
     - ``tests/test_fixed_points.py``: the target 0.9 mV past the swept outputs passes and 1.1 mV fails on either side, N1 steps of 9.9 mV pass and 10.1 mV fail, and each stage is judged against the next stage's input.
   * - 41
     - At ff and 1.8 V, and at every corner at 0.9 V, a stage's output switches on its unstable middle branch, inside a hysteresis of a few millivolts (at tt and 0.9 V the unfired branch ends at IN 0.6366 V with OUT still at 0.889 V, and the fired branch reaches down to 0.6331 V). A sweep of IN follows only the stable branches, so the composed curves cross only on a fold's jump, and validation refuses that point. The fixed point itself is never found or started. At fs and 0.9 V a refused candidate's validation sweep also crosses a fold where ngspice finds no solution at three points, so the search fails.
     - blocks (every DC solution must be shown unstable)
     - None yet. The refused fold points are started, in the startup bench and in the test, and the ring leaves each of them. Holding N1 or N2 alone with a source did not make the stage single-valued in trial runs, because the loop through the shared node S2 stays, so tracing the middle branch needs more than one node held.
     - Listed misses in ``signoff/pending`` for ``tests/test_startup.py::test_search_validates_a_fixed_point`` at ff and at the five corners at 0.9 V, and with the sizing loop's sizes at tt and sf too (case 52). With those sizes the search and the starts at fs and 0.9 V run clean, and their misses are removed. Row unbuilt:block:vco keeps the requirement.
   * - 42
     - The ring's period does not fall steadily with the supply: at ss and fs it peaks between 1.26 and 1.44 V, slower than at 0.9 V, so a period log-interpolated between the hand model's 0.9 V and 1.8 V conditions came out 2.7 times short and the supply bench stopped before its last edge at ss and fs. At 0.9 V and -20 C the ring's period is over 8 s at tt, 13 times the estimate, which scales the 0.9 V period by tt's slowing at 1.8 V.
     - margin (stretch rows)
     - Where the period is only estimated, the stop time takes 3 times more room and tmax 1.5 times less. The stretch row of the temperature drift at 0.9 V was dropped, because no estimate held it.
     - ``make signoff`` gives the supply row at all five corners. ``tests/test_supply_temp.py`` runs the temperature bench at tt, whose drift of 7.45 %/C lies within 15 % of the hand model's 7.15 %/C.

Review of the delay stage and bias layouts
------------------------------------------

Cases 43 to 48 were found while ``delay_stage`` and ``delay_bias`` were drawn, signed off and benched on their extracted netlists. Figures come from the runs at commit 05748ee named in ``doc/delay_element.md`` (Layout), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The stage bench's transient on the extracted stage and bias stops with "Timestep too small" on the branch of the VCON source at the project's abstol of 1e-17 and chgtol of 1e-20. The schematic runs at those settings.
     - blocks the extracted comparison as filed
     - ``make stage-extracted`` runs both netlists with abstol 1e-16 and chgtol 1e-19 and prints the options above its table. The schematic's Td at tt and 0.5 VDD moves from 51.489 to 51.630 ms (0.27 %) with them, well under the 28 % to 40 % that the wiring adds. signoff's own benches on the extracted ``vco`` take the project's settings, so the same stop may come back when the block is drawn.
     - ``make stage-extracted``, which prints the options. The extracted ``vco`` is not drawn yet.
   * - 44
     - The reference copies sit between dummies in the layout. With the dummies written into the schematic as well, Td at tt and 0.5 VDD moved from 51.489 to 51.787 ms (0.58 %, the size of the time-step noise in the simulation settings), and the ten mismatch seeds fell on other devices, so sigma/mean of Td moved from 0.1171 to 0.1681 with no change to the circuit.
     - margin (the figures of ``make stage`` and ``make stage-mismatch``)
     - The dummies are drawn and kept out of ``cells/delay_stage.spice``. LVS drops a dummy whose drain, gate and source are one net, so the drawn cells still pass lvs with sizes. The extracted netlist holds them, and the extracted comparison runs with them. The block's schematic, which the VCO layout issue writes from its generator, has to carry the block's own dummies.
     - signoff lvs on both cells. ``tests/test_stage_layout.py::test_drawn_devices_match_the_schematic`` counts the drawn devices as the schematic's lines plus the dummies.
   * - 45
     - The layout check skips matched groups in a block, because a block holds no pair or mirror row. The sink of the stage and the bias's diode nfet, mirror nfet and diode pfet set every current by copying one size, and nothing checked that they are drawn alike.
     - margin (mismatch between the bias and the three sinks)
     - Each copy of the reference size sits between two dummies of its own size, not flipped, with equal gaps, and the sink is placed first from C1 so N1 stays short.
     - ``tests/test_stage_layout.py::test_reference_copies_sit_between_equal_dummies``, ``test_reference_copies_share_one_size``, and two row plans that must fail (the sink at the row's end, and the sink beside thyristor_n).
   * - 46
     - ``delay_stage`` is 837.84 um2 against a third of the plan's 2100 um2, and ``delay_bias`` 288.37 um2 against 250 um2 for the bias and the output switch. Routing channels take 56 % of the stage's height and the device units with their dummies 18 % of its area. Three stages and the bias come to 2801.9 um2, so with the block's rings (about 550 um2) the block would be about 3350 um2 before the buffer and the switch, over the vco_area limit of 3000 um2.
     - blocks (vco_area)
     - None yet in the cells. The sizing loop scores the drawn area of three stages and the bias against vco_area, and the block layout assembles the cells. The floor report names the bands that take the room.
     - ``python -m abbmatchcells.blocks.delay_stage`` prints the bands. The sizing loop scores three stages and the bias as drawn plus the rings' 2.5 um times the perimeter. Its chosen cells are 879.04 um2 and 226.03 um2, an estimate of 3398 um2 against 3331 um2 before, so the loop traded a little area for linearity and did not bring the block under the limit. Row ``spec:vco_area`` stays in ``signoff/pending`` until the block is drawn.
   * - 47
     - On the extracted stage the implied ring's R2 falls by 0.004 to 0.009 at the five corners, to 0.9692 at ff and 0.9804 at sf, and the gain by 22 % to 26 %. Runs of the schematic with the extracted wiring written as one capacitor to VSS on one node at a time (2026-12-25, at commit 05748ee, outside the repository) show that N1's 9.85 fF slows Td by 18.8 % at tt and leaves R2 within 0.0021 at every corner (0.9802 at ff, up from 0.9781), while N2's 13.70 fF alone takes R2 at ff to 0.9690 and OUT's 8.97 fF to 0.9752. All three together gave 0.9685 at ff, within 0.0007 of the extracted netlist. The plan's sizing loop adds only N1's extracted capacitance to the schematic.
     - blocks (frequency_linearity at ff, already missed on the schematic)
     - None yet in the cells. N2 reaches four channels across the whole stage, so it is the net to shorten first. The sizing loop has to add the extracted wiring of N2 and OUT as well as N1's when it scores R2.
     - ``make stage-extracted`` prints the comparison and the wiring of N1, N2 and OUT. The sizing loop extracts every trial's own stage with ``signoff extract`` and adds the wiring of N1, N2 and OUT to each stage as capacitors to VSS in its model, stage bench and ring runs (``abbmatchcells/sizing/steps.py``). Its chosen sizes give R2 of 0.9879 at ff on the settled ring with 11.88, 13.59 and 8.60 fF on the three nets.
   * - 48
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless it is given one, so a comparison of femtofarads passed for any value under 1 pF, and one of picoamperes allowed an error of 1 pA. A capacitor read as 1e-15F, which ngspice takes as 1e-30 F, matched 1e-15 in a first test of the value reader, and the existing tests of the budget's summed currents, the hand model's N1 capacitance and sink current, the phases' timing current and the model fit's drain currents were held only within 1e-12, not within their stated relative tolerance.
     - margin (tests)
     - Every such comparison gives ``abs=0``. The capacitor reader follows ngspice's scale letters, and the first test now expects 1e-30 F.
     - ``tests/test_stage_extracted.py::test_farads_reads_spice_scales``, ``tests/test_budget.py::test_collect_sums_units``, ``tests/test_startup.py::test_growth_worked_by_hand``, ``tests/test_phases.py::test_averages_worked_by_hand`` and ``tests/test_model_fit.py::test_current_worked_by_hand``. Two more were found with the sizing loop's sizes: ``tests/test_hand_model.py::test_sink_against_dc_points`` still drew the sink at its old 0.42/2 um and passed on 0.898 pA against the model's 1.089 pA, and ``test_bias_against_operating_point`` held the diode's current the same way. Both now give ``abs=0``, and the sink test takes its size from the sizes file.

Review of the sizing loop
-------------------------

Cases 49 to 52 were found while the sizing loop was built and its studies were run. Two studies were stopped before the one that chose the sizes, and their SQLite files, read for case 49, were kept outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - A trial that fails (a run that aborts, a ring that does not settle, a budget state that can't be set up) was marked failed and dropped. Optuna's TPE sampler and median pruner look only at finished and pruned trials. The first stopped study had 7 failed trials and 1 finished among its first 12, so nothing was pruned and every other trial paid for the whole ring sweep. The second, with the budget run before any transient, had 28 failed, 3 finished and 5 pruned among its first 39, and its sampler was still drawing at random.
     - margin (sizing)
     - A failed trial is scored -100 and keeps its reason, so the sampler learns to avoid its sizes and the report counts it as failed. The current budget, a DC bench of two seconds, runs in the model step, before any transient, the settled ring runs first at the corner where the stage bench ran, and pruning starts once two trials have finished.
     - ``make sizing`` at commit 1da6825: 48 trials in 30 minutes on 8 cores, 10 finished, 8 pruned and 30 failed (``doc/sizing.md``, Result). ``tests/test_sizing.py::test_report_picks_the_best_finished_trial_over_a_failed_one``.
   * - 50
     - The N1 capacitance bench of the hand model's fits gave a negative capacitance at a corner for sizes with C1 arrays of 3/4 um and units of 4 um length (-34.97 fF at ff and -8.45 fF at sf, at 0.2 VDD), so the model can't be built for those trials and they fail.
     - margin (sizing)
     - None in this release. Those trials fail plainly with the bench's message and the sampler moves away from them.
     - Four trials of the study (``doc/sizing.md``, Result). The bench itself is not changed.
   * - 51
     - With the loop's sizes, one of signoff's 40 mismatch samples at tt ran at 189 ms, 1.67 times the hand model's frequency, where the mc bench's tmax assumes a period of at least the model's over 1.5. The sample failed its own check of tmax against 0.3 % of the period, and frequency_spread was not measured.
     - blocks (frequency_spread)
     - A mismatch run takes tmax 1.5 times finer (``FAST_SAMPLE`` in ``abbmatchcells/bench/vco.py``), which allows samples up to 2.25 times faster than the model. The mc bench then measured all 40 samples in 52 s on 8 cores, about as long as before.
     - ``tests/test_vco_bench.py::test_timing_worked_from_the_model``. ``make signoff`` at commit e4973ba: sigma/mean 0.190 over 40 samples at tt, from 2.22 to 5.28 Hz.
   * - 52
     - With the sizing loop's sizes the fixed-point search validates no point at tt and sf at 1.8 V, as it already did not at ff (case 41): the stages now switch on their unstable middle branch there too. The comparison of the search's fixed point with one stage in a loop of one (1.492648 V at tt) has no point to compare at tt.
     - blocks (every DC solution must be shown unstable), as case 41
     - None in the search. The refused fold points at tt and sf are started by the startup bench, and the ring leaves them (5 whole periods at every corner in ``make signoff`` at commit e4973ba). The loop-of-one comparison also runs at ss, where the search still validates its point.
     - Listed misses in ``signoff/pending`` for ``tests/test_startup.py::test_search_validates_a_fixed_point`` at tt and sf and for ``test_fixed_point_against_a_stage_in_a_loop_of_one[tt]``. ``test_fixed_point_against_a_stage_in_a_loop_of_one[ss]`` passes.

Review of the layout readers
----------------------------

Case 53 was found when a clean clone of main at commit a3c9307 failed ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - A region made with ``kdb.Region(cell.begin_shapes_rec(layer))`` keeps reading the layout that it came from. Where that layout is freed first, the region reads freed memory. Two n-well tests read an empty box on the failing clone, and a probe of the layout check's tap and well regions with their layout dropped found the n-well region empty in 10 of 10 reads. The layout check kept its layout alive while it judged the rings, so no cell was passed wrongly, but a ring check that reads an empty region would pass a gap that it must fail.
     - blocks (CI, and the layout check's rings)
     - Both readers, ``ring_layers`` in the layout check and ``Flat.region`` in the tests, copy the shapes into a flat region of their own through ``draw.region_of``. The sizing storage test also found ``runuser`` only on PATH and now looks in the usual system folders too.
     - ``tests/test_region_lifetime.py``, which reads 10 regions through each reader, drops their layouts, collects garbage and draws other layouts before it compares every shape. On the code before the fix the layout check's reader held 0 n-well shapes and the test reader an empty box in all 10 reads. ``tests/test_sizing_storage.py::test_tools_are_found_off_path`` and ``test_a_missing_tool_fails_in_one_line``.

Review of the simulation cost
-----------------------------

Cases 54 and 55 are rows 35 and 39 of the plan's own record (Design review of the plan, section "Fifth review"), which counted the benches' runs on the extracted stage and bias. Their figures were remeasured here on the extracted stand-in of the block (``make vco-standin``). Case 56 was found while the levers were taken. Case 57 is pytest's time, which earlier CI runs had recorded in ``doc/vco.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - An RC-extracted ring simulates about ten times slower than the schematic with ngspice's default Sparse solver, because every net becomes a chain of resistor pieces. The mismatch bench's deck at ff took 76.5 s of CPU on the stand-in against 8.0 s on the schematic with the earlier settings (``python -m abbmatchcells.bench.cost --levers ff`` at commit f589b06), so the benches on the extracted block would not fit CI on 2 cores.
     - blocks (CI limit)
     - Every transient runs with KLU and every DC sweep or operating point with Sparse, set in ``abbmatchcells.spice.solver`` alone. Until commit 8701555 the solver was picked from the deck's own text, so the sweep, mc, supply and temperature benches, whose transient is in an included file, ran with Sparse (case 66). The lever table forced KLU, so its figures stand for the deck as it now runs. reltol is 1e-3, tmax is 0.3 % of the model's period over 1.15 (over 2.0 for a mismatch sample), and a point measures two periods after one settling period. The same deck then took 11.2 s on the stand-in, and its period moved by 0.026 %.
     - ``tests/test_solver.py`` (KLU against Sparse on the stand-in at ff, within 0.1 %), the solver tests of ``tests/test_spice.py``, ``tests/test_sim_settings.py::test_reltol`` and ``test_reltol_on_the_ring_period``, ``tests/test_vco_bench.py::test_timestep``. The lever table in ``doc/vco.md`` (Simulation time).
   * - 55
     - The plan's budget of 35 minutes on 2 cores for the benches on the extracted block left out the startup bench and the sweep at 0.9 V. Counted with the project's own bench path, a whole signoff run came to 98 to 120 minutes of CPU, 49 to 60 minutes on 2 cores before pytest. That path ran the sweep, mc, supply and temperature benches with Sparse, not KLU as this row first said (case 66).
     - blocks (CI limit)
     - Each bench's runs are counted from the configuration and their CPU measured on both netlists (``python -m abbmatchcells.bench.cost``). The supply and phase benches run in short form at tt, ss and sf. With every lever taken the count is 79.9 minutes of CPU, 10.0 minutes on 8 cores and 40.0 on 2, still 15 minutes over the spec group's 2-core budget. The next cut, measuring from the first period with no settling period, is named and measured but not taken. Counted again at commit 8701555, with those four benches on KLU and the startup bench measured on the stand-in (case 62), the benches take 56.3 minutes of CPU, 7.0 on 8 cores and 28.1 on 2, 3.1 minutes over the spec group's 2-core budget, and the whole 2-core run comes to about 48 minutes with pytest at its 2-core time of commit 9b1d3c2.
     - ``tests/test_cost.py``, including ``test_committed_configuration_runs``. The counted budget in ``doc/vco.md`` (Simulation time), from ``python -m abbmatchcells.bench.cost --netlist NETLIST --samples 4`` at commit 8701555. ``.ci/run`` on a clean clone of commit 5ce65fc: 8 min 1 s on 8 cores and 21 min 41 s on 2, with the VCO still on its schematic.
   * - 56
     - The plan took the temperature bench to short form with the supply and phase benches, as a bench that feeds no locked row. It also feeds the locked stretch row temperature_drift, which must hold at every corner.
     - margin (CI limit)
     - The temperature bench keeps the five corners, and only the supply and phase rows name tt, ss and sf.
     - ``tests/test_cost.py::test_committed_configuration_runs`` (five temperature runs, three supply runs).
   * - 57
     - pytest took 540 s on 8 cores in ``.ci/run`` at commit 2451082 and 21 min 42 s on 2 cores at commit d7e113b, over its budgets of 5 and 10 minutes. The start-up studies gave each of their ten conditions a fixed share of the cores, so the slowest condition (sf at 0.9 V, eight candidates) ran its sweeps two at a time while other cores stood idle, and the other long fixtures ran one after another.
     - margin (pytest's budget on 2 cores)
     - The tests' long simulations start together on one session pool in ``tests/conftest.py`` while the other tests run, each condition's runs side by side, with ``spice.run`` holding ngspice to one process for each core and the tests' own runs served first. The studies count three period bounds after each start instead of the bench's four. pytest then took 212.6 s on 8 cores and 779.3 s on 2. The 2-core run stays 3 minutes over, because 1204 s of the suite's 1566 s of CPU are the fixed-point search's own sweeps, which this release does not change.
     - ``.ci/run`` on a clean clone of commit 5ce65fc on 8 and 2 cores. ``tests/test_startup.py::test_cases_take_a_shorter_window`` and ``test_window_count_refuses``. Every case and every listed miss still runs.

Review of start-up on the extracted netlist
-------------------------------------------

Case 58 is row 38 of the plan's own record (Design review of the plan, section "Fifth review"). Cases 59 to 62 were found when the search and the startup bench ran on the extracted stand-in of the block (``make vco-standin``), with the runs named in ``doc/vco.md`` (Start-up on the stand-in). Cases 63 to 65 were found by ``make fixed-points`` with the sizing loop's sizes (``doc/vco.md``, Fixed points over the supply).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 58
     - The startup bench's fixed-point search fails on the RC-extracted netlist with either solver. gmin, true gmin and source stepping all failed at points of the coarse sweep with Sparse, and in 7 of 8 candidates' fine windows at ff with KLU, and Sparse's fallback points were no solutions (OUT 0.958 V where the schematic gives 1.792 V at IN 1.490 V and ff). The extracted netlist holds 1765 wire resistors, up to 4.46 Gohm.
     - blocks (startup row after extraction)
     - The search sweeps a copy of the netlist with every wire resistor merged, written into its run folder, and the startup bench starts the ring on the extracted netlist itself with ``.ic`` lines on every piece of each ring net and of N1 and N2.
     - ``tests/test_wires.py`` (a net cut into three pieces, a netlist with no resistor unchanged, a garbled resistor line failing with its line number, the merged stand-in holding the schematic's nets). ``tests/test_startup.py::test_fixed_point_start_holds_every_piece_of_the_standin``. The search on the merged stand-in at every corner at 1.8 V and 0.9 V, with its candidates against the schematic's and KLU's against Sparse's, in ``doc/vco.md``.
   * - 59
     - On the merged stand-in at ss, Sparse left the first point of the coarse down sweep (IN at VDD, the stages preset fired) with no solution after gmin, true gmin and source stepping. ngspice then took its transient op of 10 us, whose state matched KLU's solution within 3 uV here but need not be a DC solution, because the ring's nodes settle in milliseconds.
     - blocks (startup row at ss after extraction)
     - A sweep deck that Sparse leaves with a point unsolved runs once more with KLU, and the search takes KLU's sweep only where it solves every point. The transient op is never taken for a solution.
     - ``tests/test_fixed_points.py::test_run_takes_the_fallback_that_solves_every_point``, ``test_run_refuses_a_log_with_failed_stepping``, ``test_run_with_a_forced_solver_has_no_fallback`` and ``test_failed_points_are_counted_by_point``. The search at ss on the merged stand-in in ``doc/vco.md``.
   * - 60
     - The merged stand-in's candidates should lie within 1 mV of the schematic's wherever both searches find them. At sf and 0.9 V they lie up to 6.6 mV apart. Every candidate there is a refused fold point on the jump of a stage's curve, and the two netlists put the crossings of the same choice of curves on different edges of the stage's hysteresis (0.4981 to 0.5047 V).
     - margin (the search's comparison)
     - None. A fold point is no fixed point, and its place along a jump is set by the solver's path and the sweep's steps, not by the circuit: the schematic searched with KLU put every candidate where the stand-in's lie. Both searches refused every candidate there, and the startup bench starts each of them. Where the search validates a point (ss and fs at 1.8 V) the two netlists agree within 0.3 uV.
     - The search table in ``doc/vco.md``, where the miss stays recorded.
   * - 61
     - The startup bench examined its candidates one at a time. On the stand-in at ff, with its eight candidates and all five corners sharing 2 cores, it took 15.8 minutes, over the 15 minutes that the configuration gives the bench.
     - blocks (startup row after extraction, in CI on 2 cores)
     - The bench examines the candidates side by side on the cores that the run may use, as its starts already ran.
     - ``python -m abbmatchcells.bench.standin startup`` on 2 cores in ``doc/vco.md``.
   * - 62
     - The counted budget of the benches on the extracted block took the startup bench at 12.3 minutes of CPU, from the schematic's search and 21.5 s for each start. Measured on the stand-in it took about twice that, 25.7 minutes, 12.5 of them in the search and 13.2 in seventeen starts of 46.7 s each, so the count of a whole run rose from 79.9 to 93.3 minutes of CPU and the 2-core CI run on the extracted block to about 68 minutes.
     - blocks (CI limit on 2 cores)
     - None in this release. The counted budget in ``doc/vco.md`` now carries the measured figures, and the cut that the block's extracted run will need is left to the VCO block layout, where the whole run is timed. With the sweep, mc, supply and temperature benches on KLU (case 66) the count fell to 56.3 minutes of CPU and the 2-core run to about 48 minutes, within CI's 60, while the spec group stays 3.1 minutes over its own 2-core budget of 25. The startup bench is now the largest part (25.7 minutes).
     - The counted budget in ``doc/vco.md`` (Simulation time).
   * - 63
     - At tt and 0.3 V, the lowest supply at which the stages switch, the search validated 4 fixed points (every stage's output low, or one of the three high), and the ring started from each of them counted no period in 13.4 s. A supply held there would leave the ring at rest.
     - margin (below every specified supply)
     - None in the design, because the rest state does not survive a rising supply. Started from each of the 4 points with VDD ramped from 0.3 V to 0.5 V over 10 s, the ring left every point at 0.304 to 0.309 V and ran at 245.272 ms at 0.5 V. The rest state stays in the open item of the VCO in ``signoff/pending``.
     - The table of ``make fixed-points`` in ``doc/vco.md``, and the one-off ramp run described there.
   * - 64
     - Below the hand model's lowest supply the ring ran up to 3.3 times faster than the extrapolated period, so the start's tmax came out over 0.3 % of the period at ff at 0.35 V and 0.4 V, and all 9 starts there were refused although they oscillated.
     - margin (the stepped study outside CI)
     - The start's tmax is cut by a further factor of 2 below the lowest modelled supply. Both steps then counted 42 to 44 whole periods in every start.
     - ``tests/test_startup.py::test_timing_cuts_tmax_below_the_lowest_modelled_supply`` at 0.89, 0.9 and 1.2 V, and ``python -m abbmatchcells.bench.startup --steps --at ff:0.35 ff:0.4 sf:1.2`` in ``doc/vco.md``.
   * - 65
     - At sf and 1.2 V the search fails: its first candidate's crossing leaves the fine windows of +/- 10 mV around the coarse crossing, so no start runs and the step shows nothing about a rest state.
     - margin (the stepped study outside CI)
     - None in this release. The step is named in the open item of the VCO in ``signoff/pending``.
     - The table of ``make fixed-points`` and the rerun of the step in ``doc/vco.md``.
   * - 66
     - ``abbmatchcells.spice.solver`` picked KLU only where the deck's own text held a transient. The sweep, mc, supply and temperature decks keep theirs in ``benches/vco_points.inc``, which they include, so in ``signoff run signoff/abbmatchcells.toml --only spec`` on a clone of commit 56fb702 ngspice's log named Sparse in every run of those four benches (58 runs) and KLU only in phases (6) and the startup bench's starts (17). ``doc/vco.md`` said that every transient ran with KLU, and the counted budget of case 55 measured those four benches with Sparse while the lever table forced KLU.
     - blocks (CI limit on 2 cores once the block is extracted)
     - ``spice.solver`` reads every project file that the deck includes with ``.include``, or with ``.lib`` and a section, found as ngspice 45 finds it (from the run's folder first, then beside the including file), and picks KLU where any of them runs a transient. Files under PDK_ROOT are only checked to exist. An include that is not there fails the run before ngspice starts, with a message that names it and the file that includes it. The lever table's committed row takes the solver that ``spice.solver`` picks.
     - ``tests/test_spice.py`` (a transient only in an included file runs KLU, read from ngspice's log; an include with only DC runs Sparse; a missing include, quoted or not, and a missing nested include fail; the file of a ``.lib`` with a section followed; nested includes found in ngspice's order, checked against the current that ngspice computes; an included file that sets its own solver fails; kit files checked, not read). ``tests/test_bench_solvers.py`` (the deck that each bench writes gets its solver). ``tests/test_vco_bench.py::test_mc_bench_runs_klu`` reads KLU from the mismatch bench's log on the schematic. ``tests/test_cost.py::test_committed_lever_takes_the_benches_own_solver``. After ``make signoff`` at commit 8701555, every one of the 81 transient runs under ``build/signoff`` named KLU in its log, and the 34 sweeps of the fixed-point search named Sparse.
   * - 67
     - The README and the fix of case 30 said that every deck written through ``spice.py`` stops unless ngbehavior is hsa. The guard sat in ``spice.header``, and the headers that signoff writes for the benches that it starts as commands carry none (none of the 69 ``header.spice`` files of the same spec group run at commit 56fb702), so a sign-off deck run outside its folder would read the ff and ss models the old way without a word. The runs themselves had hsa from the start-up file that ``spice.run`` writes.
     - margin (a deck run outside its folder)
     - ``spice.run`` writes the guard into every deck after the title and the solver's line, whatever header the deck includes, and ``spice.header`` no longer carries it.
     - ``tests/test_spice.py::test_guard_stops_a_run_without_hsa`` (a deck with no header run through ``spice.run`` without ngbehavior, with ps and with hs, fails with the guard's message and prints no figure), ``test_run_writes_the_guard_after_the_solver`` and ``test_header_leaves_the_guard_to_run``. The 115 decks of the spec group of ``make signoff`` at commit 8701555 each carry the guard.

Review of the compact cells
---------------------------

Cases 68 to 70 are rows 37, 40 and 41 of the plan's own record (Design review of the plan, section "Fifth review"). Cases 71 to 74 were found while the stage was compacted and drawn at the ends of the sizing loop's range, and case 75 when the VCO's stand-in ran with the compact stage. Figures come from the floor report and the runs of the tree of commit 30dcc44 and of commit 7b8400f named in ``doc/delay_element.md`` (Layout), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 68
     - The first drawn stage is 879.04 um2 (29.04 by 30.27 um) and the bias 226.03 um2, so three stages, the bias and the block's rings come to about 3400 um2 before the buffer and the switch, over vco_area. The rows fill 33 % to 91 % of the stage's width, the channels take 56 % of its height, and the units with the capacitor cover 19 % of its area.
     - blocks (vco_area)
     - Neighbouring rows are drawn in opposite orientations and share the channel between them, with the stubs' order in a shared channel kept by the router. C1 is a band under the nfet rows, a limit of eight units is one unit of eight fingers, and the rows are balanced to one width. Switching nets may lie beside N1 where they end 1 um short of it. The stage is 532.40 um2 (16.17 by 32.92 um), and each further stage adds 510.67 um2 to a row.
     - The floor report, ``python -m abbmatchcells.blocks.delay_stage``, with the areas against their targets. ``tests/test_stage_layout.py::test_targets_report_worked_by_hand`` and ``tests/test_sizing.py::test_block_area_worked_by_hand``. vco_area itself is judged once the block is drawn, and its row stays in ``signoff/pending`` until then.
   * - 69
     - Tap bands shared between abutted stages in place of a ring each fail the project's layout check, which judges ``delay_stage`` alone and reports every device outside a closed substrate ring and every pfet n-well without a closed n-well ring.
     - blocks (CI, as first planned)
     - Each cell keeps its own closed substrate ring and n-well ring. The substrate ring is the cell's outermost tap, and the rails and IN and OUT run to its outer edge, so stages at a pitch of the ring's outer width less one band (15.51 um) overlap by exactly one band and join by abutment.
     - The layout check on all 15 cells, on the working tree that was committed as 30dcc44. ``tests/test_channels.py::test_stages_at_the_pitch_share_one_band_and_their_tracks`` and ``test_pitch_from_the_drawn_ring``. The check on the block waits for the block.
   * - 70
     - The first targets gave the bias and the switch 200 um2 and left out the output buffer, and counted 36 transistors of 0.42/2 um a stage from before the sizing loop. The bias, the buffer and the switch hold 27 transistors.
     - margin (vco_area)
     - Targets of 560 um2 for a stage with its rings, 370 um2 for the bias, buffer and switch, and 2700 um2 for the block's estimate. ``vco_end`` draws the bias, the buffer and the switch in one cell of 363.50 um2, and the estimate is 2355.09 um2.
     - The floor report's table of targets. ``tests/test_delay_stage.py::test_end_cell_holds_the_bias_and_the_buffer`` and signoff's drc, lvs and pex on ``vco_end``.
   * - 71
     - With reset_p last in its pfet row, IN's track reached past the start of OUT's at both ends of the sizing loop's range, so the two could not share their track, and the stage could not be drawn with those sizes. A sizing trial with such sizes would have failed its area step.
     - blocks (the generator over its range)
     - reset_p is first in its row, so IN runs from the left edge to the row's first unit.
     - ``make views`` draws ``delay_stage_least`` and ``delay_stage_most`` in every CI run, and signoff runs drc, lvs and pex on them.
   * - 72
     - In ``delay_stage_most`` (146 um wide, with C1's four-unit band under the nfet rows) Magic's drc reported 16 places of nfet diffusion beyond 15 um from a substrate tap contact (LU.2). The committed stage's farthest nfet diffusion lies 7.55 um from a tap.
     - blocks (drc of the generator at large sizes)
     - The router measures the distance of every nfet unit from the ring's sides and draws a substrate tap rung across the cell above the nfet rows where a point lies more than 14.68 um from a tap's inner edge. A drawing still too far with the rung is refused.
     - signoff drc on ``delay_stage_most``. ``tests/test_channels.py``: the measured distance against the drawn taps grown by it, the rung 1 nm past the limit and not at it, the layout check on a stage with the rung, and a drawing refused when even the rung is too far.
   * - 73
     - In the first compact drawing (a run of ``make stage-extracted`` on it, uncommitted, just before commit 30dcc44), the trunks of T1 and S2 ran 0.7 um from N1's trunk and coupled 0.79 and 0.70 fF into N1, where the first drawing had 0.14 and 0.21 fF. Both nets move when the stage fires.
     - margin (N1's timing)
     - A switching net's trunk keeps 1 um more than the trunk pitch from N1's where the width allows. The couplings are now 0.46 and 0.53 fF. The 0.87 fF between N1 and N2 (0.31 fF in the first drawing) has not been traced.
     - ``tests/test_channels.py::test_switching_trunks_keep_clear_of_n1`` and ``test_calm_trunks_may_sit_beside_n1``. ``make stage-extracted`` on the working tree that was committed as 30dcc44.
   * - 74
     - The generator keeps the plan's rows at every size and folds no long row, so ``delay_stage_most`` is 146.04 by 35.55 um, its lowest pfet row holding the four eight-finger units of reset_p_limit. The sizing loop's area step therefore counts large unit counts at more area than a folded drawing would take.
     - margin (the sizing loop's area score at large counts)
     - None yet. The chosen sizes fill the plan's rows to one width. Folding a row would need the rails and edge tracks, which name rows by index, to follow the inserted rows.
     - The floor of ``delay_stage_most`` in ``doc/delay_element.md`` (Range of the generator).
   * - 75
     - The mismatch bench on the extracted stand-in with the compact stage gave a spread of 0.2306 over its 40 samples at tt, against 0.1936 with the first drawing and 0.1902 on the schematic. Over 120 samples (the runs at commits 7b8400f and b18f790 named in ``doc/vco.md``, The extracted stand-in) the schematic gave 0.2042, the first drawing's stand-in 0.2209 and the compact one 0.2530, over the frequency_spread limit of 0.25. Both extracted stages hold the same 43 devices in another order, so each seed falls on other devices. Sets of 40 of those seeds gave 0.19 to 0.28 on the three netlists, because the frequency spreads with a long upper tail.
     - blocks (frequency_spread on the extracted block)
     - None in this issue. The sizing loop's shorter sink and bias diodes (1 um) doubled the spread of the stage bench (``doc/sizing.md``), and the ring's spread now lies close to the limit on every netlist. The margin has to come from the reference devices' area, or the row will depend on which 40 samples signoff draws. The difference between the two drawings has not been shown to be more than sampling.
     - The reason of row ``spec:frequency_spread`` in ``signoff/pending`` gives these figures. Signoff's mc bench on the extracted block, once it is drawn.

Review of the temperature crossings
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 76
     - The VCON sweep's R2 falls under 0.98 at -20 C (ss, fs, tt, sf) and at 85 C (ff, tt), and low_supply_linearity misses at 0.9 V and -20 C.
     - blocks
     - None, listed in ``signoff/pending``.
     - No run of this repository.
