# Delay element

The VCO's ring is built from three copies of `delay_stage`, fed by one `delay_bias`. Both subcircuits are in `cells/delay_stage.spice`, which `make views` writes from `abbmatchcells/sizes/vco.toml`. Every device is a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8, and no ideal element is left in the stage or its bias.

The sizes in `abbmatchcells/sizes/vco.toml` were chosen by the sizing loop (Sizing loop document, `doc/sizing.md`, whose section Result compares them with the sizes they replaced). They are trial 38 of the study `vco`, which ran the TPE sampler with seed 1 over 48 trials, and the trial's least normalised margin is its area. The figures of the hand-chosen sizes used before the loop are in the history of this document at commit 3c8ca93. Each section below names the run that gave its figures.

| Pin | Function |
|---|---|
| IN | input; its rising edge is delayed by Td, its falling edge is passed |
| OUT | output |
| VDD, VSS | supply |
| VCON | control voltage, the plate of the timing capacitor |
| VBN, VBP | bias from `delay_bias`, shared by the three stages |

## How it works

While IN is low, the pfet reset_p holds N1 at VDD through its limit (eight limit units on VBP). N1 drives trip_n, which holds N2 low, and OUT, a starved inverter of N2, is high.

When IN rises, reset_p turns off and the sink, one unit on VBN, discharges N1 and the timing capacitor C1 at a nearly constant current. As N1 falls, the thyristor pfet begins to conduct into N2. Its current is held to six limit units on VBP, and trip_n carries it through the diode trip_shift, so N2 follows the diode's small voltage (0.1 to 0.2 V) and the thyristor nfet, whose limit returns to the same diode, sees no gate drive. Near N1 = 0.4 to 0.55 V at 1.8 V (the rest point of the ring, under Rest state, marks the level), trip_n can no longer carry the limited current. N2 then rises and OUT falls. The sink carries N1 on down, and the thyristor nfet joins in once trip_n has turned off and the diode's voltage has fallen. Td is therefore the time the sink takes to move C1 through about 1.35 V.

When IN falls, reset_p recharges N1 against the sink and the fired thyristor nfet. N2 falls as soon as N1 passes the trip level, which the eight reset units reach long before N1 is fully recharged, and the starved output then lifts OUT. This falling-edge delay, Tf, is short but not zero. In `make stage` at commit e4973ba on 2026-12-25 it is 1.27 to 4.48 ms at 0.5 VDD at the five corners, 2.4 % to 3.0 % of Td. It is least near 0.4 VDD and grows above it, to 7.2 % to 9.0 % of Td at 0.8 VDD, because the reset recharges C1 as well. In a ring of three, every stage passes one rising and one falling edge in each period, so the period is 3 (Td + Tf).

The bias is leakage-referenced. Four off pfets and four off nfets of 0.42/0.5 um feed the diode nfet (VBN), and a mirror nfet feeds the diode pfet (VBP). The reference is the sum of the pfets' gate-induced drain leakage and the nfets' channel leakage, so it is never smaller than the off-current of either kind of device that the stage must overcome. The gate-induced part hardly moves with the process, so the whole bias (both branches) draws only 1.6 to 4.6 pA over the five corners at 27 C in the same run. The sink, trip_shift and every nfet limit are copies of the diode nfet's 0.42/1 um size, and every pfet limit is a copy of the diode pfet's 0.55/1 um size, so their currents are set by unit counts. trip_n is a stack of two 0.55/2 um nfets.

## Tuning decision

Only N1 is tuned. C1 is one pfet_01v8 capacitor of W/L 2/8 um with its gate on N1 and its source, drain and n-well on VCON. N2 carries no capacitor of its own.

The capacitor study below shows that the capacitance depends only on the gate-to-VCON voltage, with a valley of about 30 fF near -0.5 V that rises to 116 fF at -1.44 V and 133 fF at +1.44 V. `python -m abbmatchcells.bench.capacitor` also works out, from the tt curve alone, the straight-line fit of frequency against VCON that a node discharged at constant current from VDD would give, for a range of swings. Its run at commit e4973ba on 2026-12-25 gave:

| Swing from VDD (V) | R2 | Gain (%/V) |
|---|---|---|
| 0.01 | 0.9061 | 17.7 |
| 0.10 | 0.8295 | 22.6 |
| 0.30 | 0.7248 | 36.7 |
| 0.60 | 0.7551 | 65.0 |
| 0.90 | 0.8493 | 84.2 |
| 1.20 | 0.9342 | 86.3 |
| 1.35 | 0.9713 | 78.8 |
| 1.50 | 0.9899 | 66.8 |

A node held near VDD, as in the reference paper's delay element, samples one slope of the curve, and no swing under 1 V reaches R2 = 0.98. N1 in this stage swings from VDD down to the trip level, so Td follows the mean of C over about 1.35 V of the curve, which changes smoothly with VCON. In the circuit, the untuned parasitic capacitance on N1 straightens the curve further. The settled ring has R2 between 0.9898 (ss) and 0.9923 (tt) at the five corners, above the limit of 0.98 at every corner (Ring sweep, below).

N2 is untuned because, near VSS, its capacitance falls and then rises with VCON (31.2, 30.3 and then 38.1 fF for a capacitor of C1's size at VCON 0.36, 0.54 and 0.72 V, in the same run), which gives a tuning curve of the wrong shape and the opposite sense to N1's. In the topology of the plan, where both nodes race on leakage, that opposite sense made Td fall and then rise with VCON (113 to 128 ms over the seven points at tt, with the first node changing from N2 to N1 between 0.5 and 0.6 VDD). That run used the review's equal 0.42/0.5 um devices with a tuned capacitor on each node, and its sizes file is not kept.

The topology therefore changed from the plan's race between two leakage currents. N1 is discharged by a leakage-referenced sink rather than by the off-current of the thyristor nfet, and N2 has no race at all, because trip_n holds it until N1 reaches the trip level. The stage's input inverter and the N2 reset nfet (M6 of the plan) are gone, and trip_n, trip_shift and the sink are new.

| Cost of one stage | Figure |
|---|---|
| Devices | 40 transistors and one capacitor |
| Gate area of the transistors | 20.4 um2, of which 12.1 um2 are the 22 pfet limit units of 0.55/1 um, 4.2 um2 the 10 nfet units of 0.42/1 um (the sink, trip_shift and the nfet limits) and 2.2 um2 the two 0.55/2 um devices of trip_n |
| Gate area of C1 | 16 um2 |
| Bias, shared by the three stages | 11 transistors |
| Ring current at tt (estimate below) | 0.0165 nA |

The drawn stage is 532.40 um2 (Layout, below). The current is about 300 times under the supply_current limit.

### Margins

The stage bench (`benches/stage.sp`, run by `python -m abbmatchcells.bench.stage`) reports at every point which node first moves 100 mV from its reset level, and how Td moves for 10 % more gate area on C1 and for a tenth of C1's gate area added on N2. The table below gives, for each condition, the range over the seven VCON points, from `make stage` at commit e4973ba on 2026-12-25. The time ratio is the smallest, over the points, of the time N2 takes to move 100 mV over the time N1 takes. N2's move comes from the diode voltage as the limited pfet current rises, not from a race, and it happens while N1 is still at 1.31 to 1.52 V (at 1.8 V).

| Condition | First node | Time ratio | dTd, C1 +10 % (%) | dTd, N2 +C1/10 (%) | N1 at N2's move (V) |
|---|---|---|---|---|---|
| tt | N1 at every point | 3.2 | 7.0 to 8.0 | 1.4 to 1.9 | 1.415 to 1.423 |
| ff | N1 | 3.1 | 7.1 to 7.9 | 1.4 to 2.4 | 1.425 to 1.430 |
| ss | N1 | 3.3 | 7.1 to 8.4 | 1.4 to 2.6 | 1.408 to 1.414 |
| fs | N1 | 2.6 | 7.0 to 7.9 | 1.4 to 2.4 | 1.512 to 1.517 |
| sf | N1 | 3.8 | 7.3 to 8.5 | 1.3 to 2.2 | 1.311 to 1.320 |
| tt, 85 C | N1 | 2.6 | 7.4 to 8.1 | 1.6 to 2.6 | 1.503 to 1.512 |
| tt, VDD 0.9 V | N1 | 3.1 | 7.7 to 8.5 | 1.6 to 2.3 | 0.539 to 0.543 |

Because 10 % more gate area on C1 lengthens Td by 7.0 % to 8.5 %, C1 sets between 70 % and 85 % of Td's sensitivity to capacitance. The rest comes from the parasitic capacitance on N1 (the gates of trip_n and the thyristor pfet, and the drains on N1), which is untuned.

### Implied ring figures

A ring of three equal stages has a period of 3 (Td + Tf). The figures below fit a straight line to 1 / (3 (Td + Tf)) at the seven VCON points, and the ring current is the bias current plus three times the stage's VDD and VCON currents, averaged over the stage's whole cycle. They are estimates from one stage, made by `make stage` at commit e4973ba on 2026-12-25, and the settled ring itself is compared with them under Ring sweep below.

| Condition | Period at 0.5 VDD (ms) | R2 | Gain (%/V) | Ring current (nA) | Peak VDD current of one stage (nA) |
|---|---|---|---|---|---|
| tt | 314.4 | 0.9921 | 58.8 | 0.0165 | 0.53 |
| ff | 284.6 | 0.9903 | 55.9 | 0.0184 | 2.25 |
| ss | 302.2 | 0.9888 | 61.8 | 0.0166 | 0.57 |
| fs | 456.7 | 0.9913 | 61.3 | 0.0117 | 0.29 |
| sf | 161.2 | 0.9920 | 58.0 | 0.0303 | 1.56 |
| tt, 85 C | 35.2 | 0.9804 | 50.4 | 0.1483 | 5.99 |
| tt, VDD 0.9 V | 494.8 | 0.9730 | 135.2 | 0.0029 | 0.21 |
| Limit | | at least 0.98 | at least 15 | at most 5 | at most 50 (stretch) |

The estimate meets the frequency_linearity limit at every corner, with the least R2 of 0.9888 at ss, and the settled ring agrees (0.9898 at ss). Tf is kept in the estimate because an estimate from 3 Td alone, fitted to the same run's `doc/delay_element.csv`, gives R2 of 0.9795 at ss and 0.9841 at fs. At 85 C R2 is 0.9804, where no linearity row applies (85 C enters only the temperature_drift stretch row). The one figure under a limit is R2 = 0.9730 at VDD 0.9 V, which misses the stretch row low_supply_linearity (at least 0.98 at 0.9 V). With the sizes before the sizing loop it was 0.9866 (this document at commit 3c8ca93). Every gain and current meets its limit with a wide margin.

![Ring frequency against VCON](delay_element.png)

The plot is drawn by `make plots` from `doc/delay_element.csv`, which `make stage` writes, and `doc/ring_sweep.csv`, which `make ring-sweep` writes. The lines are the estimate 1 / (3 (Td + Tf)) and the crosses the settled ring at the five corners.

## Capacitor study

`python -m abbmatchcells.bench.capacitor` (deck `benches/capacitor.sp`) runs an AC analysis at 1 kHz of one capacitor of C1's size from the sizes file (2/8 um), gate on the node and source, drain and well on VCON, at every gate voltage from 0 to VDD in 0.1 VDD steps and at the seven VCON points, at the five corners. In `make capacitor` at commit e4973ba on 2026-12-25, every pair of points with the same gate-to-VCON voltage gave the same capacitance to better than 0.001 fF at every corner, so the table gives the capacitance against that difference. The runner writes the unit's size into the deck as plain numbers, because at ff and ss ngspice gives another device for a size written as a parameter (design review case 35). With the 2/4 um capacitor used before the sizing loop, the ff and ss columns moved by 0.01 fF at two points when the deck changed. N1 passes gate-to-VCON voltages from +1.44 V down to -1.0 V before the trip, and N2 from about -0.2 V to -1.4 V during the race.

| Gate - VCON (V) | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| -1.44 | 116.28 | 116.50 | 116.05 | 117.13 | 115.25 |
| -1.26 | 109.50 | 110.04 | 108.93 | 111.61 | 106.88 |
| -1.08 | 92.42 | 93.70 | 91.10 | 97.50 | 86.57 |
| -0.90 | 62.31 | 63.99 | 60.67 | 69.40 | 55.57 |
| -0.72 | 38.12 | 38.95 | 37.36 | 41.97 | 35.14 |
| -0.54 | 30.32 | 30.43 | 30.23 | 31.09 | 29.93 |
| -0.36 | 31.23 | 31.06 | 31.42 | 30.72 | 31.91 |
| -0.18 | 36.63 | 36.25 | 37.02 | 35.25 | 38.23 |
| 0.00 | 48.62 | 47.77 | 49.50 | 45.35 | 52.72 |
| +0.18 | 80.86 | 78.44 | 83.34 | 70.92 | 92.59 |
| +0.36 | 110.39 | 109.70 | 111.00 | 106.58 | 112.49 |
| +0.54 | 117.46 | 117.18 | 117.73 | 116.14 | 118.71 |
| +0.72 | 122.65 | 122.44 | 122.86 | 121.61 | 123.63 |
| +0.90 | 126.66 | 126.50 | 126.81 | 125.87 | 127.40 |
| +1.08 | 129.66 | 129.54 | 129.77 | 129.08 | 130.20 |
| +1.26 | 131.83 | 131.75 | 131.90 | 131.41 | 132.21 |
| +1.44 | 133.32 | 133.27 | 133.37 | 133.04 | 133.57 |

Capacitance in fF. The full tables against gate voltage and VCON are printed by the same command.

## Current budget

`python -m abbmatchcells.bench.budget` (deck `benches/budget.sp`) finds the operating point of one bias and one stage with the contested node held by a source, and compares each limited device's current with the current of the device that it must overcome in that state. A row passes when the ratio is at least 3. Currents are channel currents, summed over a role's units. The table is from `make budget` at commit e4973ba on 2026-12-25.

| Limited device | State | Faces | tt | ff | ss | fs | sf | tt, 85 C | tt, 0.9 V |
|---|---|---|---|---|---|---|---|---|---|
| sink | IN high, N1 held at VDD, 2/3 and 1/3 VDD | reset_p's off-current into N1 | 7140 | 5510 | 9510 | 453 | 149000 | 251 | 1920 |
| reset_p_limit | IN low, N1 held at 0.3 V, fired | sink and thyristor_n | 10.5 | 10.3 | 11.0 | 10.8 | 10.2 | 9.22 | 8.33 |
| trip_n | IN high, N1 at VDD, N2 held at VDD/2 | thyristor_p | 8.3e9 | 7.4e9 | 8.4e9 | 5.6e8 | 1.2e11 | 3.8e7 | 8.1e6 |
| thyristor_p_limit | N1 held at 0, N2 held at VDD/2 | trip_n's off-current | 282 | 193 | 459 | 527 | 196 | 73.6 | 66.0 |
| output_n_limit | N2 at VDD, OUT held at 0.1 VDD | output_p's off-current | 35200 | 27200 | 46500 | 2240 | 734000 | 1250 | 9910 |
| output_p_limit | N2 at its race level, OUT held at 0.9 VDD | output_n | 3.75 | 3.67 | 3.88 | 3.81 | 3.69 | 3.52 | 3.51 |
| Bias | | | | | | | | | |
| leak reference (pA) | | diode_n | 0.961 | 1.07 | 0.978 | 0.647 | 1.88 | 7.46 | 0.232 |
| VBP branch (pA) | | diode_p | 1.37 | 1.52 | 1.42 | 0.917 | 2.69 | 10.9 | 0.301 |

Every row holds its margin at every condition. The closest is output_p_limit, whose least ratio is 3.51 at tt and 0.9 V, because N2 sits at the diode's voltage (0.13 to 0.22 V in the same run) during the race, above VBN, so output_n is not fully off. With the 0.42/2 um units used before the sizing loop, four pull-up units gave 2.3 to 2.9, so eight were drawn, and the loop kept eight. The trip_n row only shows that an unlimited device holds N2, and the reset row is set almost wholly by the sink. With N1 held at 0.3 V, trip_n still passes the thyristor pfet's current into S2, whose voltage then sits above VBN, so the fired thyristor nfet carries only 13 to 83 fA at 27 C. The thyristor nfet conducts once N1 has fallen far enough to turn trip_n off.

The stage's own currents, averaged over its whole cycle at each point, are in `doc/delay_element.csv` (columns ivdd_na, ivcon_na, ibias_na), which `make stage` wrote at commit e4973ba on 2026-12-25. At the five corners one stage draws 3.1 to 8.6 pA from VDD and at most 0.000009 nA from VCON, and the bias 1.6 to 4.6 pA, so the ring estimate of 0.012 to 0.030 nA in the table above is mostly the stages' static current. The budget counts channel currents only. Drain junction leakage was read once at 85 C, outside the project's benches and with the sizes before the sizing loop. It was about 0.27 pA per device, which would have brought the sink row at 85 C from 250 to about 30 and left every row above 3. It has not been read with the new sizes.

## Mismatch

`python -m abbmatchcells.bench.stage --mismatch 10` runs one stage with its own bias at tt, VCON 0.5 VDD, with the fixed seeds 1 to 10. The table is from `make stage-mismatch` at commit e4973ba on 2026-12-25.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Td (ms) | 107.859 | 131.079 | 107.975 | 113.155 | 108.956 | 116.837 | 85.777 | 123.372 | 87.450 | 71.922 |

The mean is 105.44 ms and sigma/mean is 0.1739, against 0.1171 with the sizes before the sizing loop (this document at commit 3c8ca93), whose sink and bias diodes had twice the gate length. In a ring the three stages share one bias, so the part of the spread that comes from the bias does not average out, while the part from each stage does. From this run the ring's spread would lie between 0.100 (all from the stages) and 0.174 (all from the bias), under the frequency_spread limit of 0.25. Ten seeds give sigma only to within about a quarter of its value, and the ring's own 40-sample run at tt on the schematic, signoff's mc bench in `make signoff` at commit e4973ba, gave 0.1902 (as recorded in `signoff/pending`).

## Rest state

A ring of three stages must have no stable rest state. `tests/test_rest_state.py` builds the ring of `benches/ring.sp` (one bias, three stages, VCON at 0.5 VDD) at each of the five corners, starts it at its operating point, and puts a charge of thermal-noise size on one stage's N1 (4 pA for 3 us). In `make ring` at commit e4973ba on 2026-12-25 that charge moved N1 by 0.30 to 0.31 mV, so N1 holds about 40 fF at rest. The ring must then settle and swing every output to within 10 % of each rail.

ngspice's Newton solve does not converge on the ring itself, because near rest one stage's gain is about 10,000 and the loop's is near the limit of double precision, and ngspice then falls back to a short transient from power-up, which is not a rest state. The operating point is therefore found for one stage with its output tied to its input (`benches/rest.sp`), which is the ring's symmetric point because the stages are equal, and every stage node is held there by `.ic` for the transient's own operating point. A run that shows ngspice's fallback fails.

The ring's other DC solutions are searched stage by stage (VCO document, section Fixed-point search), because a stage has a fired and an unfired branch. The rest of this paragraph describes the sizes before the sizing loop (the start counts come from `make fixed-points` at commit 9ab96d3) and has not been checked again with the new sizes. At 1.8 V a stage alone switched its output within a fraction of a microvolt of input near IN 1.4935 V at tt, and the ring's one fixed point lay there, on the unfired branch. At ff and 1.8 V, and at 0.9 V at every corner, the thyristor folded before the output had switched. At tt and 0.9 V the unfired branch ended at IN 0.6366 V with OUT still at 0.889 V, and the fired branch reached down to 0.6331 V, so the ring's fixed point lay with every stage on the unstable branch between them. The search can't reach such a point, and the ring is started from the refused point on the fold instead. No start in `make fixed-points` left the ring at rest (125 starts at 83 supply steps of the five corners, VCO document, section Fixed points over the supply), so the stage was not changed for start-up. At 7 further steps the search failed on points that ngspice could not solve, and no start ran there. With the new sizes, the symmetric rest point that `make ring` starts from lies at OUT 1.4927 V at tt, and the pending list (`signoff/pending`) records that the search now validates no point at tt, ff and sf at 1.8 V, where only the refused fold points are started.

### Settled periods

A ring figure is taken only from a settled ring. The deck prints every period of out1 between falling edges, and `abbmatchcells/bench/settle.py` finds the last run of periods in which each agrees with the one before within 0.5 %. The ring has settled when that run holds at least the three measured periods and no more than three periods come before it. The period is the mean of the last three, and a run that does not settle fails with every period it saw. The deck states both counts (settle and measured) with the reason, and its window is one period bound longer than the two together, for the escape from rest. The bound is 1.25 times 3 (Td + Tf) from the stage bench, and tmax is 0.3 % of 3 (Td + Tf).

`make ring` at commit e4973ba on 2026-12-25 gave the table below. Every corner's eight periods agreed to 0.01 ms, so no period came before the settled run.

| Corner | OUT at rest (V) | N1 (V) | N2 (V) | Kick (mV) | Falling edges of out1 | Periods before settling | Settled period (ms) |
|---|---|---|---|---|---|---|---|
| tt | 1.4927 | 0.4613 | 1.3855 | 0.305 | 9 | 0 | 313.28 |
| ff | 1.5023 | 0.4170 | 1.3938 | 0.308 | 9 | 0 | 283.39 |
| ss | 1.4814 | 0.5140 | 1.3749 | 0.299 | 9 | 0 | 301.41 |
| fs | 1.5864 | 0.5287 | 1.4801 | 0.301 | 9 | 0 | 454.35 |
| sf | 1.3884 | 0.4180 | 1.2806 | 0.308 | 9 | 0 | 160.88 |

The test also runs the tt ring with VCON ramped from 0.5 to 0.8 VDD over the first 1.4 s of the window, so that consecutive periods differ by 3.9 % to 6.9 %. That run must fail as not settled, and it does. Run alone at commit e4973ba on 2026-12-25 (`pytest -q -s tests/test_rest_state.py -k drifting`, 9 s), it printed its four periods from 292.70 ms down to 247.10 ms.

### Ring against the stage bench

The settled ring is the second simulation that checks the stage bench's estimate. The deck also measures, over the three measured periods, xs1's delay of each edge between the VDD/2 crossings of its input and output: Td for the rising input and Tf for the falling one. `make ring` prints them beside the stage bench's, and the table is from its run at commit e4973ba on 2026-12-25.

| Corner | Settled period (ms) | 3 Td (ms) | Ring against 3 Td | 3 (Td + Tf) (ms) | Ring against 3 (Td + Tf) | Td in the ring (ms) | Td, stage bench (ms) | Tf in the ring (ms) | Tf, stage bench (ms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 313.28 | 306.39 | +2.25 % | 314.43 | -0.37 % | 101.80 | 102.13 | 2.628 | 2.680 |
| ff | 283.39 | 277.62 | +2.08 % | 284.63 | -0.44 % | 92.20 | 92.54 | 2.266 | 2.338 |
| ss | 301.41 | 294.11 | +2.48 % | 302.18 | -0.25 % | 97.79 | 98.04 | 2.679 | 2.690 |
| fs | 454.35 | 443.27 | +2.50 % | 456.71 | -0.52 % | 147.14 | 147.76 | 4.307 | 4.480 |
| sf | 160.88 | 157.37 | +2.24 % | 161.16 | -0.17 % | 52.36 | 52.46 | 1.268 | 1.265 |

The phase that 3 Td leaves out is the falling edge. The ring's period is 2.08 % to 2.50 % longer than 3 Td, over 2 % at every corner, and Tf in the ring is 2.4 % to 2.9 % of Td at every corner. The rising-edge delays agree within 0.5 %, with Td in the ring 0.19 % to 0.42 % shorter than the bench's. The stage bench reports Tf, and 3 (Td + Tf) lies within 0.52 % of the settled period at every corner. The rest of the difference comes from the input edge, which the bench steps through 1 Gohm and which in the ring is the starved output of the stage before. The bench's Td is within 5 % of a third of the settled period at every corner (2.0 % to 2.4 % short), which the test asserts, so the bench's drive was not changed.

### Ring sweep

`make ring-sweep` runs the settled ring at each of the seven VCON points at the five corners, each from its own rest point, and fits a straight line to the ring's frequency beside the stage bench's estimate. In its run at commit e4973ba on 2026-12-25 every point settled with no period before the settled run.

| Corner | R2, ring | R2, estimate | Gain, ring (%/V) | Gain, estimate (%/V) | Gain, estimate against ring | f at 0.5 VDD, ring (Hz) | f at 0.5 VDD, estimate (Hz) |
|---|---|---|---|---|---|---|---|
| tt | 0.9923 | 0.9921 | 58.7 | 58.8 | +0.1 % | 3.2425 | 3.2340 |
| ff | 0.9902 | 0.9903 | 55.8 | 55.9 | +0.2 % | 3.5481 | 3.5366 |
| ss | 0.9898 | 0.9888 | 61.7 | 61.8 | +0.3 % | 3.4077 | 3.4050 |
| fs | 0.9916 | 0.9913 | 61.1 | 61.3 | +0.3 % | 2.2485 | 2.2407 |
| sf | 0.9921 | 0.9920 | 58.0 | 58.0 | +0.1 % | 6.3061 | 6.2997 |

R2 of the estimate is within 0.0010 of the ring's at every corner, and its frequency at 0.5 VDD is 0.08 % to 0.35 % low. Its gain is 0.1 % to 0.3 % over the ring's. Over the 35 points, 3 (Td + Tf) lies between 0.30 % under and 0.52 % over the ring's period. The ring on the schematic meets frequency_linearity at every corner, with R2 from 0.9898 at ss to 0.9923 at tt against at least 0.98.

Three limits of the rest-state check are known. With the sizes before the sizing loop, the ring also left rest without the kick, from the simulator's own noise, in 16 to 25 ms, so the kick is not what the test depends on. With those sizes one stage also had two DC solutions for IN between about 1.490 V and 1.496 V at tt, so uneven rest states may exist. Neither has been looked at again with the new sizes, and the search over every DC solution of the chain of three stages is not built yet. In `make ring` at commit e4973ba the lowest output dips 18 to 28 mV below VSS at the five corners (43 to 50 mV before the sizing loop, after its rising neighbour fired), and the cause has not been traced.

## Layout

`abbmatchcells/blocks/delay_stage.py` draws `delay_stage` and `delay_bias`, and `abbmatchcells/blocks/vco.py` draws `vco_end`, from the same entries of `abbmatchcells/sizes/vco.toml` as their schematics, so a changed size or unit count redraws both. Every transistor is drawn with the project's MOS unit. A role's parallel units share one gate as fingers, at most eight to a unit, so the eight units of reset_p_limit are one unit of eight fingers. The units sit in nfet and pfet rows, and `abbmatchcells/blocks/channels.py` places the rows and routes every net in the channels between them. Each unit's terminals reach on met1 into the channels beside its row, every net runs there on a met2 track, and a net found in more than one channel is joined by a vertical met3 trunk. No met4 is drawn, because met4 is kept for the block's shield.

Neighbouring rows are drawn in opposite orientations. A row drawn gate up has its source and drain pads below it, and the row above it is drawn gate down, so the two rows face each other across one channel with their pads, or with their gates, and share the tracks of the nets that they have in common. In a shared channel a stub that rises from the row below and one that falls from the row above must not meet, so where two such stubs of different nets lie closer than 0.40 um (the stub's width and the met1 space), the rising one's track must lie lower. The router fills a channel's tracks from the bottom, each with the nets whose lower neighbours are placed, by left edge, and refuses a row plan whose stubs would each need the other's track below their own. N1 takes a track alone, and the tracks beside it carry only DC nets (VSS, VDD, VBN, VBP and VCON) or nets that end at least 1 um short of it. A switching net's trunk is kept at least 1 um clear of N1's trunk where the cell's width allows.

![delay_stage](delay_stage.png)

C1 is a band at the bottom of the stage: a MOS-capacitor array in an n-well of its own on VCON, with its gate spine on the right, where N1's trunk rises from it. Above it are three nfet rows, then the three pfet rows in one n-well inside an n-well ring on VDD. The lowest nfet row holds the sink between two dummies, so the sink is the first active unit above C1 (no active unit lies nearer to it). VSS and VCON run in the channel between C1 and that row, and one met1 stub joins C1's ring to the VCON rail. In a trial with the band between the nfet and pfet rows, and the sink's row next to it, the band cost the 1.27 um n-well spacing between the VCON and VDD wells (nwell.2a) and lay in N2's way from the nfet rows to the pfet rows, and the stage came to 585.31 um2 against 574.89 um2 with the band at the bottom, both with four fingers to a unit (floor reports of trial plans, run from scripts outside the repository before commit 30dcc44). At the bottom the band needs only the 0.6 um between its well and the nfet diffusion, and N2 crosses no capacitor.

IN is labelled at the left edge and OUT at the right edge, on one track of the channel between the lowest two pfet rows. The rails VSS, VCON, VBN, VDD and VBP run across the whole cell on met2 and are labelled at the left edge. The substrate ring is the cell's outermost tap, so stages placed at a pitch of the ring's outer width less one ring band (15.51 um) overlap by exactly one band, their rails join, and each OUT meets the next IN. Every stage keeps its own closed substrate ring and n-well ring, because the layout check judges each cell alone (design review case 69). `tests/test_channels.py` places two stages at that pitch and checks that their taps overlap in one band of the ring's width and the cell's height, that OUT meets IN, and that every rail meets its neighbour's.

![vco_end](vco_end.png)

`vco_end` holds the bias, the output buffer and the switch, 27 transistors and five dummies, which the block places after the stages. Its schematic `cells/vco_end.spice` holds the bias's devices and the buffer and switch of `cells/vco.spice`, driven from the cell's own IN where the VCO drives them from RING1 (`tests/test_delay_stage.py::test_end_cell_holds_the_bias_and_the_buffer`). IN and OUT share a track in the top pfet channel. SW and SWS are labelled at the right and left edges on tracks of their own, because the switch's source and drain lie too close together for one shared track. `delay_bias` keeps its drawing of one nfet row and one pfet row (below), because `make stage-extracted` and `make vco-standin` use it, and the block places `vco_end` in its place.

![delay_bias](delay_bias.png)

The sink of the stage, the bias's diode and mirror nfets, and its diode pfet each sit gate up between two dummies of their own size and orientation, in `delay_bias` and `vco_end` alike, so every copy of the reference size sees the same neighbours. The dummies are drawn but kept out of the schematics. LVS drops a dummy whose drain, gate and source are one net, and with the sizes before the sizing loop the dummies in the schematic changed Td by 0.58 % through the time steps alone and moved the mismatch seeds onto other devices (design review case 44).

Every nfet diffusion must lie within 15 um of a substrate tap contact (LU.2). The router measures the distance from each nfet unit's farthest point to the inner edge of the nearest tap and draws a substrate tap rung across the cell, above the nfet rows, where a point lies more than 14.68 um away (0.2 um inside the rule, less the contact's 0.12 um enclosure in its tap). The farthest nfet diffusion of `delay_stage` lies 7.55 um from a tap, so it has no rung. `tests/test_channels.py` checks the measured distance against the drawn taps grown by it (the diffusion is covered 5 nm beyond it and not 5 nm short of it), that the rung is drawn 1 nm past the limit and not at it, and that a stage with the rung passes the layout check.

In the CI run of a clean clone of commit 30dcc44 (8 cores), and in `signoff run signoff/abbmatchcells.toml --only drc,lvs,pex,rebuilt` on the working tree that was committed as 30dcc44, `delay_stage`, `delay_bias`, `vco_end`, `delay_stage_least` and `delay_stage_most` passed drc, lvs with pins and sizes, and pex, the first three with `parasitics = "rc"`. The layout check (`python -m abbmatchcells.checks.layout_check --gds build/gds`, which `make check-layout` runs after `make views`) passed on all 15 cells on that tree. The pictures are drawn by `make plots`.

### Area

The figures below are from the floor report, `python -m abbmatchcells.blocks.delay_stage`, on the working tree that was committed as 30dcc44, and the same command gave the same figures at the last commit of this layout. The targets are those of the plan (Layout): 560 um2 for a stage with its rings, 370 um2 for the bias, the buffer and the switch, and 2700 um2 for the block's estimate, which leaves 300 um2 of vco_area's 3000 um2 for the wiring between the cells.

| Cell | Size (um) | Area (um2) | Adds to a row of stages (um2) | Target (um2) |
|---|---|---|---|---|
| delay_stage | 16.17 by 32.92 | 532.40 | 510.67 (15.51 by 32.92) | 560 |
| vco_end | 16.17 by 22.48 | 363.50 | | 370 |
| block estimate | | 2355.09 | | 2700 |

The estimate is the first stage whole (532.40 um2), two more stages as each adds to the row (2 × 510.67 um2) and `vco_end` (363.50 um2), a core of 1917.24 um2, and the block's rings at 2.5 um on the four sides of a square of that area (437.86 um2). `tests/test_stage_layout.py::test_targets_report_worked_by_hand` works the estimate from the drawn cells, and `tests/test_sizing.py::test_block_area_worked_by_hand` from the figures above. The first drawing of the stage was 879.04 um2 (29.04 by 30.27 um), with an estimate of about 3400 um2 for three stages, the bias and the rings before the buffer and the switch.

In the stage the device rows take 10.41 um of the 32.92 um height (31.6 %), the routing channels 13.42 um (40.8 %, against 55.0 % in the first drawing), C1's band 5.07 um (15.4 %) and the rings and well spacing 4.05 um (12.3 %). The rows are 10.16 to 12.72 um long, and the cell's width is set by the two pfet rows that hold an eight-finger limit and one single unit each. The unit boxes, dummies included, cover 108.41 um2 (20.4 %) and C1's array 55.57 um2 (10.4 %). Eight fingers to a unit, against four in the first drawing, saves an end strip and a unit gap on each limit of eight units and balances the pfet rows to one width. With four fingers the same plan came to 574.89 um2 in the trial above.

### Range of the generator

The sizing loop chooses every size and count from a fixed set (Sizing loop document). `delay_stage_least` and `delay_stage_most` are the stage drawn with every size and count at the least and at the most of those sets, for example reset_p_limit at 8 units of 0.42/1 um against 32 units of 0.55/4 um, and C1 at one 1/2 um unit against four 3/8 um units. `make views` draws both cells and writes their schematics from the same generator, and signoff runs drc, lvs and pex on them in every CI run. `tests/test_sizing.py::test_range_ends_are_the_ends_of_the_choices` checks their sizes against the loop's own choices from the kit's model bins.

| Cell | Size (um) | Area (um2) | Tap rung |
|---|---|---|---|
| delay_stage_least | 16.17 by 31.46 | 508.71 | no |
| delay_stage_most | 146.04 by 35.55 | 5191.72 | yes |

![delay_stage_most](delay_stage_most.png)

Two faults of the generator showed at the ends of the range. With reset_p last in its row, IN reached past the start of OUT, so the two could not share their track and neither cell could be drawn; reset_p is now first in its row. In `delay_stage_most` the nfet rows sit above C1's four-unit band in a cell 146 um wide, and Magic's drc reported 16 places of nfet diffusion beyond 15 um from a substrate tap (LU.2), which the tap rung now clears (design review cases 71 and 72). The generator does not fold a long row. A role's last place in the row plan takes all its remaining units, so in `delay_stage_most` the lowest pfet row holds reset_p and the four eight-finger units of reset_p_limit at 4 um length, and sets the cell's width at 146 um. The sizing loop's area step therefore counts large unit counts at more area than a folded drawing would need (design review case 74).

### N1

N1 is held to three drains, one each of the sink, the thyristor nfet and reset_p, each a single contacted end strip of 0.42 by 0.285 um. The sink and the thyristor nfet sit in the lowest nfet row, whose drains meet N1 in the channel just above C1, trip_n's gates are in the top nfet row, and reset_p and the thyristor pfet are in the lowest two pfet rows. N1's trunk rises from C1's gate spine through every channel that N1 reaches.

`make stage-extracted` prints the wiring capacitance of N1, N2 and OUT from the rc netlist that `signoff extract` writes, summed over every capacitor that touches a piece of the net. The figures below are from its run on the working tree that was committed as 30dcc44 (after, on 8 cores), and from its run at commit 7b8400f, the last commit with the first drawing (before, from a worktree on four cores, beside a run of the first compact drawing on the other four). The coupling to the switching nets was summed from the same extracted netlists with the bench's own `wiring_capacitance`.

| Net | Wiring before (fF) | Wiring after (fF) | Largest shares after (fF) | Coupling after to switching nets (fF) |
|---|---|---|---|---|
| N1 | 11.88 | 12.53 | VCON 4.25, VSS 2.85, VDD 2.28, N2 0.87 | N2 0.87, S2 0.53, OUT 0.51, T1 0.46, R1 0.20 |
| N2 | 13.59 | 7.78 | VSS 2.08, VDD 1.46, VBP 1.06, N1 0.87 | N1 0.87, OUTP 0.65, S2 0.43, OUT 0.29 |
| OUT | 8.60 | 3.94 | VSS 1.04, VDD 0.83, N1 0.51 | N1 0.51, OUTN 0.30, N2 0.29 |

N2's wiring fell by 43 % and OUT's by 54 %, because N2 no longer runs past C1 from the nfet rows to the top pfet row and OUT's rows lie next to each other. N1's rose by 0.65 fF (5 %), as its trunk now rises from the bottom of the cell. N1's coupling to the switching nets adds up to 2.66 fF against 2.43 fF before (OUT 0.78, T2 0.38, R1 0.36, N2 0.31, IN 0.24, S2 0.21, T1 0.14). In a run of `make stage-extracted` on the first compact drawing, uncommitted and made just before commit 30dcc44, T1's and S2's trunks ran 0.7 um from N1's and coupled 0.79 and 0.70 fF into it. Keeping switching trunks 1 um clear of N1's brought them to 0.46 and 0.53 fF, and moved R2 at ff from 0.9882 to 0.9888 (design review case 73). Where the 0.87 fF between N1 and N2 lies has not been traced. It is split evenly over four pieces of both nets, and it is under 1 % of N1's capacitance.

### Extracted stage

`make stage-extracted` runs the stage bench at the five corners, tt 85 C and tt VDD 0.9 V on the schematic and on the extracted `delay_stage` and `delay_bias`, and prints Td at 0.5 VDD and the R2 and gain of the implied ring, 1 / (3 (Td + Tf)) over the seven VCON points. Both netlists run with abstol 1e-16 and chgtol 1e-19, ten times the project's, because the extracted transient stops with a time step too small at the project's settings (design review case 43). The figures below are from the same two runs as the wiring above. The run of the tree of 30dcc44 took 32 s on 8 cores, and the run of 7b8400f 55 s on four cores (51 s for the first compact drawing beside it), `make views` and the extraction included.

| Condition | Td, schematic (ms) | Td, extracted before (ms) | Td, extracted after (ms) | R2, schematic | R2, before | R2, after | Gain, schematic (%/V) | Gain, before (%/V) | Gain, after (%/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 101.775 | 119.463 | 117.871 | 0.9918 | 0.9923 | 0.9929 | 59.2 | 50.4 | 51.2 |
| ff | 92.256 | 107.959 | 107.294 | 0.9905 | 0.9883 | 0.9888 | 56.3 | 47.8 | 48.4 |
| ss | 97.673 | 113.729 | 112.725 | 0.9891 | 0.9925 | 0.9930 | 62.1 | 53.3 | 53.9 |
| fs | 147.047 | 173.461 | 170.871 | 0.9909 | 0.9925 | 0.9934 | 61.6 | 52.4 | 53.0 |
| sf | 52.271 | 61.071 | 60.587 | 0.9920 | 0.9928 | 0.9922 | 58.4 | 49.9 | 50.6 |
| tt, 85 C | 11.344 | 14.253 | 14.126 | 0.9803 | 0.9703 | 0.9724 | 50.5 | 41.9 | 42.7 |
| tt, VDD 0.9 V | 156.423 | 185.720 | 183.956 | 0.9727 | 0.9830 | 0.9829 | 135.4 | 113.7 | 114.6 |

The compact stage's wiring slows it by 15.4 % to 24.5 % (16.4 % to 25.7 % before) and takes 13.2 % to 15.3 % of the gain (14.0 % to 17.0 % before), which stays well above the tuning_gain limit of 15 %/V. R2 rose by 0.0005 at ff, to 0.9888, and by 0.0005 to 0.0009 at tt, ss and fs; it fell by 0.0006 at sf, to 0.9922. At 85 C it rose from 0.9703 to 0.9724, and at 0.9 V it stayed at 0.9829. The shorter N2 thus raised R2 at ff by less than the plan expected, and the extracted stage meets frequency_linearity at every corner, with 0.9888 at ff the least. The extracted netlist holds the dummies, which the schematic does not. The comparison is printed and not gated, and the block's own rows are judged by signoff on the extracted `vco` once it is drawn.

To find which net cost the linearity with the sizes before the sizing loop, the same command was run at commit 05748ee on copies of the schematic with the extracted wiring of one net written as one capacitor to VSS (the copies were kept outside the repository). These runs used the sizes before the loop and the first drawing, and have not been repeated.

| Wiring added to the schematic | Td at tt (ms) | R2 at ff | Gain at tt (%/V) |
|---|---|---|---|
| none | 51.630 | 0.9781 | 49.0 |
| N1, 9.85 fF | 61.335 | 0.9802 | 42.2 |
| N2, 13.70 fF | 54.538 | 0.9690 | 45.8 |
| OUT, 8.97 fF | 52.865 | 0.9752 | 47.1 |
| all three | 65.853 | 0.9685 | 38.0 |
| extracted netlist | 66.567 | 0.9692 | 38.3 |

With those sizes, N1's wiring took most of the delay and gain but left R2 within 0.0021 of the schematic's at every corner, and raised it at ff, as the untuned parasitic capacitance does. The loss of linearity came from N2 and to a lesser extent from OUT. The three capacitors together came within 1.1 % of the extracted Td and 0.0007 of its R2 at ff, so the coupling between the nets and the wire resistance mattered little there.

## Simulation settings

Every ngspice run of the project goes through `abbmatchcells/spice.py`. It takes the options from `[spice] options` in `signoff/abbmatchcells.toml` (gmin 1e-15, abstol 1e-17, chgtol 1e-20, reltol 1e-3, method gear), sets the matrix solver (KLU for a deck with a transient, Sparse for the rest, `doc/vco.md` under Simulation time), writes the same start-up file as signoff's runs (ngbehavior hsa, ng_nomodcheck, one thread), includes the same model files for the corner, and runs each deck in a folder of its own under `build/runs`. A line that ngspice drops as invalid fails the run.

The sky130 models must be read with `set ngbehavior=hsa`, which the PDK's own ngspice start-up file sets and so does signoff's. Without it ngspice reads the ff and ss models differently and says nothing. The ring decks that `python -m abbmatchcells.bench.ring` wrote at commit ffbf73e, with the sizes before the sizing loop, were run for twelve period bounds by `ngspice -b` in a folder whose start-up file lacked that line. They gave settled periods of 137.58 ms at ff and 170.28 ms at ss, against 150.23 ms and 147.62 ms with it. tt, fs and sf gave the same periods either way, and in both settings the periods agreed from the second one on. Every deck that `spice.run` writes therefore carries, after its title and solver line, a control block that ends the run with an error unless ngbehavior is hsa, whatever header the deck includes, and `tests/test_spice.py` checks that it stops a run of a deck with no header of its own with the line missing or set to ps or hs. Until commit 8701555 the block sat in `spice.header`, so the decks that ran on signoff's own headers, which carry none, were guarded only by their start-up file (design review case 67). The runs without hsa have not been repeated with the new sizes.

The stage bench ends its transients on events, never on a stop time: the output's fall, and hold and reset windows measured in Td, with a count of 400,000 time points as a guard. A first race with 1 ms steps sizes tmax, which is then 0.9 % of that Td, or 0.3 % of the ring's period.

| Test | Change | Limit | Td at tt, 0.5 VDD |
|---|---|---|---|
| timestep | tmax halved (930 to 465 us) | under 2 % | 101.656 to 101.688 ms, 0.031 % |
| gmin | gmin ten times lower | under 2 % | 101.656 to 102.268 ms, 0.602 % |
| tolerance | abstol halved | under 1 % | 101.656 to 101.803 ms, 0.145 % |
| relative tolerance | reltol halved | under 1 % | 101.656 to 101.816 ms, 0.157 % |
| models | an operating point of every device size in `cells/` at the five corners | no model error | no error at any corner |

These are `tests/test_sim_settings.py` and `tests/test_models.py`, run by `make test` in CI. The first four rows come from `.venv/bin/python -m pytest -q -s tests/test_sim_settings.py` at commit 5ce65fc, with reltol 1e-3, and the same command with `tests/test_vco_bench.py` at commit 8701555 gave the same figures. With reltol 1e-4, at commit e4973ba, Td was 102.130 ms and the same tests moved it by 0.000 %, 0.600 % and 0.010 %. The models row was not run for this update. The same file also halves reltol on the ring's period at tt, on the mismatch bench's deck: 314.505 to 314.392 ms, 0.036 %, at commit 8701555, the first commit at which that deck runs with KLU (314.523 to 314.391 ms, 0.042 %, at commit 5ce65fc with Sparse).

## Running the benches

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make stage` | the stage bench at the five corners, tt 85 C and tt VDD 0.9 V, with both capacitor variants, and `doc/delay_element.csv` | 58 s |
| `make stage-mismatch` | Td over ten seeds at tt | 5 s |
| `make capacitor` | the capacitor study | under 1 s |
| `make budget` | the current budget at the seven conditions | 1 s |
| `make ring` | the ring of three from rest at the five corners, its settled periods, and its Td and Tf beside the stage bench's | 18 s |
| `make ring-sweep` | the settled ring at the seven VCON points at the five corners, fitted beside the stage bench's estimate, and `doc/ring_sweep.csv` | 2 min 8 s |
| `make stage-extracted` | `signoff extract` of both cells, the stage bench on the schematic and on the extracted netlists at the seven conditions, and the wiring of N1, N2 and OUT | 32 s (the tree of commit 30dcc44) |
| `python -m abbmatchcells.blocks.delay_stage` | the floor report of `delay_stage`, `delay_bias` and `vco_end`, and their areas against the targets | under 1 s |
| `make check-layout` | the project's layout check on every drawn cell | |
| `make plots` | the plot above and the layout pictures, among others | |

The times are those of the runs at commit e4973ba on 2026-12-25, made one after another on 8 cores that other runs shared. Unless a section names another run, the figures in this document come from those runs.

## Not done yet

The `vco` cell and its benches, which run the specification's rows on the schematic, are described in the VCO document (`vco.md`). The ring figures above come from the project's own ring of three stages and one bias, on the schematic, with no output buffer or switch. On the schematic, signoff now meets frequency_linearity at every corner, with the least R2 of 0.98975 at ss in `make signoff` at commit e4973ba (0.990191 at ff). The stage, its bias and `vco_end` are drawn within their area targets, but the block layout is not, so the only extracted figures are those of the stage bench under Layout. The stage bench's implied ring misses the stretch row low_supply_linearity at 0.9 V (R2 0.9730 at tt, under Implied ring figures). The hand model of the period is described in the Hand model of the period document (`hand_model.md`).
