# Delay element

The VCO's ring is built from three copies of `delay_stage`, fed by one `delay_bias`. Both subcircuits are in `cells/delay_stage.spice`, which `make views` writes from `abbmatchcells/sizes/vco.toml`. Every device is a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8, and no ideal element is left in the stage or its bias.

| Pin | Function |
|---|---|
| IN | input; its rising edge is delayed by Td, its falling edge is passed |
| OUT | output |
| VDD, VSS | supply |
| VCON | control voltage, the plate of the timing capacitor |
| VBN, VBP | bias from `delay_bias`, shared by the three stages |

## How it works

While IN is low, the pfet reset_p holds N1 at VDD through its limit (eight limit units on VBP). N1 drives trip_n, which holds N2 low, and OUT, a starved inverter of N2, is high.

When IN rises, reset_p turns off and the sink, one unit on VBN, discharges N1 and the timing capacitor C1 at a nearly constant current. As N1 falls, the thyristor pfet begins to conduct into N2. Its current is held to four limit units on VBP, and trip_n carries it through the diode trip_shift, so N2 follows the diode's small voltage (0.1 to 0.2 V) and the thyristor nfet, whose limit returns to the same diode, sees no gate drive. Near N1 = 0.4 to 0.5 V at 1.8 V (the rest point of the ring, under Rest state, marks the level), trip_n can no longer carry the limited current. N2 then rises and OUT falls. The sink carries N1 on down, and the thyristor nfet joins in once trip_n has turned off and the diode's voltage has fallen. Td is therefore the time the sink takes to move C1 through about 1.35 V.

When IN falls, reset_p recharges N1 against the sink and the fired thyristor nfet. N2 falls as soon as N1 passes the trip level, which the eight reset units reach long before N1 is fully recharged, and the starved output then lifts OUT. This falling-edge delay, Tf, is short but not zero: in `make stage` it is 0.79 to 2.56 ms at 0.5 VDD at the five corners, 2.9 % to 3.5 % of Td. It grows with VCON, to 6.6 % to 8.1 % of Td at 0.8 VDD, because the reset recharges C1 as well. In a ring of three, every stage passes one rising and one falling edge in each period, so the period is 3 (Td + Tf).

The bias is leakage-referenced. Four off pfets and four off nfets of 0.42/0.5 um feed the diode nfet (VBN), and a mirror nfet feeds the diode pfet (VBP). The reference is the sum of the pfets' gate-induced drain leakage and the nfets' channel leakage, so it is never smaller than the off-current of either kind of device that the stage must overcome. The gate-induced part hardly moves with the process, so the whole bias (both branches) draws only 1.7 to 4.7 pA over the five corners at 27 C. Every limit and the sink are copies of the diodes' 0.42/2 um size, so their currents are set by unit counts.

## Tuning decision

Only N1 is tuned. C1 is one pfet_01v8 capacitor of W/L 2/4 um with its gate on N1 and its source, drain and n-well on VCON. N2 carries no capacitor of its own.

The capacitor study below shows that the capacitance depends only on the gate-to-VCON voltage, with a valley of about 16 fF between -0.5 V and 0 V and close to 66 fF on either side. `python -m abbmatchcells.bench.capacitor` also works out, from the tt curve alone, the straight-line fit of frequency against VCON that a node discharged at constant current from VDD would give, for a range of swings:

| Swing from VDD (V) | R2 | Gain (%/V) |
|---|---|---|
| 0.01 | 0.8974 | 18.5 |
| 0.10 | 0.8167 | 23.8 |
| 0.30 | 0.7178 | 38.9 |
| 0.60 | 0.7608 | 66.7 |
| 0.90 | 0.8545 | 84.8 |
| 1.20 | 0.9376 | 85.8 |
| 1.35 | 0.9732 | 78.0 |
| 1.50 | 0.9900 | 65.9 |

A node held near VDD, as in the reference paper's delay element, samples one slope of the curve, and no swing under 1 V reaches R2 = 0.98. N1 in this stage swings from VDD down to the trip level, so Td follows the mean of C over about 1.35 V of the curve, which changes smoothly with VCON. In the circuit, the untuned parasitic capacitance on N1 straightens the curve further. The settled ring has R2 between 0.9786 and 0.9934 at the five corners, under the limit at ff (Ring sweep, below).

N2 is untuned because, near VSS, its capacitance falls and then rises with VCON (16.0, 15.7 and then 19.7 fF at VCON 0.36, 0.54 and 0.72 V), which gives a tuning curve of the wrong shape and the opposite sense to N1's. In the topology of the plan, where both nodes race on leakage, that opposite sense made Td fall and then rise with VCON (113 to 128 ms over the seven points at tt, with the first node changing from N2 to N1 between 0.5 and 0.6 VDD). That run used the review's equal 0.42/0.5 um devices with a tuned capacitor on each node, and its sizes file is not kept.

The topology therefore changed from the plan's race between two leakage currents. N1 is discharged by a leakage-referenced sink rather than by the off-current of the thyristor nfet, and N2 has no race at all, because trip_n holds it until N1 reaches the trip level. The stage's input inverter and the N2 reset nfet (M6 of the plan) are gone, and trip_n, trip_shift and the sink are new.

| Cost of one stage | Figure |
|---|---|
| Devices | 36 transistors and one capacitor |
| Gate area of the transistors | 27.1 um2, of which 25.2 um2 are 30 devices of 0.42/2 um (the limits, the sink, trip_n and trip_shift) |
| Gate area of C1 | 8 um2 |
| Bias, shared by the three stages | 11 transistors |
| Ring current at tt (estimate below) | 0.015 nA |

The drawn stage is 837.84 um2 (Layout, below). The current is about 300 times under the supply_current limit, which leaves room to trade current for area when the ring is sized.

### Margins

The stage bench (`benches/stage.sp`, run by `python -m abbmatchcells.bench.stage`) reports at every point which node first moves 100 mV from its reset level, and how Td moves for 10 % more gate area on C1 and for a tenth of C1's gate area added on N2. The table below gives, for each condition, the range over the seven VCON points. The time ratio is the smallest, over the points, of the time N2 takes to move 100 mV over the time N1 takes. N2's move comes from the diode voltage as the limited pfet current rises, not from a race, and it happens while N1 is still near 1.4 V (at 1.8 V).

| Condition | First node | Time ratio | dTd, C1 +10 % (%) | dTd, N2 +C1/10 (%) | N1 at N2's move (V) |
|---|---|---|---|---|---|
| tt | N1 at every point | 3.2 | 6.2 to 6.9 | 0.9 to 2.3 | 1.401 to 1.412 |
| ff | N1 | 3.1 | 5.7 to 6.6 | 0.6 to 2.2 | 1.406 to 1.421 |
| ss | N1 | 3.3 | 5.5 to 7.0 | 0.8 to 2.3 | 1.392 to 1.403 |
| fs | N1 | 2.6 | 5.9 to 6.7 | 1.0 to 2.4 | 1.490 to 1.504 |
| sf | N1 | 3.8 | 6.4 to 6.9 | 0.9 to 2.2 | 1.303 to 1.315 |
| tt, 85 C | N1 | 2.7 | 6.3 to 7.0 | 1.5 to 2.5 | 1.490 to 1.509 |
| tt, VDD 0.9 V | N1 | 3.7 | 6.9 to 7.5 | 1.9 to 2.3 | 0.479 to 0.498 |

C1 sets between 55 % and 75 % of Td's sensitivity to capacitance. The rest comes from the parasitic capacitance on N1 (the gates of trip_n and the thyristor pfet, and the drains on N1), which is untuned.

### Implied ring figures

A ring of three equal stages has a period of 3 (Td + Tf). The figures below fit a straight line to 1 / (3 (Td + Tf)) at the seven VCON points, and the ring current is the bias current plus three times the stage's VDD and VCON currents, averaged over the stage's whole cycle. They are estimates from one stage, made by `make stage`, and the settled ring itself is compared with them under Ring sweep below.

| Condition | Period at 0.5 VDD (ms) | R2 | Gain (%/V) | Ring current (nA) | Peak VDD current of one stage (nA) |
|---|---|---|---|---|---|
| tt | 159.3 | 0.9876 | 49.4 | 0.0154 | 1.48 |
| ff | 151.9 | 0.9782 | 45.5 | 0.0165 | 0.70 |
| ss | 148.3 | 0.9939 | 53.2 | 0.0160 | 1.10 |
| fs | 225.9 | 0.9923 | 51.1 | 0.0110 | 0.39 |
| sf | 84.7 | 0.9875 | 49.1 | 0.0281 | 1.78 |
| tt, 85 C | 19.3 | 0.9557 | 40.3 | 0.1294 | 3.36 |
| tt, VDD 0.9 V | 283.2 | 0.9866 | 117.1 | 0.0026 | 0.12 |
| Limit | | at least 0.98 | at least 15 | at most 5 | at most 50 (stretch) |

R2 at ff, 0.9782, is under the frequency_linearity limit, and the settled ring agrees (0.9786). Tf grows with VCON while Td flattens above 0.7 VDD, so both ends of the stage's delay bend the curve the same way. An estimate from 3 Td alone, which ignores Tf, gave R2 of 0.9863 at ff and hid the miss. The other figure under a limit is R2 = 0.9557 at 85 C, where no linearity row applies (85 C enters only the temperature_drift stretch row). Every gain and current meets its limit with a wide margin.

![Ring frequency against VCON](delay_element.png)

The plot is drawn by `make plots` from `doc/delay_element.csv`, which `make stage` writes, and `doc/ring_sweep.csv`, which `make ring-sweep` writes. The lines are the estimate 1 / (3 (Td + Tf)) and the crosses the settled ring at the five corners.

## Capacitor study

`python -m abbmatchcells.bench.capacitor` (deck `benches/capacitor.sp`) runs an AC analysis at 1 kHz of one 2/4 um capacitor, gate on the node and source, drain and well on VCON, at every gate voltage from 0 to VDD in 0.1 VDD steps and at the seven VCON points, at the five corners. Every pair of points with the same gate-to-VCON voltage gave the same capacitance to better than 0.001 fF at every corner, so the table gives the capacitance against that difference. The runner writes the unit's size into the deck as plain numbers, because at ff and ss ngspice gives another device for a size written as a parameter (design review case 35), and the ff and ss columns below moved by 0.01 fF at two points when the deck changed. N1 passes gate-to-VCON voltages from +1.44 V down to -1.0 V before the trip, and N2 from about -0.2 V to -1.4 V during the race.

| Gate - VCON (V) | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| -1.44 | 58.41 | 58.54 | 58.28 | 58.84 | 57.89 |
| -1.26 | 55.07 | 55.37 | 54.76 | 56.14 | 53.76 |
| -1.08 | 46.70 | 47.39 | 45.99 | 49.25 | 43.75 |
| -0.90 | 31.87 | 32.76 | 30.99 | 35.47 | 28.43 |
| -0.72 | 19.72 | 20.18 | 19.29 | 21.73 | 18.16 |
| -0.54 | 15.67 | 15.76 | 15.59 | 16.09 | 15.45 |
| -0.36 | 16.04 | 15.98 | 16.11 | 15.79 | 16.38 |
| -0.18 | 18.65 | 18.48 | 18.82 | 17.96 | 19.44 |
| 0.00 | 24.31 | 23.90 | 24.74 | 22.74 | 26.25 |
| +0.18 | 38.93 | 37.69 | 40.24 | 34.36 | 44.57 |
| +0.36 | 54.76 | 54.29 | 55.17 | 52.48 | 56.14 |
| +0.54 | 58.65 | 58.49 | 58.81 | 57.96 | 59.31 |
| +0.72 | 61.31 | 61.18 | 61.43 | 60.76 | 61.82 |
| +0.90 | 63.36 | 63.27 | 63.45 | 62.94 | 63.75 |
| +1.08 | 64.90 | 64.83 | 64.97 | 64.59 | 65.19 |
| +1.26 | 66.02 | 65.97 | 66.06 | 65.80 | 66.22 |
| +1.44 | 66.79 | 66.76 | 66.82 | 66.64 | 66.93 |

Capacitance in fF. The full tables against gate voltage and VCON are printed by the same command.

## Current budget

`python -m abbmatchcells.bench.budget` (deck `benches/budget.sp`) finds the operating point of one bias and one stage with the contested node held by a source, and compares each limited device's current with the current of the device that it must overcome in that state. A row passes when the ratio is at least 3. Currents are channel currents, summed over a role's units.

| Limited device | State | Faces | tt | ff | ss | fs | sf | tt, 85 C | tt, 0.9 V |
|---|---|---|---|---|---|---|---|---|---|
| sink | IN high, N1 held at VDD, 2/3 and 1/3 VDD | reset_p's off-current into N1 | 7360 | 5590 | 9790 | 477 | 150000 | 250 | 1820 |
| reset_p_limit | IN low, N1 held at 0.3 V, fired | sink and thyristor_n | 12.6 | 11.7 | 13.6 | 13.0 | 12.2 | 10.8 | 8.64 |
| trip_n | IN high, N1 at VDD, N2 held at VDD/2 | thyristor_p | 5.8e9 | 5.2e9 | 5.8e9 | 4.0e8 | 8.1e10 | 2.6e7 | 7.2e6 |
| thyristor_p_limit | N1 held at 0, N2 held at VDD/2 | trip_n's off-current | 210 | 119 | 404 | 453 | 125 | 56.1 | 43.1 |
| output_n_limit | N2 at VDD, OUT held at 0.1 VDD | output_p's off-current | 22100 | 17300 | 28500 | 1440 | 449000 | 766 | 5950 |
| output_p_limit | N2 at its race level, OUT held at 0.9 VDD | output_n | 5.34 | 5.22 | 5.43 | 5.72 | 4.99 | 4.85 | 4.51 |
| Bias | | | | | | | | | |
| leak reference (pA) | | diode_n | 0.903 | 1.02 | 0.895 | 0.622 | 1.72 | 6.95 | 0.217 |
| VBP branch (pA) | | diode_p | 1.58 | 1.68 | 1.66 | 1.09 | 2.98 | 12.0 | 0.294 |

Every row holds its margin at every condition. The closest is output_p_limit, because N2 sits at the diode's voltage (0.12 to 0.22 V) during the race, above VBN, so output_n is not fully off. It was 2.3 to 2.9 with four pull-up units, and eight units were drawn for it. The trip_n row only shows that an unlimited device holds N2, and the reset row is set almost wholly by the sink: with N1 held at 0.3 V, trip_n still passes the thyristor pfet's current into S2, whose voltage then sits above VBN, so the fired thyristor nfet carries only 10 to 54 fA at 27 C. The thyristor nfet conducts once N1 has fallen far enough to turn trip_n off.

The stage's own currents, averaged over its whole cycle at each point, are in `doc/delay_element.csv` (columns ivdd_na, ivcon_na, ibias_na). At the five corners one stage draws 2.9 to 7.8 pA from VDD and at most 0.000011 nA from VCON, and the bias 1.7 to 4.7 pA, so the ring estimate of 0.011 to 0.028 nA in the table above is mostly the stages' static current. The budget counts channel currents only. Drain junction leakage was read once at 85 C, outside the product: about 0.27 pA per device, which would bring the sink row at 85 C from 250 to about 30 and leave every row above 3.

## Mismatch

`python -m abbmatchcells.bench.stage --mismatch 10` runs one stage with its own bias at tt, VCON 0.5 VDD, with the fixed seeds 1 to 10.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Td (ms) | 53.82 | 60.12 | 53.74 | 53.70 | 52.97 | 55.65 | 46.09 | 58.21 | 45.38 | 40.70 |

The mean is 52.04 ms and sigma/mean is 0.1171. In a ring the three stages share one bias, so the part of the spread that comes from the bias does not average out, while the part from each stage does. The ring's spread therefore lies between 0.068 (all from the stages) and 0.117 (all from the bias), under the frequency_spread limit of 0.25. The ring's own 40-sample run is not built yet.

## Rest state

A ring of three stages must have no stable rest state. `tests/test_rest_state.py` builds the ring of `benches/ring.sp` (one bias, three stages, VCON at 0.5 VDD) at each of the five corners, starts it at its operating point, and puts a charge of thermal-noise size on one stage's N1 (4 pA for 3 us, about 0.5 mV on the 24 fF that N1 holds at rest). The ring must then settle and swing every output to within 10 % of each rail.

ngspice's Newton solve does not converge on the ring itself, because near rest one stage's gain is about 10,000 and the loop's is near the limit of double precision, and ngspice then falls back to a short transient from power-up, which is not a rest state. The operating point is therefore found for one stage with its output tied to its input (`benches/rest.sp`), which is the ring's symmetric point because the stages are equal, and every stage node is held there by `.ic` for the transient's own operating point. A run that shows ngspice's fallback fails.

The ring's other DC solutions are searched stage by stage (`vco.md`, Fixed-point search), because a stage has a fired and an unfired branch. At 1.8 V a stage alone switches its output within a fraction of a microvolt of input near IN 1.4935 V at tt, and the ring's one fixed point lies there, on the unfired branch. At ff and 1.8 V, and at 0.9 V at every corner, the thyristor folds before the output has switched: at tt and 0.9 V the unfired branch ends at IN 0.6366 V with OUT still at 0.889 V, and the fired branch reaches down to 0.6331 V, so the ring's fixed point lies with every stage on the unstable branch between them. The search can't reach such a point, and the ring is started from the refused point on the fold instead. No start in `make fixed-points` left the ring at rest (125 starts at 83 supply steps of the five corners, `vco.md`, Fixed points over the supply), so the stage was not changed for start-up. At 7 further steps the search failed on points that ngspice could not solve, and no start ran there.

### Settled periods

A ring figure is taken only from a settled ring. The deck prints every period of out1 between falling edges, and `abbmatchcells/bench/settle.py` finds the last run of periods in which each agrees with the one before within 0.5 %. The ring has settled when that run holds at least the three measured periods and no more than three periods come before it. The period is the mean of the last three, and a run that does not settle fails with every period it saw. The deck states both counts (settle and measured) with the reason, and its window is one period bound longer than the two together, for the escape from rest. The bound is 1.25 times 3 (Td + Tf) from the stage bench, and tmax is 0.3 % of 3 (Td + Tf).

`make ring` gives the table below. Every corner's eight periods agreed to 0.01 ms, so no period came before the settled run.

| Corner | OUT at rest (V) | N1 (V) | N2 (V) | Kick (mV) | Falling edges of out1 | Periods before settling | Settled period (ms) |
|---|---|---|---|---|---|---|---|
| tt | 1.4935 | 0.4473 | 1.4143 | 0.508 | 9 | 0 | 158.41 |
| ff | 1.5036 | 0.3969 | 1.4239 | 0.511 | 9 | 0 | 150.23 |
| ss | 1.4821 | 0.5051 | 1.4035 | 0.499 | 9 | 0 | 147.62 |
| fs | 1.5860 | 0.5164 | 1.5074 | 0.502 | 9 | 0 | 223.09 |
| sf | 1.3906 | 0.4014 | 1.3113 | 0.513 | 9 | 0 | 84.04 |

The test also runs the tt ring with VCON ramped from 0.5 to 0.8 VDD over the window, so that consecutive periods differ by 0.4 % to 3.4 %. That run must fail as not settled, and it does, printing its nine periods from 152.81 ms down to 129.45 ms.

### Ring against the stage bench

The settled ring is the second simulation that checks the stage bench's estimate. The deck also measures, over the three measured periods, xs1's delay of each edge between the VDD/2 crossings of its input and output: Td for the rising input and Tf for the falling one. `make ring` prints them beside the stage bench's.

| Corner | Settled period (ms) | 3 Td (ms) | Ring against 3 Td | 3 (Td + Tf) (ms) | Ring against 3 (Td + Tf) | Td in the ring (ms) | Td, stage bench (ms) | Tf in the ring (ms) | Tf, stage bench (ms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 158.41 | 154.47 | +2.55 % | 159.25 | -0.53 % | 51.29 | 51.49 | 1.511 | 1.595 |
| ff | 150.23 | 147.52 | +1.84 % | 151.93 | -1.12 % | 48.72 | 49.17 | 1.355 | 1.469 |
| ss | 147.62 | 143.57 | +2.82 % | 148.26 | -0.43 % | 47.69 | 47.86 | 1.520 | 1.562 |
| fs | 223.09 | 218.24 | +2.22 % | 225.92 | -1.25 % | 72.08 | 72.75 | 2.280 | 2.559 |
| sf | 84.04 | 82.33 | +2.07 % | 84.69 | -0.77 % | 27.22 | 27.44 | 0.790 | 0.787 |

The phase that 3 Td leaves out is the falling edge. The ring's period is 1.84 % to 2.82 % longer than 3 Td, over 2 % at every corner but ff, and Tf in the ring is 2.8 % to 3.2 % of Td at every corner. The rising-edge delays agree within 0.9 %: Td in the ring is 0.4 % to 0.9 % shorter than the bench's. The stage bench now reports Tf, and 3 (Td + Tf) lies within 1.25 % of the settled period at every corner. The rest of the difference comes from the input edge, which the bench steps through 1 Gohm and which in the ring is the starved output of the stage before. Its Td is within 5 % of a third of the settled period at every corner (1.8 % to 2.7 % short), which the test asserts, so the bench's drive was not changed.

### Ring sweep

`make ring-sweep` runs the settled ring at each of the seven VCON points at the five corners, each from its own rest point, and fits a straight line to the ring's frequency beside the stage bench's estimate. Every point settled with no period before the settled run.

| Corner | R2, ring | R2, estimate | Gain, ring (%/V) | Gain, estimate (%/V) | Gain, estimate against ring | f at 0.5 VDD, ring (Hz) | f at 0.5 VDD, estimate (Hz) |
|---|---|---|---|---|---|---|---|
| tt | 0.9887 | 0.9876 | 50.2 | 49.4 | -1.66 % | 6.3032 | 6.2397 |
| ff | 0.9786 | 0.9782 | 46.4 | 45.5 | -2.03 % | 6.5816 | 6.5075 |
| ss | 0.9934 | 0.9939 | 54.0 | 53.2 | -1.51 % | 6.8378 | 6.7758 |
| fs | 0.9915 | 0.9923 | 52.5 | 51.1 | -2.71 % | 4.4993 | 4.4374 |
| sf | 0.9874 | 0.9875 | 49.5 | 49.1 | -0.95 % | 11.8666 | 11.7685 |

R2 of the estimate is within 0.0011 of the ring's at every corner, and its frequency at 0.5 VDD is 0.83 % to 1.37 % low. Its gain is 0.95 % to 2.71 % under the ring's, more than 2 % under at ff and fs, because 3 (Td + Tf) runs 0.35 % to 2.04 % over the ring's period, more at the high VCON points where Tf is largest. Over the 35 points the difference exceeds 2 % only at fs, 0.7 and 0.8 VDD (+2.00 % and +2.04 %). The ring on the schematic misses frequency_linearity at ff, with R2 of 0.9786 against at least 0.98.

Three limits of the rest-state check are known. The ring also leaves rest without the kick, from the simulator's own noise, in 16 to 25 ms, so the kick is not what the test depends on. Only the symmetric rest point is tried, although one stage has two DC solutions for IN between about 1.490 V and 1.496 V at tt, so uneven rest states may exist. The search over every DC solution of the chain of three stages is not built yet. Every output dips 43 to 50 mV below VSS after its rising neighbour fires, and the cause has not been traced.

## Layout

`abbmatchcells/blocks/delay_stage.py` draws `delay_stage` and `delay_bias` from the same entries of `abbmatchcells/sizes/vco.toml` as the schematic, so a changed size or unit count redraws both. Every transistor is drawn with the project's MOS unit. A role's parallel units share one gate as fingers, at most four to a unit, so the eight units of reset_p_limit are drawn as two units of four fingers. The units sit in nfet and pfet rows, and `abbmatchcells/blocks/channels.py` places the rows and routes every net in the channels between them. Each unit's terminals reach on met1 into the channels beside its row, every net runs there on a met2 track, and a net found in more than one channel is joined by a vertical met3 trunk. No met4 is drawn, because met4 is kept for the block's shield.

![delay_stage](delay_stage.png)

The pfets are in one n-well at the top, inside an n-well ring on VDD. C1 is a MOS-capacitor array in an n-well of its own on VCON, at the lower left, with its gate spine facing the nfet row beside it. A substrate ring surrounds the cell. IN is labelled at the left edge and OUT at the right edge, on one track of the channel above the lowest pfet row, so three stages placed side by side chain OUT to IN by abutment. The rails VSS, VBN, VCON, VDD and VBP run across the whole cell on met2 and are labelled at the left edge, so they join their neighbours' rails the same way.

![delay_bias](delay_bias.png)

The bias has one nfet row and one pfet row. The leak reference is the rightmost unit of each row, four off devices on one strap. The sink of the stage, the bias's diode nfet and mirror nfet, and its diode pfet each sit between two dummies of their own size and orientation, so every copy of the reference size sees the same neighbours. The dummies are drawn but kept out of `cells/delay_stage.spice`: LVS drops a dummy whose drain, gate and source are one net, and in the schematic they changed Td by 0.58 % through the time steps alone and moved the mismatch seeds onto other devices (design review case 44).

Both cells pass drc, lvs with pins and sizes, and pex in `signoff run signoff/abbmatchcells.toml --only drc,lvs,pex` with `parasitics = "rc"`, and `make check-layout` passes on both. The pictures are drawn by `make plots`.

### Area

The areas below are those that signoff reported in that run, at commit 05748ee. The plan's budget gives 2100 um2 to three stages with their capacitors and 250 um2 to the bias and the output switch.

| Cell | Size (um) | Area (um2) | Budget (um2) | Over by |
|---|---|---|---|---|
| delay_stage | 28.04 by 29.88 | 837.84 | 700 (a third of 2100) | 19.7 % |
| delay_bias | 22.32 by 12.92 | 288.37 | 250, with the output switch | 15.3 % before the switch |

Both cells are over their share. `python -m abbmatchcells.blocks.delay_stage` prints where the height goes, band by band from the bottom up, where each row starts and ends, and the area of the unit boxes. The figures below are from its run on the drawing of commit 05748ee. In the stage the device rows take 8.52 um of the 29.88 um height (28.5 %), the routing channels 16.66 um (55.8 %) and the rings and well spacing 4.72 um (15.8 %). The deepest channel is the one under the lowest pfet row (3.00 um), whose six tracks carry N1 with its empty track beside it, VDD, T2, N2 and R1. The width is set by the second nfet row, which starts past C1's array at 7.56 um and ends at 25.48 um. The first pfet row ends at 13.43 um, so about 12 um of its band is empty. The unit boxes, dummies included, cover 149.41 um2 (17.8 %) and C1's array 35.29 um2 (4.2 %), so 78 % of the stage is wiring, rings and space. In the bias the two device rows take 3.32 um of the 12.92 um height, the channels 5.56 um and the rings and well spacing 4.05 um, and the width is set by the nfet row of six units (19.76 um).

Three stages and the bias take 2801.9 um2, and the block's two rings alone cost about 2.5 um times the perimeter, about 550 um2 for a square block of 3000 um2. The block as these cells stand would therefore be about 3350 um2 before the buffer and the output switch are added, over the vco_area limit of 3000 um2. The stage has to shrink toward 600 um2, mostly in channel height and in the empty ends of the short rows. The sizing loop scores the drawn area of every trial.

### N1

N1 is held to three drains, one each of the sink, the thyristor nfet and reset_p, each a single contacted end strip of 0.42 by 0.285 um (0.1197 um2, 0.359 um2 in all). The sink, the thyristor nfet and trip_n sit in the nfet row beside C1's gate spine, with the sink first from C1, and trip_n is drawn gate down, so their drains and trip_n's gates meet N1 in the one channel below that row. reset_p and the thyristor pfet are in the lowest pfet row. In each of its three channels N1 takes the track next to the row with an empty track beyond it, so the nearest track of another net is two pitches away.

`make stage-extracted` prints the wiring capacitance of N1, N2 and OUT from the rc netlist that `signoff extract` writes, summed over every capacitor that touches a piece of the net. The figures below are from the run at commit 05748ee.

| Net | Wiring (fF) | Largest shares (fF) | Coupling to IN, OUT and N2 (fF) |
|---|---|---|---|
| N1 | 9.85 | VSS 3.03, VCON 2.95, VDD 1.66, R1 0.38 | IN 0.24, OUT 0.15, N2 0.25 |
| N2 | 13.70 | VSS 3.12, T2 2.24, VDD 1.81, OUT 1.76 | |
| OUT | 8.97 | VDD 2.79, N2 1.76, VSS 1.68, OUTP 1.37 | |

The schematic's parasitic capacitance on N1, with C1 removed, is 7.4 to 20.7 fF at tt between the trip level and VDD (12.9 fF at 1.8 V, from `abbmatchcells/model/capacitance.toml`), so the wiring adds 48 % to 133 % to the devices' own capacitance on N1, and 76 % at 1.8 V.

The sum was checked against a second extraction of the same cell at commit 05748ee with `parasitics = "c"`, from a temporary copy of the configuration, which lumps each net into one node. Its 13 capacitors on N1 add up to 9.851 fF, and those on N2 and OUT to 13.699 fF and 8.972 fF, within 0.01 fF of the table.

### Extracted stage

`make stage-extracted` runs the stage bench at the five corners, tt 85 C and tt VDD 0.9 V on the schematic and on the extracted `delay_stage` and `delay_bias`, and prints Td at 0.5 VDD and the R2 and gain of the implied ring, 1 / (3 (Td + Tf)) over the seven VCON points. Both netlists run with abstol 1e-16 and chgtol 1e-19, ten times the project's, because the extracted transient stops with a time step too small at the project's settings (design review case 43). The schematic's Td at tt moves by 0.27 % with the looser options (51.489 to 51.630 ms). The figures below are from the run at commit 05748ee, 1 min 49 s on 8 cores.

| Condition | Td, schematic (ms) | Td, extracted (ms) | Change | R2, schematic | R2, extracted | Gain, schematic (%/V) | Gain, extracted (%/V) | Change |
|---|---|---|---|---|---|---|---|---|
| tt | 51.630 | 66.567 | +28.9 % | 0.9893 | 0.9835 | 49.0 | 38.3 | -22.0 % |
| ff | 49.039 | 63.404 | +29.3 % | 0.9781 | 0.9692 | 45.5 | 35.2 | -22.6 % |
| ss | 48.001 | 61.710 | +28.6 % | 0.9945 | 0.9909 | 53.1 | 41.3 | -22.3 % |
| fs | 72.395 | 94.026 | +29.9 % | 0.9914 | 0.9877 | 51.3 | 39.5 | -23.0 % |
| sf | 27.445 | 35.230 | +28.4 % | 0.9875 | 0.9804 | 49.1 | 37.9 | -22.8 % |
| tt, 85 C | 6.205 | 8.663 | +39.6 % | 0.9557 | 0.9330 | 40.4 | 30.0 | -25.7 % |
| tt, VDD 0.9 V | 88.740 | 118.871 | +34.0 % | 0.9866 | 0.9951 | 117.1 | 87.5 | -25.3 % |

The wiring slows the stage by 28 % to 40 % and takes 22 % to 26 % of the gain, which stays well above the tuning_gain limit of 15 %/V. R2 falls by 0.004 to 0.009 at the five corners, to 0.9692 at ff and 0.9804 at sf, so the extracted stage misses frequency_linearity at ff by more than the schematic and leaves sf 0.0004 above the limit. The extracted netlist holds the dummies, which the schematic does not. The comparison is printed and not gated, and the block's own rows are judged by signoff on the extracted `vco` once it is drawn.

To find which net costs the linearity, the same command was run on copies of the schematic with the extracted wiring of one net written as one capacitor to VSS (at commit 05748ee, with the copies kept outside the repository):

| Wiring added to the schematic | Td at tt (ms) | R2 at ff | Gain at tt (%/V) |
|---|---|---|---|
| none | 51.630 | 0.9781 | 49.0 |
| N1, 9.85 fF | 61.335 | 0.9802 | 42.2 |
| N2, 13.70 fF | 54.538 | 0.9690 | 45.8 |
| OUT, 8.97 fF | 52.865 | 0.9752 | 47.1 |
| all three | 65.853 | 0.9685 | 38.0 |
| extracted netlist | 66.567 | 0.9692 | 38.3 |

N1's wiring takes most of the delay and gain but leaves R2 within 0.0021 of the schematic's at every corner, and raises it at ff, as the untuned parasitic capacitance does. The loss of linearity comes from N2, whose wiring runs through four channels from the bottom nfet row to the top pfet row, and to a lesser extent from OUT. The three capacitors together come within 1.1 % of the extracted Td and 0.0007 of its R2 at ff, so the coupling between the nets and the wire resistance matter little here.

## Simulation settings

Every ngspice run of the project goes through `abbmatchcells/spice.py`. It takes the options from `[spice] options` in `signoff/abbmatchcells.toml` (gmin 1e-15, abstol 1e-17, chgtol 1e-20, reltol 1e-4, method gear), writes the same start-up file as signoff's runs (ngbehavior hsa, ng_nomodcheck, one thread), includes the same model files for the corner, and runs each deck in a folder of its own under `build/runs`. A line that ngspice drops as invalid fails the run.

The sky130 models must be read with `set ngbehavior=hsa`, which the PDK's own ngspice start-up file sets and so does signoff's. Without it ngspice reads the ff and ss models differently and says nothing. The ring decks that `python -m abbmatchcells.bench.ring` wrote at commit ffbf73e, run for twelve period bounds by `ngspice -b` in a folder whose start-up file lacked that line, gave settled periods of 137.58 ms at ff and 170.28 ms at ss, against 150.23 ms and 147.62 ms with it. tt, fs and sf gave the same periods either way, and in both settings the periods agreed from the second one on. Every deck that `spice.header` writes therefore begins with a control block that ends the run with an error unless ngbehavior is hsa, and `tests/test_spice.py` checks that it stops a run with the line missing or set to ps or hs.

The stage bench ends its transients on events, never on a stop time: the output's fall, and hold and reset windows measured in Td, with a count of 400,000 time points as a guard. A first race with 1 ms steps sizes tmax, which is then 0.9 % of that Td, or 0.3 % of the ring's period.

| Test | Change | Limit | Td at tt, 0.5 VDD |
|---|---|---|---|
| timestep | tmax halved (480 to 240 us) | under 2 % | 51.489 to 51.794 ms, 0.592 % |
| gmin | gmin ten times lower | under 2 % | 51.489 to 52.131 ms, 1.247 % |
| tolerance | abstol halved | under 1 % | 51.489 to 51.494 ms, 0.010 % |
| models | an operating point of every device size in `cells/` at the five corners | no model error | no error at any corner |

These are `tests/test_sim_settings.py` and `tests/test_models.py`, run by `make test` in CI.

## Running the benches

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make stage` | the stage bench at the five corners, tt 85 C and tt VDD 0.9 V, with both capacitor variants, and `doc/delay_element.csv` | about 30 s |
| `make stage-mismatch` | Td over ten seeds at tt | about 4 s |
| `make capacitor` | the capacitor study | about 1 s |
| `make budget` | the current budget at the seven conditions | about 2 s |
| `make ring` | the ring of three from rest at the five corners, its settled periods, and its Td and Tf beside the stage bench's | about 14 s |
| `make ring-sweep` | the settled ring at the seven VCON points at the five corners, fitted beside the stage bench's estimate, and `doc/ring_sweep.csv` | about 65 s |
| `make stage-extracted` | `signoff extract` of both cells, the stage bench on the schematic and on the extracted netlists at the seven conditions, and the wiring of N1, N2 and OUT | about 2 min |
| `python -m abbmatchcells.blocks.delay_stage` | the floor report of both cells | about 1 s |
| `make check-layout` | the project's layout check on every drawn cell | |
| `make plots` | the plot above and the layout pictures, among others | |

The figures in this document come from those commands run on the sizes committed with it, on 2026-12-25.

## Not done yet

The `vco` cell and its benches, which run the specification's rows on the schematic, are described in `vco.md`. The ring figures above come from the project's own ring of three stages and one bias, on the schematic, with no output buffer or switch. That ring misses frequency_linearity at ff (R2 0.9786). The stage and its bias are drawn, but the block is not, so the only extracted figures are those of the stage bench under Layout. Both cells are over their share of the area, and the stage has not been compacted. The hand model of the period is in `doc/hand_model.md`.
