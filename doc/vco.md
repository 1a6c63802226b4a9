# VCO

The VCO is a ring of three thyristor delay stages (`delay_stage`, described in `delay_element.md`) that share one leakage-referenced bias (`delay_bias`). Each stage delays the rising edge of its input by Td, the time that its sink takes to discharge the timing node N1 and the tuned capacitor C1 from VDD down to the trip level, and passes the falling edge after a short Tf, so the period is 3 (Td + Tf), about 315 ms at tt with VCON at 0.5 VDD. VCON drives the source, drain and n-well of every C1, and the frequency rises with VCON by about 60 %/V at 1.8 V. A starved inverter buffers the first stage's output onto OUT, and OUT drives the gate of an nfet output switch whose drain and source are pins, so that the mirror bank's 4x output and the LED can be placed in series with it. The block has no bias pin and holds no ideal element.

`cells/vco.spice` holds the subcircuit `vco` together with `delay_bias` and `delay_stage`. `make cells` writes it from `abbmatchcells/sizes/vco.toml` (the `[buffer]` table sizes the output inverter and the switch), and the file must not be edited by hand. The block has no layout yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V, down to 0.9 V for the low-supply rows |
| VSS | supply | ground and substrate |
| VCON | input | control voltage, 0.2 to 0.8 VDD |
| OUT | output | buffered ring output, high while the first stage's output is low (about a third of the period) |
| SW | inout | drain of the output switch |
| SWS | inout | source of the output switch, body on VSS |

The output buffer's currents are limited to a few picoamps like the stages', so OUT's edges take milliseconds. OUT can drive a gate, not a load that needs current.

## Using the cell in a testbench

The timing currents are femtoamps to picoamps, so the simulation must use the project's settings, or the period comes out wrong by large factors (design review cases 1 and 2): gmin 1e-15, abstol 1e-17, chgtol 1e-20, reltol 1e-4 and method=gear, and a `.spiceinit` with `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`. The ring's own operating point can't be found by Newton, so start it in step with `.ic` lines (without `uic`): stage 1 at the start of its timing, stage 2 fired and stage 3 in reset.

```
VCO testbench at tt, VCON 0.5 VDD
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include cells/vco.spice
.option gmin=1e-15 abstol=1e-17 chgtol=1e-20 reltol=1e-4 method=gear
.param vdd=1.8
VDD vdd 0 {vdd}
VCON vcon 0 {0.5*vdd}
VSW swsupply 0 {vdd}
RSW swsupply sw 30meg
XVCO vdd 0 vcon out sw 0 vco
.ic v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd}
.ic v(xvco.xstage1.n1)={vdd} v(xvco.xstage1.n2)=0
.ic v(xvco.xstage2.n1)=0 v(xvco.xstage2.n2)={vdd}
.ic v(xvco.xstage3.n1)={vdd} v(xvco.xstage3.n2)=0
.tran 0.9m 1.6 0 0.9m
.meas tran t1 when v(out)=0.9 fall=2
.meas tran t2 when v(out)=0.9 fall=4
.meas tran period param='(t2-t1)/2'
.end
```

This deck gave a period of 317.3 ms at tt in 21 s, in one run with `ngspice -b` at commit e4973ba, and the same with tmax 0.3 ms. signoff's sweep bench, which reads the kit's models through a header of its own, gives 314.3 ms at the same point. Keep tmax at 0.3 % of the period or less. In xschem, draw a symbol with the six pins in the order of the table, set its `format` to `@name @pinlist vco`, and include `cells/vco.spice` and the `.ic` lines in a code block. The xschem route has not been run in this project.

The ring's outputs (`ring1` to `ring3`), each stage's timing node (`xstage1.n1`) and the bias lines (`vbn`, `vbp`) can be probed by name inside the instance.

## How the benches measure

The sweep and mismatch benches are the decks `benches/sweep.sp` and `benches/mc.sp`, which hold the bench's points and counts, and `benches/vco_points.inc`, which holds the circuit and the measurement. signoff runs them as commands (`python -m abbmatchcells.bench.vco sweep` and `mc`), because a bench's stop time comes from the hand model at the corner being run, and signoff tells only a script which corner that is. The script writes the run deck with the corner's header and netlist, runs ngspice in its own folder with one thread, checks the figures, and prints them.

At each VCON point the ring starts in step from the `.ic` lines and runs until OUT has fallen five times: the first fall, one settling period and three measured periods. ngspice stops at the fifth fall (`.option autostop`), or at five times the hand model's period bound for that point, where the count of edges then fails plainly and the point fails. The bound is 1.5 times the model's period at that point and condition (2.3 times more for a mismatch sample), and tmax is 0.3 % of the shortest period that the model allows (the model's period over 1.5). A mismatch sample's tmax is 1.5 times shorter again, because with the sizing loop's sizes the fastest of the 40 samples at tt ran at 1.66 times the nominal frequency (`make signoff` at commit e4973ba). A point's figures are taken only when:

- its three measured periods agree pair by pair within 0.5 %, with at most one period before them,
- in each measured period, each of the ring's outputs falls after OUT falls and before its next fall, in the order ring2, ring1, ring3 (a second fall of one output within the period is not looked for),
- tmax is at most 0.3 % of the shortest measured period.

The supply current of a point is the average current from VDD plus the magnitude of the average current from VCON, both integrated over the three measured periods. The switch's drain is fed through 30 Mohm from a supply of its own, so its current stays out of that figure. The peak is the largest sum of the magnitudes of the two currents over the same periods. The sweep's frequencies are fitted to a straight line against VCON, and the gain is the line's slope as a share of its value at 0.5 VDD. The centre frequency is the measured one at 0.5 VDD.

| Bench | Points | Prints |
|---|---|---|
| sweep | 0.2 to 0.8 VDD in steps of 0.1 VDD | at each point `freq_hz`, `iavg_na`, `ipeak_na`, then `r2`, `gain_pct_per_v`, `fcenter_hz` |
| mc | 0.5 VDD, one mismatch sample | `freq_hz` |

The supply and temperature benches run the same include with a point's own supply (`alterparam vdd` and `reset`, so that every `{vdd}` of the deck and the `.ic` lines follow) or temperature (`option temp`) at VCON 0.5 VDD. The hand model holds only VDD 1.8 V and 0.9 V at 27 C, and tt at -20 C and 85 C, so elsewhere a point's period is log-interpolated between those conditions, and its bound is three times longer and its tmax 1.5 times shorter. The supply sensitivity is the change of frequency from 1.62 V to 1.98 V over 0.36 V, as a share of the frequency at 1.8 V, and the drift is the change from -20 C to 85 C over 105 C, as a share of the frequency at 27 C.

The phases bench (`benches/phases.sp`, `python -m abbmatchcells.bench.phases`) starts the ring in step, lets one period settle and takes the windows of each stage that start inside the next period, once the two periods agree within 0.5 %. A stage times from its input rising through 0.5 VDD until its output falls through 0.5 VDD, resets from its input falling through 0.5 VDD until N1 is back within 50 mV of VDD, and has two edges, its output falling from 90 % to 10 % of VDD and rising from 10 % to 90 %. The average of a phase is the charge drawn from VDD over the window divided by its length, and both edges are taken together. VDD feeds the whole block, so windows of different stages overlap, and a stage's falling edge overlaps the start of the next stage's reset, so a peak inside that overlap shows in both windows.

The startup bench (`benches/startup.sp`, `python -m abbmatchcells.bench.startup`) has two kinds of case, each run alone with VCON from a divider of two 10 Mohm resistors on VDD and no node kicked. The first ramps VDD from 0 V in 1 % of the model's period. The others start the ring from each fixed point that the search below finds on the netlist that signoff hands it, so that on an extracted netlist the extracted ring's own points are started, and from each candidate that the search refused. Whole falling edges of OUT are counted in a window of four period bounds that opens one bound after the ramp, or ten growth time constants (C n UT / I of N1, 1.45 ms at the candidate that the search found at tt in `make signoff` at commit e4973ba) after a fixed-point start, and the count is taken only once its last two periods agree within 0.5 %. The figure `periods` is the least count over the cases.

### Fixed-point search

`abbmatchcells.bench.fixed_points` opens the ring: every gate on a ring net is moved to a port of its own, so that each stage's input can be driven alone while its output is loaded by its own drains only. At the corner being run, each stage is swept alone from 0 V to VDD and back in 10 mV steps, with vntol 1e-12 and N1 and N2 preset by `.nodeset` to the branch that each end of the sweep holds. The three curves are composed, piecewise linear between samples, over the eight choices of up or down curve for the three stages, and every crossing of RING3 to stage 1 to stage 2 to stage 3 to RING3 is a candidate. Each candidate is swept again in 0.5 mV steps over +/- 10 mV around each stage's input and composed once more. It is then validated by sweeping each stage alone over its input +/- 0.5 mV in 20 steps: the output must pass within 1 mV of the next stage's input while N1 moves less than 10 mV from step to step. A sweep point where every fallback of ngspice (gmin stepping, true gmin stepping, source stepping) failed fails the search with the lines it logged.

With the sizes before the sizing loop, a stage's output at tt and 1.8 V fell by 0.2 V for 0.5 nV more input near the crossing, which no single solve can resolve to 1 mV, so a point is valid when its stage passes through the next input somewhere within 0.5 mV of its own. The symmetric fixed point found at tt then lay within 0.5 mV of the operating point of one stage with its output tied to its input, which `tests/test_startup.py` checks. At ff and 1.8 V, and at every corner at 0.9 V, a stage's output switches on its unstable middle branch, inside a hysteresis of a few millivolts, which a sweep of the input can't follow. The composed curves then cross only on the jump of a fold, and validation refused the point because N1 jumped by 0.25 to 0.3 V. The fixed point itself is not found there (design review case 41), and only the refused fold points are started.

With the sizing loop's sizes, the search in `make signoff` at commit e4973ba validated a point at 1.8 V only at ss and fs. At tt and ff it refused every candidate because N1 jumped in validation as on a fold, by up to 356 mV at tt and 469 mV at ff. At sf it refused its one candidate because the stage's output stayed at 1.79 V over the whole validation sweep. At tt, ff and sf only the refused points were started.

`.ci/run`, which runs pytest and then `make signoff`, took 11 min 35 s on 8 cores on a clean clone of commit d7e113b with an empty HOME, of which pytest took 428 s and the specification's benches 243 s. On 2 cores (`taskset -c 0,1`) on a clean clone of the same commit it took 37 min 49 s, of which pytest took 21 min 42 s and the benches 943 s. pytest is over the plan's budget of 5 minutes on 8 cores and 10 on 2: most of it is the startup studies fixture of `tests/test_startup.py`, which searches and starts the ring's fixed points at every condition; in the 2-core run pytest's progress stood on the first test that uses it from 5 minutes into the run to at least 16 minutes, as read from the log at those times. It is stated here, not cut, and the whole run keeps within its 60 minutes. Before the startup, supply, temperature and phase benches were added, a whole `make signoff` on commit fe9a5a7 took 2 min 33 s on 8 cores and 8 min 35 s on 2, and in that run one sweep took 57 to 66 s at 1.8 V and 40 to 50 s at 0.9 V, and one mismatch sample 7 to 13 s.

## Results on the schematic

The figures come from `make signoff` (`signoff run signoff/abbmatchcells.toml`) at commit e4973ba on 2026-12-25, with the sizes of the sizing loop. It judged the rows on the schematic because the block has no layout yet, and its spec group took 324 s (drc 56 s, faults 15 s). The tables are printed by `doc/plot_vco.py --table` from that run's `spec/values.csv`.

| Row | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| R2 at 1.8 V | 0.9922 | 0.9902 | 0.9897 | 0.9915 | 0.9920 |
| Tuning gain at 1.8 V (%/V) | 58.6 | 55.7 | 61.5 | 60.9 | 57.8 |
| Supply current at 1.8 V, highest of 7 points (nA) | 0.0164 | 0.0183 | 0.0169 | 0.0117 | 0.0300 |
| Frequency spread, sigma/mean of 40 samples | 0.1902 |  |  |  |  |
| Peak supply current at 1.8 V (nA) | 0.083 | 0.093 | 0.083 | 0.053 | 0.165 |
| Frequency at 0.5 VDD, 1.8 V (Hz) | 3.182 | 3.517 | 3.307 | 2.194 | 6.195 |
| R2 at 0.9 V | 0.9733 | 0.9750 | 0.9712 | 0.9810 | 0.9622 |
| Tuning gain at 0.9 V (%/V) | 134.5 | 134.3 | 134.5 | 135.1 | 130.3 |
| Supply current at 0.9 V, highest of 7 points (nA) | 0.0029 | 0.0051 | 0.0018 | 0.0010 | 0.0091 |

| Row | Limit | Worst on the schematic | Status |
|---|---|---|---|
| frequency_linearity | R2 at least 0.98 | 0.98975 at ss | met |
| tuning_gain | at least 15 %/V | 55.7 %/V at ff | met |
| supply_current | at most 5 nA | 0.0300 nA at sf | met |
| frequency_spread | sigma/mean at most 0.25 | 0.1902 at tt | met |
| peak_supply_current (stretch) | at most 50 nA | 0.165 nA at sf | met |
| low_supply_linearity (stretch) | R2 at least 0.98 | 0.9622 at sf, 0.9 V | missed |
| low_supply_gain (stretch) | at least 15 %/V | 130.3 %/V at sf, 0.9 V | met |
| low_supply_current (stretch) | at most 5 nA | 0.0091 nA at sf, 0.9 V | met |
| startup | at least 3 periods | 5 at every corner | met |

### Start-up

| Start-up | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Whole periods, least over the cases | 5 | 5 | 5 | 5 | 5 |

At every corner the ramp and every start from a point of the search gave 5 whole periods in the window. The starts ran from the validated point at ss and fs, from the one refused candidate at tt and sf, and from the eight refused candidates at ff. Every counted run's periods agreed within 0.01 %.

### Supply and temperature

| Supply, VCON 0.5 VDD | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Frequency at 0.9 V (Hz) | 2.007 | 3.689 | 1.216 | 0.5565 | 7.872 |
| Frequency at 1.08 V (Hz) | 1.602 | 2.927 | 0.9785 | 0.4456 | 6.326 |
| Frequency at 1.26 V (Hz) | 1.370 | 2.469 | 0.8556 | 0.3971 | 5.373 |
| Frequency at 1.44 V (Hz) | 1.328 | 2.248 | 0.9224 | 0.4776 | 4.832 |
| Frequency at 1.62 V (Hz) | 1.733 | 2.432 | 1.507 | 0.9179 | 4.885 |
| Frequency at 1.8 V (Hz) | 3.182 | 3.517 | 3.307 | 2.194 | 6.195 |
| Frequency at 1.98 V (Hz) | 6.741 | 6.413 | 7.606 | 5.211 | 10.04 |
| Sensitivity at 1.8 V (%/V) | 437.1 | 314.4 | 512.2 | 543.5 | 231.1 |

| Temperature, VCON 0.5 VDD | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Frequency at -20 C (Hz) | 1.430 | 1.304 | 1.606 | 1.096 | 1.892 |
| Frequency at 27 C (Hz) | 3.182 | 3.517 | 3.307 | 2.194 | 6.195 |
| Frequency at 85 C (Hz) | 28.43 | 43.48 | 21.17 | 13.90 | 81.71 |
| Drift, -20 to 85 C (%/C) | 8.08 | 11.42 | 5.63 | 5.56 | 12.27 |

The frequency is a leakage rate, so it follows the supply and the temperature far more than it follows VCON. It goes with the bias's reference current over N1's swing from VDD to the trip level. The reference is the leak nfets' channel current plus the leak pfets' gate-induced drain leakage, which grows steeply with VDD (the hand model gives 0.97 pA at 1.8 V and 0.24 pA at 0.9 V at tt, at commit e4973ba), while the swing grows only in proportion to VDD. Of the seven supplies, the frequency is therefore lowest at 1.26 or 1.44 V, and it rises steeply above them, by 231 to 544 %/V around 1.8 V. A reading of VCON through the frequency therefore needs VDD held to about 1 mV for 0.5 % and the die's temperature known, or a reference ring of the same cells at a fixed VCON to divide by. The temperature drift (stretch row temperature_drift) is 5.6 to 12.3 %/C. No low-supply drift is printed, because at 0.9 V and -20 C the ring's period was over 8 s at tt with the sizes before the sizing loop, and the new sizes run 1.74 times slower at 0.9 V and 27 C (2.007 Hz against 3.489 Hz).

![Frequency against supply and temperature at the five corners](vco_supply.png)

### Current by phase

| Stage 1 / 2 / 3 (nA) | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Timing, average at 1.8 V | 0.0152 / 0.0151 / 0.0147 | 0.0168 / 0.0166 / 0.0163 | 0.0156 / 0.0155 / 0.0149 | 0.0111 / 0.0110 / 0.0106 | 0.0271 / 0.0268 / 0.0264 |
| Timing, peak at 1.8 V | 0.0422 / 0.0450 / 0.0447 | 0.0466 / 0.0488 / 0.0483 | 0.0435 / 0.0472 / 0.0467 | 0.0286 / 0.0295 / 0.0291 | 0.0815 / 0.0911 / 0.0907 |
| Reset, average at 1.8 V | 0.0252 / 0.0240 / 0.0243 | 0.0279 / 0.0267 / 0.0268 | 0.0258 / 0.0245 / 0.0249 | 0.0176 / 0.0167 / 0.0170 | 0.0467 / 0.0450 / 0.0449 |
| Reset, peak at 1.8 V | 0.0658 / 0.0723 / 0.0670 | 0.0743 / 0.0813 / 0.0755 | 0.0662 / 0.0728 / 0.0677 | 0.0412 / 0.0452 / 0.0422 | 0.1329 / 0.1451 / 0.1348 |
| Edges, average at 1.8 V | 0.0395 / 0.0316 / 0.0308 | 0.0451 / 0.0355 / 0.0346 | 0.0391 / 0.0321 / 0.0315 | 0.0257 / 0.0207 / 0.0204 | 0.0773 / 0.0626 / 0.0619 |
| Edges, peak at 1.8 V | 0.0662 / 0.0500 / 0.0466 | 0.0813 / 0.0570 / 0.0531 | 0.0618 / 0.0499 / 0.0470 | 0.0404 / 0.0312 / 0.0297 | 0.1372 / 0.1011 / 0.0956 |
| Timing, average at 0.9 V | 0.0024 / 0.0024 / 0.0025 | 0.0043 / 0.0043 / 0.0044 | 0.0015 / 0.0015 / 0.0015 | 0.0009 / 0.0009 / 0.0009 | 0.0075 / 0.0075 / 0.0075 |
| Reset, average at 0.9 V | 0.0049 / 0.0048 / 0.0047 | 0.0089 / 0.0087 / 0.0085 | 0.0030 / 0.0029 / 0.0029 | 0.0016 / 0.0015 / 0.0015 | 0.0175 / 0.0170 / 0.0168 |
| Edges, average at 0.9 V | 0.0071 / 0.0065 / 0.0065 | 0.0129 / 0.0119 / 0.0119 | 0.0043 / 0.0039 / 0.0040 | 0.0021 / 0.0018 / 0.0018 | 0.0243 / 0.0237 / 0.0239 |

Every figure is the whole block's current from VDD in the stage's window. The reset draws 1.6 to 1.7 times the timing phase's average at 1.8 V and 1.8 to 2.4 times at 0.9 V. Each reset's peak lies above the edge peak of the stage before it, so it comes after that stage's output has fallen under 10 % of VDD. The exception is ff, where stage 1's edge and stage 2's reset share one peak (0.0813 nA). The highest, 0.145 nA in stage 2's reset at sf, is the current from VDD alone, while the sweep's peak at the same VCON (0.164 nA) adds VCON's current. Every phase stays far under the 50 nA of peak_supply_current.

In the same run's mc bench, whose log in each sample's folder gives its frequency, the 40 mismatch samples at tt ran from 2.223 to 5.279 Hz, with a sigma of 0.594 Hz about 3.121 Hz. The slowest sample's period is 1.43 times the nominal one, inside the 2.3 times that its stop time allows. The spread has grown from 0.1146 with the sizes before the sizing loop, which shortened the sink and the bias's diodes from 2 um to 1 um (`doc/sizing.md`).

With the sizes before the sizing loop, frequency_linearity missed at ff (0.9784 in the run of commit 9ab96d3), because the reset of N1 also runs through C1 and bends the curve at high VCON (design review case 31). The sizing loop (`doc/sizing.md`) raised it, and the row is now met on the schematic at every corner, from 0.98975 at ss to 0.99221 at tt (0.990191 at ff). It stays open in `signoff/pending` only because the block has no layout, and it will be judged on the extracted block once the block is drawn. low_supply_linearity misses at every corner but fs (0.9810), from 0.9622 at sf to 0.9750 at ff, where before the loop it missed at sf only. It is a stretch row that gates nothing.

![Frequency against VCON at the five corners](vco.png)

`make plots` draws the picture from the same run's `spec/values.csv`, through the project's stretch rows `tuning_curve` and `low_supply_tuning_curve`, which record the sweep's frequency at every point.

## Fixed points over the supply

`make fixed-points` runs the search and the starts of the startup bench at every corner in 0.1 V steps of VDD, from the lowest supply at which a stage's output switches (0.35 V at tt, ff and ss, 0.25 V at fs, 0.45 V at sf) up to 1.98 V, and writes the table below. The run of 2026-12-25 on commit 9ab96d3 took 34 minutes on 6 cores. It was run with the sizes before the sizing loop and has not been repeated with the new sizes. Of its 90 steps, 83 ran clean and started the ring 125 times, from the 17 points that validation passed and from every refused candidate, and every start oscillated, with at least 4 whole periods in the counting window. Under about 1.7 V most steps validate no point, because the stages switch inside their hysteresis, and only the refused fold points were started there.

At 7 steps (tt 1.6 V, ff 1.9 V, ss 1.5 V and 1.7 V, fs 0.9 V, 1.4 V and 1.5 V) the search failed, because ngspice found no solution at 3 to 6 points of a sweep after every fallback, so no start ran at those steps. The table gives the sweep and its first logged lines. Whether the ring can rest at those supplies is therefore not shown by this run, and the open item of the VCO in `signoff/pending` says so.

<!-- fixed-point table: written by make fixed-points (python -m abbmatchcells.bench.startup --steps) -->
| Corner | VDD (V) | Candidates | Validated | Whole periods after each start | Search |
|---|---|---|---|---|---|
| tt | 0.35 | 8 | 0 | rejected point 1: 47; rejected point 2: 47; rejected point 3: 47; rejected point 4: 47; rejected point 5: 47; rejected point 6: 48; rejected point 7: 47; rejected point 8: 47 | clean |
| tt | 0.4 | 8 | 0 | rejected point 1: 54; rejected point 2: 54; rejected point 3: 55; rejected point 4: 54; rejected point 5: 54; rejected point 6: 54; rejected point 7: 55; rejected point 8: 55 | clean |
| tt | 0.5 | 1 | 0 | rejected point 1: 47 | clean |
| tt | 0.6 | 1 | 0 | rejected point 1: 37 | clean |
| tt | 0.7 | 1 | 0 | rejected point 1: 27 | clean |
| tt | 0.8 | 1 | 0 | rejected point 1: 22 | clean |
| tt | 0.9 | 1 | 0 | rejected point 1: 5 | clean |
| tt | 1 | 1 | 0 | rejected point 1: 14 | clean |
| tt | 1.1 | 1 | 0 | rejected point 1: 12 | clean |
| tt | 1.2 | 1 | 0 | rejected point 1: 10 | clean |
| tt | 1.3 | 1 | 0 | rejected point 1: 8 | clean |
| tt | 1.4 | 1 | 0 | rejected point 1: 8 | clean |
| tt | 1.5 | 1 | 0 | rejected point 1: 8 | clean |
| tt | 1.6 | | | | failed: /work/main/build/runs/fixed_point_steps/tt/1.6/fixed_points/coarse_down: 3 points with no solution after stepping: Warning: Dynamic gmin stepping failed; Warnin |
| tt | 1.7 | 1 | 1 | fixed point 1: 12 | clean |
| tt | 1.8 | 1 | 1 | fixed point 1: 4 | clean |
| tt | 1.9 | 1 | 1 | fixed point 1: 24 | clean |
| tt | 1.98 | 1 | 1 | fixed point 1: 32 | clean |
| ff | 0.35 | 8 | 0 | rejected point 1: 32; rejected point 2: 32; rejected point 3: 32; rejected point 4: 32; rejected point 5: 31; rejected point 6: 32; rejected point 7: 31; rejected point 8: 32 | clean |
| ff | 0.4 | 8 | 0 | rejected point 1: 40; rejected point 2: 40; rejected point 3: 40; rejected point 4: 40; rejected point 5: 41; rejected point 6: 40; rejected point 7: 40; rejected point 8: 40 | clean |
| ff | 0.5 | 1 | 0 | rejected point 1: 36 | clean |
| ff | 0.6 | 1 | 0 | rejected point 1: 31 | clean |
| ff | 0.7 | 1 | 0 | rejected point 1: 25 | clean |
| ff | 0.8 | 1 | 0 | rejected point 1: 20 | clean |
| ff | 0.9 | 1 | 0 | rejected point 1: 5 | clean |
| ff | 1 | 1 | 0 | rejected point 1: 15 | clean |
| ff | 1.1 | 1 | 0 | rejected point 1: 13 | clean |
| ff | 1.2 | 1 | 0 | rejected point 1: 12 | clean |
| ff | 1.3 | 1 | 0 | rejected point 1: 11 | clean |
| ff | 1.4 | 1 | 0 | rejected point 1: 10 | clean |
| ff | 1.5 | 1 | 0 | rejected point 1: 10 | clean |
| ff | 1.6 | 1 | 0 | rejected point 1: 11 | clean |
| ff | 1.7 | 1 | 0 | rejected point 1: 12 | clean |
| ff | 1.8 | 1 | 0 | rejected point 1: 5 | clean |
| ff | 1.9 | | | | failed: /work/main/build/runs/fixed_point_steps/ff/1.9/fixed_points/coarse_down: 3 points with no solution after stepping: Warning: Dynamic gmin stepping failed; Warnin |
| ff | 1.98 | 1 | 1 | fixed point 1: 32 | clean |
| ss | 0.35 | 1 | 0 | rejected point 1: 68 | clean |
| ss | 0.4 | 1 | 0 | rejected point 1: 74 | clean |
| ss | 0.5 | 1 | 0 | rejected point 1: 59 | clean |
| ss | 0.6 | 1 | 0 | rejected point 1: 44 | clean |
| ss | 0.7 | 1 | 0 | rejected point 1: 32 | clean |
| ss | 0.8 | 1 | 0 | rejected point 1: 23 | clean |
| ss | 0.9 | 1 | 0 | rejected point 1: 5 | clean |
| ss | 1 | 1 | 0 | rejected point 1: 13 | clean |
| ss | 1.1 | 1 | 0 | rejected point 1: 10 | clean |
| ss | 1.2 | 1 | 0 | rejected point 1: 9 | clean |
| ss | 1.3 | 1 | 0 | rejected point 1: 7 | clean |
| ss | 1.4 | 1 | 0 | rejected point 1: 6 | clean |
| ss | 1.5 | | | | failed: /work/main/build/runs/fixed_point_steps/ss/1.5/fixed_points/coarse_down: 3 points with no solution after stepping: Warning: Dynamic gmin stepping failed; Warnin |
| ss | 1.6 | 1 | 1 | fixed point 1: 9 | clean |
| ss | 1.7 | | | | failed: /work/main/build/runs/fixed_point_steps/ss/1.7/fixed_points/coarse_down: 3 points with no solution after stepping: Warning: Dynamic gmin stepping failed; Warnin |
| ss | 1.8 | 1 | 1 | fixed point 1: 4 | clean |
| ss | 1.9 | 1 | 1 | fixed point 1: 24 | clean |
| ss | 1.98 | 1 | 1 | fixed point 1: 32 | clean |
| fs | 0.25 | 1 | 0 | rejected point 1: 147 | clean |
| fs | 0.3 | 1 | 0 | rejected point 1: 164 | clean |
| fs | 0.4 | 1 | 0 | rejected point 1: 121 | clean |
| fs | 0.5 | 1 | 0 | rejected point 1: 80 | clean |
| fs | 0.6 | 1 | 0 | rejected point 1: 51 | clean |
| fs | 0.7 | 1 | 0 | rejected point 1: 34 | clean |
| fs | 0.8 | 1 | 0 | rejected point 1: 24 | clean |
| fs | 0.9 | | | | failed: candidate 4 (down/down/up): /work/main/build/runs/fixed_point_steps/fs/0.9/fixed_points/point4/validate: 3 points with no solution after stepping: Warning: Dyna |
| fs | 1 | 8 | 0 | rejected point 1: 12; rejected point 2: 12; rejected point 3: 13; rejected point 4: 13; rejected point 5: 12; rejected point 6: 12; rejected point 7: 12; rejected point 8: 13 | clean |
| fs | 1.1 | 1 | 0 | rejected point 1: 9 | clean |
| fs | 1.2 | 1 | 0 | rejected point 1: 7 | clean |
| fs | 1.3 | 1 | 0 | rejected point 1: 6 | clean |
| fs | 1.4 | | | | failed: candidate 1 (up/up/up): /work/main/build/runs/fixed_point_steps/fs/1.4/fixed_points/point1/fine: 6 points with no solution after stepping: Warning: Dynamic gmin |
| fs | 1.5 | | | | failed: /work/main/build/runs/fixed_point_steps/fs/1.5/fixed_points/coarse_up: 3 points with no solution after stepping: Warning: Dynamic gmin stepping failed; Warning: |
| fs | 1.6 | 1 | 1 | fixed point 1: 9 | clean |
| fs | 1.7 | 1 | 1 | fixed point 1: 12 | clean |
| fs | 1.8 | 1 | 1 | fixed point 1: 4 | clean |
| fs | 1.9 | 1 | 1 | fixed point 1: 24 | clean |
| fs | 1.98 | 1 | 1 | fixed point 1: 30 | clean |
| sf | 0.45 | 8 | 0 | rejected point 1: 20; rejected point 2: 20; rejected point 3: 19; rejected point 4: 19; rejected point 5: 19; rejected point 6: 20; rejected point 7: 19; rejected point 8: 20 | clean |
| sf | 0.5 | 1 | 0 | rejected point 1: 25 | clean |
| sf | 0.6 | 1 | 0 | rejected point 1: 24 | clean |
| sf | 0.7 | 1 | 0 | rejected point 1: 23 | clean |
| sf | 0.8 | 1 | 0 | rejected point 1: 20 | clean |
| sf | 0.9 | 1 | 0 | rejected point 1: 5 | clean |
| sf | 1 | 1 | 0 | rejected point 1: 16 | clean |
| sf | 1.1 | 1 | 0 | rejected point 1: 14 | clean |
| sf | 1.2 | 1 | 0 | rejected point 1: 13 | clean |
| sf | 1.3 | 1 | 0 | rejected point 1: 12 | clean |
| sf | 1.4 | 1 | 0 | rejected point 1: 12 | clean |
| sf | 1.5 | 1 | 0 | rejected point 1: 12 | clean |
| sf | 1.6 | 1 | 0 | rejected point 1: 13 | clean |
| sf | 1.7 | 1 | 0 | rejected point 1: 13 | clean |
| sf | 1.8 | 1 | 1 | fixed point 1: 5 | clean |
| sf | 1.9 | 1 | 1 | fixed point 1: 22 | clean |
| sf | 1.98 | 1 | 1 | fixed point 1: 29 | clean |
<!-- fixed-point table: written by make fixed-points (python -m abbmatchcells.bench.startup --steps) -->

## Checks of the benches

`tests/test_vco_bench.py` runs the mismatch bench's deck at tt, VCON 0.5 VDD, without mismatch, in CI. These figures come from one run of that file (`pytest -q -s tests/test_vco_bench.py`, 34 s) at commit e4973ba on 2026-12-25:

| Check | Limit | Result |
|---|---|---|
| Consecutive measured periods | agree within 0.5 % | 314.281, 314.280, 314.280 ms |
| tmax halved (630.37 us to 315.19 us) | moves the period by less than 2 % | 314.280 to 314.294 ms, 0.004 % |
| Period against the ring of three stages from rest (`benches/ring.sp`, no buffer or switch) | within 3 % | 314.280 against 313.284 ms, 0.32 % longer |
| Supply current against the same ring | within 10 % | 0.01554 against 0.01520 nA |

The ring from rest has no output buffer on its first stage's output, which accounts for its slightly shorter period. The same file checks the bench's arithmetic on figures written in the test: the line fit worked by hand, rising and falling tuning curves, R2 and gain just either side of their limits, a missing or repeated VCON point, a non-numeric frequency, a missing edge, outputs out of order, periods just inside and just outside 0.5 %, and tmax just either side of 0.3 % of the period.

## Running the benches yourself

```
make sweep CORNER=ff        # signoff sim ... sweep --schematic --corner ff
make mc                     # the 40 mismatch samples at tt
```

Each run leaves its deck, its ngspice log and the script's log in `build/signoff/abbmatchcells.sim.BENCH/spec/BENCH/`, one folder for each corner or mismatch sample. From Python, `abbmatchcells.bench.vco.run_condition("sweep", "ss", "build/runs/mine")` runs a bench on the committed schematic at any condition of the hand model and returns each point's figures.
