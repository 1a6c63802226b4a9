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

The timing currents are femtoamps to picoamps, so the simulation must use the project's settings, or the period comes out wrong by large factors (design review cases 1 and 2): gmin 1e-15, abstol 1e-17, chgtol 1e-20, reltol 1e-3 and method=gear, the KLU solver for the transient, and a `.spiceinit` with `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`. The ring's own operating point can't be found by Newton, so start it in step with `.ic` lines (without `uic`): stage 1 at the start of its timing, stage 2 fired and stage 3 in reset.

```
VCO testbench at tt, VCON 0.5 VDD
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include cells/vco.spice
.option gmin=1e-15 abstol=1e-17 chgtol=1e-20 reltol=1e-3 method=gear klu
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

This deck gave a period of 317.5 ms at tt in 16 s, in one run with `ngspice -b` at commit 5ce65fc. With reltol 1e-4 and Sparse it gave 317.3 ms in 21 s at commit e4973ba, and the same with tmax 0.3 ms. signoff's sweep bench, which reads the kit's models through a header of its own, gives 314.5 ms at the same point. Keep tmax at 0.3 % of the period or less. In xschem, draw a symbol with the six pins in the order of the table, set its `format` to `@name @pinlist vco`, and include `cells/vco.spice` and the `.ic` lines in a code block. The xschem route has not been run in this project.

The ring's outputs (`ring1` to `ring3`), each stage's timing node (`xstage1.n1`) and the bias lines (`vbn`, `vbp`) can be probed by name inside the instance.

## How the benches measure

The sweep and mismatch benches are the decks `benches/sweep.sp` and `benches/mc.sp`, which hold the bench's points and counts, and `benches/vco_points.inc`, which holds the circuit and the measurement. signoff runs them as commands (`python -m abbmatchcells.bench.vco sweep` and `mc`), because a bench's stop time comes from the hand model at the corner being run, and signoff tells only a script which corner that is. The script writes the run deck with the corner's header and netlist, runs ngspice in its own folder with one thread, checks the figures, and prints them.

At each VCON point the ring starts in step from the `.ic` lines and runs until OUT has fallen four times: the first fall, one settling period and two measured periods. Two is the least count that the settling check accepts. ngspice stops at the fourth fall (`.option autostop`), or at four times the hand model's period bound for that point, where the count of edges then fails plainly and the point fails. The bound is 1.5 times the model's period at that point and condition (2.3 times more for a mismatch sample). tmax is 0.3 % of the model's period over 1.15, because the settled ring ran at most 8.4 % faster than the model at the model's own conditions (sf at 0.9 V in `doc/hand_model.csv`). A mismatch sample's tmax is 0.3 % of the model's period over 2.0, because with the sizing loop's sizes the fastest of the 40 samples at tt ran at 1.66 times the model's frequency (`make signoff` at commit e4973ba). A point's figures are taken only when:

- its two measured periods agree within 0.5 %, with at most one period before them,
- in each measured period, each of the ring's outputs falls after OUT falls and before its next fall, in the order ring2, ring1, ring3 (a second fall of one output within the period is not looked for),
- tmax is at most 0.3 % of the shortest measured period.

The supply current of a point is the average current from VDD plus the magnitude of the average current from VCON, both integrated over the two measured periods. The switch's drain is fed through 30 Mohm from a supply of its own, so its current stays out of that figure. The peak is the largest sum of the magnitudes of the two currents over the same periods. The sweep's frequencies are fitted to a straight line against VCON, and the gain is the line's slope as a share of its value at 0.5 VDD. The centre frequency is the measured one at 0.5 VDD.

| Bench | Points | Prints |
|---|---|---|
| sweep | 0.2 to 0.8 VDD in steps of 0.1 VDD | at each point `freq_hz`, `iavg_na`, `ipeak_na`, then `r2`, `gain_pct_per_v`, `fcenter_hz` |
| mc | 0.5 VDD, one mismatch sample | `freq_hz` |

The supply and temperature benches run the same include with a point's own supply (`alterparam vdd` and `reset`, so that every `{vdd}` of the deck and the `.ic` lines follow) or temperature (`option temp`) at VCON 0.5 VDD. The hand model holds only VDD 1.8 V and 0.9 V at 27 C, and tt at -20 C and 85 C, so elsewhere a point's period is log-interpolated between those conditions, and its bound is three times longer and its tmax 2.0 times shorter. The supply bench at tt ran 1.92 times the estimated frequency at 1.98 V (`make signoff` at commit 2451082). The supply sensitivity is the change of frequency from 1.62 V to 1.98 V over 0.36 V, as a share of the frequency at 1.8 V, and the drift is the change from -20 C to 85 C over 105 C, as a share of the frequency at 27 C.

The phases bench (`benches/phases.sp`, `python -m abbmatchcells.bench.phases`) starts the ring in step, lets one period settle and takes the windows of each stage that start inside the next period, once the two periods agree within 0.5 %. A stage times from its input rising through 0.5 VDD until its output falls through 0.5 VDD, resets from its input falling through 0.5 VDD until N1 is back within 50 mV of VDD, and has two edges, its output falling from 90 % to 10 % of VDD and rising from 10 % to 90 %. The average of a phase is the charge drawn from VDD over the window divided by its length, and both edges are taken together. VDD feeds the whole block, so windows of different stages overlap, and a stage's falling edge overlaps the start of the next stage's reset, so a peak inside that overlap shows in both windows.

The startup bench (`benches/startup.sp`, `python -m abbmatchcells.bench.startup`) has two kinds of case, each run alone with VCON from a divider of two 10 Mohm resistors on VDD and no node kicked. The first ramps VDD from 0 V in 1 % of the model's period. The others start the ring from each fixed point that the search below finds on the netlist that signoff hands it, so that on an extracted netlist the extracted ring's own points are started, and from each candidate that the search refused. Whole falling edges of OUT are counted in a window of four period bounds that opens one bound after the ramp, or ten growth time constants (C n UT / I of N1, 1.45 ms at the candidate that the search found at tt in `make signoff` at commit e4973ba) after a fixed-point start, and the count is taken only once its last two periods agree within 0.5 %. The figure `periods` is the least count over the cases.

### Fixed-point search

`abbmatchcells.bench.fixed_points` opens the ring: every gate on a ring net is moved to a port of its own, so that each stage's input can be driven alone while its output is loaded by its own drains only. At the corner being run, each stage is swept alone from 0 V to VDD and back in 10 mV steps, with vntol 1e-12 and N1 and N2 preset by `.nodeset` to the branch that each end of the sweep holds. The three curves are composed, piecewise linear between samples, over the eight choices of up or down curve for the three stages, and every crossing of RING3 to stage 1 to stage 2 to stage 3 to RING3 is a candidate. Each candidate is swept again in 0.5 mV steps over +/- 10 mV around each stage's input and composed once more. It is then validated by sweeping each stage alone over its input +/- 0.5 mV in 20 steps: the output must pass within 1 mV of the next stage's input while N1 moves less than 10 mV from step to step. A sweep deck that leaves a point with no solution after every fallback of ngspice (gmin stepping, true gmin stepping, source stepping) runs once more with KLU, and fails the search with the lines that both runs logged if KLU leaves a point unsolved too. ngspice's own last fallback, a transient op of 10 us, is never taken for a solution, because the ring's nodes settle in milliseconds.

On an RC-extracted netlist every net is a chain of pieces joined by wire resistors, 1765 of them in the extracted stand-in of the block, from 0.49 ohm to 4.46 Gohm. Swept there, gmin and source stepping fail at some points with either solver, and Sparse's fallback points are no solutions (design review case 58). The search therefore sweeps a copy of the netlist with every wire resistor merged (`abbmatchcells.bench.wires`), which it writes as `merged.spice` into its run folder. Each group of pieces that resistors join becomes one node, named after the cell's port or after the net that the pieces belong to (N1 for N1__a_93_3260t4), and a capacitor left with both ends on one node is dropped. Merged, the extracted stage holds exactly the 17 nets of its schematic and the bias its 4, which `tests/test_wires.py` checks on the stand-in. The startup bench then starts the ring on the extracted netlist itself, with `.ic` lines on every piece of each ring net and of N1 and N2 in each stage, found by following the wire resistors and ports through the hierarchy. In `tests/test_startup.py::test_fixed_point_start_holds_every_piece_of_the_standin` every piece starts at its value at tt. In a one-off run of the same deck with `.ic` on the named nodes alone (2026-12-26, with the code that was committed as 8c65b8d), the other pieces started 0.4 to 70 nV off.

With the sizes before the sizing loop, a stage's output at tt and 1.8 V fell by 0.2 V for 0.5 nV more input near the crossing, which no single solve can resolve to 1 mV, so a point is valid when its stage passes through the next input somewhere within 0.5 mV of its own. The symmetric fixed point found at tt then lay within 0.5 mV of the operating point of one stage with its output tied to its input, which `tests/test_startup.py` checks. At ff and 1.8 V, and at every corner at 0.9 V, a stage's output switches on its unstable middle branch, inside a hysteresis of a few millivolts, which a sweep of the input can't follow. The composed curves then cross only on the jump of a fold, and validation refused the point because N1 jumped by 0.25 to 0.3 V. The fixed point itself is not found there (design review case 41), and only the refused fold points are started.

With the sizing loop's sizes, the search in `make signoff` at commit e4973ba validated a point at 1.8 V only at ss and fs. At tt and ff it refused every candidate because N1 jumped in validation as on a fold, by up to 356 mV at tt and 469 mV at ff. At sf it refused its one candidate because the stage's output stayed at 1.79 V over the whole validation sweep. At tt, ff and sf only the refused points were started.

## Results on the schematic

The figures come from `make signoff` (`signoff run signoff/abbmatchcells.toml`) in `.ci/run` on a clean clone of commit 5ce65fc, with the sizes of the sizing loop and the settings of the section on simulation time. It judged the rows on the schematic because the block has no layout yet, and its spec group took 244 s on 8 cores (drc 25 s, faults 5 s). The tables are printed by `doc/plot_vco.py --table` from that run's `spec/values.csv`.

| Row | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| R2 at 1.8 V | 0.9922 | 0.9903 | 0.9896 | 0.9914 | 0.9920 |
| Tuning gain at 1.8 V (%/V) | 58.7 | 55.8 | 61.6 | 61.1 | 58.0 |
| Supply current at 1.8 V, highest of 7 points (nA) | 0.0164 | 0.0183 | 0.0169 | 0.0117 | 0.0300 |
| Frequency spread, sigma/mean of 40 samples | 0.1902 |  |  |  |  |
| Peak supply current at 1.8 V (nA) | 0.082 | 0.093 | 0.083 | 0.053 | 0.165 |
| Frequency at 0.5 VDD, 1.8 V (Hz) | 3.179 | 3.515 | 3.305 | 2.192 | 6.191 |
| R2 at 0.9 V | 0.9729 | 0.9746 | 0.9706 | 0.9803 | 0.9619 |
| Tuning gain at 0.9 V (%/V) | 134.7 | 134.7 | 134.7 | 135.5 | 130.4 |
| Supply current at 0.9 V, highest of 7 points (nA) | 0.0029 | 0.0051 | 0.0018 | 0.0010 | 0.0091 |

| Row | Limit | Worst on the schematic | Status |
|---|---|---|---|
| frequency_linearity | R2 at least 0.98 | 0.98961 at ss | met |
| tuning_gain | at least 15 %/V | 55.8 %/V at ff | met |
| supply_current | at most 5 nA | 0.0300 nA at sf | met |
| frequency_spread | sigma/mean at most 0.25 | 0.1902 at tt | met |
| peak_supply_current (stretch) | at most 50 nA | 0.165 nA at sf | met |
| low_supply_linearity (stretch) | R2 at least 0.98 | 0.9619 at sf, 0.9 V | missed |
| low_supply_gain (stretch) | at least 15 %/V | 130.4 %/V at sf, 0.9 V | met |
| low_supply_current (stretch) | at most 5 nA | 0.0091 nA at sf, 0.9 V | met |
| startup | at least 3 periods | 5 at every corner | met |

These tables ran the sweep, mc, supply and temperature benches with Sparse (design review case 66). The spec group of `make signoff` at commit 8701555 (8 cores, 180 s), the first in which they run with KLU, printed the same rows within one step of the last place shown, the most being R2 at 0.9 V, which moved by 0.0002 at tt (0.9727) and by 0.0001 at ss (0.9705). The other changes were the peak supply current at sf (0.164 nA), the frequency at 0.5 VDD at tt, fs and sf (3.180, 2.193 and 6.192 Hz), the tuning gain at 0.9 V at fs (135.4 %/V), and eight frequencies of the supply and temperature tables below, each by one step of the last place. Every worst figure of a locked row is unchanged, and so is the spread (0.19019).

### Start-up

| Start-up | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Whole periods, least over the cases | 5 | 5 | 5 | 5 | 5 |

At every corner the ramp and every start from a point of the search gave 5 whole periods in the window. The starts ran from the validated point at ss and fs, from the one refused candidate at tt and sf, and from the eight refused candidates at ff. Every counted run's consecutive periods agreed within 0.009 %.

### Supply and temperature

The supply bench runs at tt, ss and sf only (the configuration gives the reason).

| Supply, VCON 0.5 VDD | tt | ss | sf |
|---|---|---|---|
| Frequency at 0.9 V (Hz) | 2.006 | 1.215 | 7.868 |
| Frequency at 1.08 V (Hz) | 1.600 | 0.9772 | 6.316 |
| Frequency at 1.26 V (Hz) | 1.368 | 0.8546 | 5.361 |
| Frequency at 1.44 V (Hz) | 1.326 | 0.9212 | 4.823 |
| Frequency at 1.62 V (Hz) | 1.731 | 1.505 | 4.880 |
| Frequency at 1.8 V (Hz) | 3.179 | 3.305 | 6.191 |
| Frequency at 1.98 V (Hz) | 6.735 | 7.600 | 10.03 |
| Sensitivity at 1.8 V (%/V) | 437.2 | 512.3 | 231.2 |

| Temperature, VCON 0.5 VDD | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| Frequency at -20 C (Hz) | 1.429 | 1.303 | 1.604 | 1.094 | 1.890 |
| Frequency at 27 C (Hz) | 3.179 | 3.515 | 3.305 | 2.192 | 6.191 |
| Frequency at 85 C (Hz) | 28.41 | 43.45 | 21.15 | 13.89 | 81.66 |
| Drift, -20 to 85 C (%/C) | 8.08 | 11.42 | 5.63 | 5.56 | 12.27 |

The frequency is a leakage rate, so it follows the supply and the temperature far more than it follows VCON. It goes with the bias's reference current over N1's swing from VDD to the trip level. The reference is the leak nfets' channel current plus the leak pfets' gate-induced drain leakage, which grows steeply with VDD (the hand model gives 0.97 pA at 1.8 V and 0.24 pA at 0.9 V at tt, at commit e4973ba), while the swing grows only in proportion to VDD. Of the seven supplies, the frequency is therefore lowest at 1.26 or 1.44 V, and it rises steeply above them, by 231 to 512 %/V around 1.8 V (544 %/V at fs at commit e4973ba, before the bench ran in short form). A reading of VCON through the frequency therefore needs VDD held to about 1 mV for 0.5 % and the die's temperature known, or a reference ring of the same cells at a fixed VCON to divide by. The temperature drift (stretch row temperature_drift) is 5.6 to 12.3 %/C. The R2 of the VCON sweep falls under the specification's 0.98 at -20 C and at 85 C, so frequency_linearity is met at 27 C only, and when hot the tuning flattens near 0.8 VDD. No low-supply drift is printed, because at 0.9 V and -20 C the ring's period was over 8 s at tt with the sizes before the sizing loop, and the new sizes run 1.74 times slower at 0.9 V and 27 C (2.006 Hz against 3.489 Hz).

![Frequency against supply at tt, ss and sf, and against temperature at the five corners](vco_supply.png)

### Current by phase

The phases bench also runs at tt, ss and sf only.

| Stage 1 / 2 / 3 (nA) | tt | ss | sf |
|---|---|---|---|
| Timing, average at 1.8 V | 0.0153 / 0.0151 / 0.0147 | 0.0156 / 0.0155 / 0.0149 | 0.0271 / 0.0268 / 0.0264 |
| Timing, peak at 1.8 V | 0.0422 / 0.0451 / 0.0447 | 0.0436 / 0.0472 / 0.0468 | 0.0816 / 0.0918 / 0.0912 |
| Reset, average at 1.8 V | 0.0252 / 0.0241 / 0.0243 | 0.0258 / 0.0246 / 0.0249 | 0.0467 / 0.0449 / 0.0448 |
| Reset, peak at 1.8 V | 0.0659 / 0.0718 / 0.0666 | 0.0660 / 0.0724 / 0.0671 | 0.1330 / 0.1447 / 0.1334 |
| Edges, average at 1.8 V | 0.0395 / 0.0316 / 0.0309 | 0.0391 / 0.0321 / 0.0315 | 0.0772 / 0.0627 / 0.0619 |
| Edges, peak at 1.8 V | 0.0672 / 0.0493 / 0.0460 | 0.0619 / 0.0493 / 0.0472 | 0.1366 / 0.1006 / 0.0931 |
| Timing, average at 0.9 V | 0.0024 / 0.0024 / 0.0024 | 0.0015 / 0.0015 / 0.0015 | 0.0075 / 0.0075 / 0.0075 |
| Reset, average at 0.9 V | 0.0049 / 0.0048 / 0.0047 | 0.0030 / 0.0029 / 0.0029 | 0.0175 / 0.0170 / 0.0168 |
| Edges, average at 0.9 V | 0.0071 / 0.0065 / 0.0066 | 0.0043 / 0.0040 / 0.0040 | 0.0243 / 0.0237 / 0.0239 |

Every figure is the whole block's current from VDD in the stage's window. The reset draws 1.6 to 1.7 times the timing phase's average at 1.8 V and 2.0 to 2.4 times at 0.9 V. Each reset's peak lies above the edge peak of the stage before it, so it comes after that stage's output has fallen under 10 % of VDD. At commit e4973ba, when the bench still ran at ff, stage 1's edge and stage 2's reset shared one peak there (0.0813 nA). The highest, 0.145 nA in stage 2's reset at sf, is the current from VDD alone, while the sweep's peak at the same VCON (0.163 nA) adds VCON's current. Every phase stays far under the 50 nA of peak_supply_current.

In the same run's mc bench, whose log in each sample's folder gives its frequency, the 40 mismatch samples at tt ran from 2.221 to 5.275 Hz, with a sigma of 0.593 Hz about 3.119 Hz. The slowest sample's period is 1.43 times the nominal one, inside the 2.3 times that its stop time allows. The spread has grown from 0.1146 with the sizes before the sizing loop, which shortened the sink and the bias's diodes from 2 um to 1 um (`doc/sizing.md`).

With the sizes before the sizing loop, frequency_linearity missed at ff (0.9784 in the run of commit 9ab96d3), because the reset of N1 also runs through C1 and bends the curve at high VCON (design review case 31). The sizing loop (`doc/sizing.md`) raised it, and the row is now met on the schematic at every corner at 27 C, from 0.98961 at ss to 0.99220 at tt (0.99028 at ff). It stays open in `signoff/pending` only because the block has no layout, and it will be judged on the extracted block once the block is drawn. low_supply_linearity misses at every corner but fs (0.9803), from 0.9619 at sf to 0.9746 at ff, where before the loop it missed at sf only. It is a stretch row that gates nothing.

![Frequency against VCON at the five corners](vco.png)

`make plots` draws the picture from the same run's `spec/values.csv`, through the project's stretch rows `tuning_curve` and `low_supply_tuning_curve`, which record the sweep's frequency at every point.

## Fixed points over the supply

`make fixed-points` runs the search and the starts of the startup bench at every corner in 0.1 V steps of VDD, from the lowest supply at which a stage's output switches up to 1.98 V, and writes the table below. With the sizing loop's sizes the lowest switching supply is 0.3 V at tt and ss, 0.35 V at ff, 0.2 V at fs and 0.45 V at sf. The table comes from its run of 2026-12-26 on commit 2f97ff7 (the make target's command with `taskset -c 3-7`, so 4 workers), which took 108.7 minutes beside the stand-in runs above. That commit's search ran Sparse alone and had no merge, which changes nothing on the schematic. No search there failed on stepping, so the later KLU fallback would not have run.

Of the 90 steps, 89 searched clean. They gave 402 candidates, of which validation passed 14, and the ring was started from every one of them. 388 starts oscillated with at least 5 whole periods in the counting window. Below 1.7 V no step but tt at 0.3 V validates a point, because the stages switch inside their hysteresis, and only the refused fold points were started there. Three steps are not clean:

- sf at 1.2 V: the search failed, because its first candidate's crossing left the fine windows of +/- 10 mV around the coarse crossing. No start ran, so the step shows nothing about a rest state.
- ff at 0.35 V and 0.4 V: all 9 starts oscillated (periods of 115.6 to 119.3 ms), but each count was refused because tmax was over 0.3 % of the period. Below the hand model's lowest supply the ring ran up to 3.3 times faster than the extrapolated period, so the start's tmax is now cut by a further factor of 2 there (commit e92ea4b), and the two steps were run again.
- tt at 0.3 V: the search validated 4 fixed points, with every stage's output low or one of the three high, and the ring started from each of them, and from the refused candidate, counted no period in 13.4 s. The ring can rest there.

`python -m abbmatchcells.bench.startup --steps --at ff:0.35 ff:0.4 sf:1.2` ran the three steps again at commit e92ea4b, with the search's KLU fallback and the cut tmax, and took 8.1 minutes on 4 cores. Both ff steps now count their periods, and sf at 1.2 V fails its search in the same way.

| Corner | VDD (V) | Candidates | Validated | Whole periods after each start | Search |
|---|---|---|---|---|---|
| ff | 0.35 | 1 | 0 | rejected point 1: 42 | clean |
| ff | 0.4 | 8 | 0 | rejected point 1: 44; rejected point 2: 43; rejected point 3: 44; rejected point 4: 43; rejected point 5: 44; rejected point 6: 43; rejected point 7: 44; rejected point 8: 44 | clean |
| sf | 1.2 | | | | failed: candidate 1 (up/up/up): the crossing left the fine windows |

The rest state at tt and 0.3 V sits at the lowest supply at which the stages switch, and it does not survive a rising supply. In a one-off run of the startup deck on the schematic (2026-12-26, code of e92ea4b), started from each of the 4 validated points at 0.3 V with VDD ramped to 0.5 V over 10 s, the ring left every point within 0.19 to 0.43 s, at 0.304 to 0.309 V, and ran at 245.272 ms at 0.5 V. Apart from sf at 1.2 V, which was not searched, the ring left every point that was started at every step from 0.35 V up.

<!-- fixed-point table: written by make fixed-points (python -m abbmatchcells.bench.startup --steps) -->
| Corner | VDD (V) | Candidates | Validated | Whole periods after each start | Search |
|---|---|---|---|---|---|
| tt | 0.3 | 5 | 4 | rejected point 1: 0; fixed point 2: 0; fixed point 3: 0; fixed point 4: 0; fixed point 5: 0 | clean |
| tt | 0.4 | 8 | 0 | rejected point 1: 59; rejected point 2: 59; rejected point 3: 59; rejected point 4: 59; rejected point 5: 58; rejected point 6: 58; rejected point 7: 59; rejected point 8: 59 | clean |
| tt | 0.5 | 8 | 0 | rejected point 1: 48; rejected point 2: 47; rejected point 3: 48; rejected point 4: 48; rejected point 5: 48; rejected point 6: 48; rejected point 7: 47; rejected point 8: 48 | clean |
| tt | 0.6 | 8 | 0 | rejected point 1: 38; rejected point 2: 38; rejected point 3: 38; rejected point 4: 37; rejected point 5: 38; rejected point 6: 38; rejected point 7: 38; rejected point 8: 38 | clean |
| tt | 0.7 | 8 | 0 | rejected point 1: 29; rejected point 2: 29; rejected point 3: 30; rejected point 4: 30; rejected point 5: 30; rejected point 6: 29; rejected point 7: 29; rejected point 8: 30 | clean |
| tt | 0.8 | 8 | 0 | rejected point 1: 23; rejected point 2: 23; rejected point 3: 23; rejected point 4: 23; rejected point 5: 22; rejected point 6: 23; rejected point 7: 22; rejected point 8: 23 | clean |
| tt | 0.9 | 8 | 0 | rejected point 1: 5; rejected point 2: 5; rejected point 3: 6; rejected point 4: 6; rejected point 5: 5; rejected point 6: 5; rejected point 7: 5; rejected point 8: 5 | clean |
| tt | 1 | 8 | 0 | rejected point 1: 15; rejected point 2: 15; rejected point 3: 14; rejected point 4: 15; rejected point 5: 15; rejected point 6: 15; rejected point 7: 15; rejected point 8: 15 | clean |
| tt | 1.1 | 8 | 0 | rejected point 1: 12; rejected point 2: 13; rejected point 3: 12; rejected point 4: 12; rejected point 5: 12; rejected point 6: 13; rejected point 7: 12; rejected point 8: 12 | clean |
| tt | 1.2 | 8 | 0 | rejected point 1: 11; rejected point 2: 10; rejected point 3: 11; rejected point 4: 10; rejected point 5: 11; rejected point 6: 10; rejected point 7: 11; rejected point 8: 11 | clean |
| tt | 1.3 | 8 | 0 | rejected point 1: 9; rejected point 2: 9; rejected point 3: 9; rejected point 4: 9; rejected point 5: 9; rejected point 6: 9; rejected point 7: 9; rejected point 8: 9 | clean |
| tt | 1.4 | 8 | 0 | rejected point 1: 8; rejected point 2: 9; rejected point 3: 8; rejected point 4: 8; rejected point 5: 8; rejected point 6: 9; rejected point 7: 8; rejected point 8: 8 | clean |
| tt | 1.5 | 1 | 0 | rejected point 1: 8 | clean |
| tt | 1.6 | 1 | 0 | rejected point 1: 9 | clean |
| tt | 1.7 | 1 | 0 | rejected point 1: 12 | clean |
| tt | 1.8 | 1 | 0 | rejected point 1: 5 | clean |
| tt | 1.9 | 1 | 1 | fixed point 1: 24 | clean |
| tt | 1.98 | 1 | 1 | fixed point 1: 33 | clean |
| ff | 0.35 | 1 | 0 | rejected point 1: failed | clean |
| ff | 0.4 | 8 | 0 | rejected point 1: failed; rejected point 2: failed; rejected point 3: failed; rejected point 4: failed; rejected point 5: failed; rejected point 6: failed; rejected point 7: failed; rejected point 8: failed | clean |
| ff | 0.5 | 8 | 0 | rejected point 1: 38; rejected point 2: 37; rejected point 3: 38; rejected point 4: 38; rejected point 5: 38; rejected point 6: 38; rejected point 7: 38; rejected point 8: 38 | clean |
| ff | 0.6 | 8 | 0 | rejected point 1: 31; rejected point 2: 32; rejected point 3: 31; rejected point 4: 31; rejected point 5: 32; rejected point 6: 31; rejected point 7: 32; rejected point 8: 31 | clean |
| ff | 0.7 | 8 | 0 | rejected point 1: 26; rejected point 2: 26; rejected point 3: 26; rejected point 4: 27; rejected point 5: 26; rejected point 6: 26; rejected point 7: 26; rejected point 8: 27 | clean |
| ff | 0.8 | 8 | 0 | rejected point 1: 22; rejected point 2: 21; rejected point 3: 21; rejected point 4: 21; rejected point 5: 22; rejected point 6: 21; rejected point 7: 22; rejected point 8: 21 | clean |
| ff | 0.9 | 8 | 0 | rejected point 1: 5; rejected point 2: 5; rejected point 3: 6; rejected point 4: 6; rejected point 5: 5; rejected point 6: 5; rejected point 7: 5; rejected point 8: 5 | clean |
| ff | 1 | 8 | 0 | rejected point 1: 16; rejected point 2: 16; rejected point 3: 15; rejected point 4: 16; rejected point 5: 15; rejected point 6: 16; rejected point 7: 15; rejected point 8: 16 | clean |
| ff | 1.1 | 8 | 0 | rejected point 1: 14; rejected point 2: 14; rejected point 3: 14; rejected point 4: 13; rejected point 5: 14; rejected point 6: 14; rejected point 7: 14; rejected point 8: 14 | clean |
| ff | 1.2 | 1 | 0 | rejected point 1: 12 | clean |
| ff | 1.3 | 1 | 0 | rejected point 1: 12 | clean |
| ff | 1.4 | 8 | 0 | rejected point 1: 11; rejected point 2: 11; rejected point 3: 10; rejected point 4: 10; rejected point 5: 11; rejected point 6: 11; rejected point 7: 11; rejected point 8: 11 | clean |
| ff | 1.5 | 8 | 0 | rejected point 1: 11; rejected point 2: 11; rejected point 3: 10; rejected point 4: 10; rejected point 5: 11; rejected point 6: 11; rejected point 7: 11; rejected point 8: 11 | clean |
| ff | 1.6 | 1 | 0 | rejected point 1: 12 | clean |
| ff | 1.7 | 8 | 0 | rejected point 1: 13; rejected point 2: 13; rejected point 3: 14; rejected point 4: 14; rejected point 5: 13; rejected point 6: 13; rejected point 7: 13; rejected point 8: 13 | clean |
| ff | 1.8 | 8 | 0 | rejected point 1: 5; rejected point 2: 5; rejected point 3: 5; rejected point 4: 5; rejected point 5: 5; rejected point 6: 5; rejected point 7: 5; rejected point 8: 5 | clean |
| ff | 1.9 | 1 | 0 | rejected point 1: 23 | clean |
| ff | 1.98 | 1 | 1 | fixed point 1: 32 | clean |
| ss | 0.3 | 8 | 0 | rejected point 1: 58; rejected point 2: 59; rejected point 3: 58; rejected point 4: 58; rejected point 5: 58; rejected point 6: 58; rejected point 7: 58; rejected point 8: 58 | clean |
| ss | 0.4 | 1 | 0 | rejected point 1: 80 | clean |
| ss | 0.5 | 8 | 0 | rejected point 1: 61; rejected point 2: 61; rejected point 3: 61; rejected point 4: 61; rejected point 5: 61; rejected point 6: 61; rejected point 7: 61; rejected point 8: 61 | clean |
| ss | 0.6 | 8 | 0 | rejected point 1: 46; rejected point 2: 46; rejected point 3: 45; rejected point 4: 46; rejected point 5: 46; rejected point 6: 45; rejected point 7: 46; rejected point 8: 46 | clean |
| ss | 0.7 | 8 | 0 | rejected point 1: 33; rejected point 2: 33; rejected point 3: 34; rejected point 4: 34; rejected point 5: 33; rejected point 6: 33; rejected point 7: 33; rejected point 8: 34 | clean |
| ss | 0.8 | 8 | 0 | rejected point 1: 24; rejected point 2: 24; rejected point 3: 24; rejected point 4: 24; rejected point 5: 25; rejected point 6: 24; rejected point 7: 24; rejected point 8: 24 | clean |
| ss | 0.9 | 8 | 0 | rejected point 1: 5; rejected point 2: 5; rejected point 3: 6; rejected point 4: 6; rejected point 5: 5; rejected point 6: 5; rejected point 7: 5; rejected point 8: 5 | clean |
| ss | 1 | 8 | 0 | rejected point 1: 14; rejected point 2: 14; rejected point 3: 14; rejected point 4: 14; rejected point 5: 14; rejected point 6: 14; rejected point 7: 14; rejected point 8: 14 | clean |
| ss | 1.1 | 8 | 0 | rejected point 1: 11; rejected point 2: 11; rejected point 3: 11; rejected point 4: 11; rejected point 5: 11; rejected point 6: 11; rejected point 7: 11; rejected point 8: 11 | clean |
| ss | 1.2 | 8 | 0 | rejected point 1: 8; rejected point 2: 8; rejected point 3: 9; rejected point 4: 9; rejected point 5: 9; rejected point 6: 9; rejected point 7: 8; rejected point 8: 9 | clean |
| ss | 1.3 | 2 | 0 | rejected point 1: 8; rejected point 2: 8 | clean |
| ss | 1.4 | 1 | 0 | rejected point 1: 6 | clean |
| ss | 1.5 | 1 | 0 | rejected point 1: 7 | clean |
| ss | 1.6 | 1 | 0 | rejected point 1: 8 | clean |
| ss | 1.7 | 1 | 0 | rejected point 1: 12 | clean |
| ss | 1.8 | 1 | 1 | fixed point 1: 5 | clean |
| ss | 1.9 | 1 | 1 | fixed point 1: 24 | clean |
| ss | 1.98 | 1 | 1 | fixed point 1: 32 | clean |
| fs | 0.2 | 8 | 0 | rejected point 1: 133; rejected point 2: 133; rejected point 3: 133; rejected point 4: 133; rejected point 5: 133; rejected point 6: 133; rejected point 7: 133; rejected point 8: 133 | clean |
| fs | 0.3 | 1 | 0 | rejected point 1: 183 | clean |
| fs | 0.4 | 1 | 0 | rejected point 1: 127 | clean |
| fs | 0.5 | 1 | 0 | rejected point 1: 85 | clean |
| fs | 0.6 | 1 | 0 | rejected point 1: 55 | clean |
| fs | 0.7 | 1 | 0 | rejected point 1: 35 | clean |
| fs | 0.8 | 1 | 0 | rejected point 1: 24 | clean |
| fs | 0.9 | 1 | 0 | rejected point 1: 5 | clean |
| fs | 1 | 1 | 0 | rejected point 1: 13 | clean |
| fs | 1.1 | 1 | 0 | rejected point 1: 10 | clean |
| fs | 1.2 | 1 | 0 | rejected point 1: 8 | clean |
| fs | 1.3 | 1 | 0 | rejected point 1: 6 | clean |
| fs | 1.4 | 1 | 0 | rejected point 1: 6 | clean |
| fs | 1.5 | 1 | 0 | rejected point 1: 7 | clean |
| fs | 1.6 | 1 | 0 | rejected point 1: 8 | clean |
| fs | 1.7 | 1 | 1 | fixed point 1: 12 | clean |
| fs | 1.8 | 1 | 1 | fixed point 1: 5 | clean |
| fs | 1.9 | 1 | 1 | fixed point 1: 23 | clean |
| fs | 1.98 | 1 | 1 | fixed point 1: 31 | clean |
| sf | 0.45 | 1 | 0 | rejected point 1: 25 | clean |
| sf | 0.5 | 8 | 0 | rejected point 1: 27; rejected point 2: 27; rejected point 3: 27; rejected point 4: 27; rejected point 5: 27; rejected point 6: 27; rejected point 7: 27; rejected point 8: 27 | clean |
| sf | 0.6 | 8 | 0 | rejected point 1: 25; rejected point 2: 25; rejected point 3: 26; rejected point 4: 25; rejected point 5: 25; rejected point 6: 25; rejected point 7: 26; rejected point 8: 25 | clean |
| sf | 0.7 | 8 | 0 | rejected point 1: 23; rejected point 2: 23; rejected point 3: 23; rejected point 4: 23; rejected point 5: 23; rejected point 6: 23; rejected point 7: 23; rejected point 8: 22 | clean |
| sf | 0.8 | 8 | 0 | rejected point 1: 21; rejected point 2: 21; rejected point 3: 21; rejected point 4: 21; rejected point 5: 21; rejected point 6: 21; rejected point 7: 21; rejected point 8: 21 | clean |
| sf | 0.9 | 8 | 0 | rejected point 1: 5; rejected point 2: 5; rejected point 3: 6; rejected point 4: 6; rejected point 5: 5; rejected point 6: 5; rejected point 7: 5; rejected point 8: 6 | clean |
| sf | 1 | 8 | 0 | rejected point 1: 16; rejected point 2: 16; rejected point 3: 17; rejected point 4: 17; rejected point 5: 16; rejected point 6: 16; rejected point 7: 16; rejected point 8: 16 | clean |
| sf | 1.1 | 8 | 0 | rejected point 1: 15; rejected point 2: 15; rejected point 3: 15; rejected point 4: 15; rejected point 5: 15; rejected point 6: 15; rejected point 7: 15; rejected point 8: 15 | clean |
| sf | 1.2 | | | | failed: candidate 1 (up/up/up): the crossing left the fine windows |
| sf | 1.3 | 8 | 0 | rejected point 1: 13; rejected point 2: 13; rejected point 3: 13; rejected point 4: 13; rejected point 5: 13; rejected point 6: 13; rejected point 7: 13; rejected point 8: 13 | clean |
| sf | 1.4 | 8 | 0 | rejected point 1: 12; rejected point 2: 13; rejected point 3: 12; rejected point 4: 13; rejected point 5: 12; rejected point 6: 13; rejected point 7: 12; rejected point 8: 12 | clean |
| sf | 1.5 | 8 | 0 | rejected point 1: 12; rejected point 2: 13; rejected point 3: 12; rejected point 4: 12; rejected point 5: 12; rejected point 6: 13; rejected point 7: 12; rejected point 8: 12 | clean |
| sf | 1.6 | 8 | 0 | rejected point 1: 12; rejected point 2: 12; rejected point 3: 13; rejected point 4: 13; rejected point 5: 13; rejected point 6: 12; rejected point 7: 13; rejected point 8: 12 | clean |
| sf | 1.7 | 1 | 0 | rejected point 1: 14 | clean |
| sf | 1.8 | 1 | 0 | rejected point 1: 5 | clean |
| sf | 1.9 | 1 | 0 | rejected point 1: 23 | clean |
| sf | 1.98 | 1 | 0 | rejected point 1: 30 | clean |
<!-- fixed-point table: written by make fixed-points (python -m abbmatchcells.bench.startup --steps) -->

## Checks of the benches

`tests/test_vco_bench.py` runs the mismatch bench's deck at tt, VCON 0.5 VDD, without mismatch, in CI, and reads from ngspice's log that the run used KLU. These figures come from one run of that file with `tests/test_sim_settings.py` (`pytest -q -s`, 38 s beside a sign-off run) at commit 8701555, the first commit at which the deck runs with KLU. At commit 5ce65fc, with Sparse, the periods were 314.518 to 314.524 ms.

| Check | Limit | Result |
|---|---|---|
| Consecutive periods, the settling one included | agree within 0.5 % | 314.507, 314.500, 314.509 ms |
| tmax halved (822.22 us to 411.11 us) | moves the period by less than 2 % | 314.505 to 314.564 ms, 0.019 % |
| reltol halved (1e-3 to 5e-4) | moves the period by less than 1 % | 314.505 to 314.392 ms, 0.036 % |
| Period against the ring of three stages from rest (`benches/ring.sp`, no buffer or switch) | within 3 % | 314.505 against 313.544 ms, 0.31 % longer |
| Supply current against the same ring | within 10 % | 0.01557 against 0.01520 nA |

The ring from rest has no output buffer on its first stage's output, which accounts for its slightly shorter period. The same file checks the bench's arithmetic on figures written in the test: the line fit worked by hand, rising and falling tuning curves, R2 and gain just either side of their limits, a missing or repeated VCON point, a non-numeric frequency, a missing edge, outputs out of order, periods just inside and just outside 0.5 %, and tmax just either side of 0.3 % of the period.

## Simulation time

Every transient that the project writes runs with ngspice's KLU matrix solver, and every DC sweep or operating point without a transient runs with Sparse. `abbmatchcells.spice.solver` picks the solver from what ngspice will read: the deck and every project file that it includes, found as ngspice 45 finds an include (from the run's folder first, then beside the including file). The kit's model files are only checked to exist, and an include that is not there fails the run before ngspice starts. `spice.run` writes the solver as `.option klu` or `.option sparse` after the title line, a deck or included file that names a solver of its own is refused, and a run fails unless ngspice's log names the chosen solver. Before commit 8701555 the solver was picked from the deck's own text alone, so the sweep, mc, supply and temperature benches, whose transient is in the included `benches/vco_points.inc`, ran with Sparse (design review case 66). After `make signoff` at commit 8701555 (8 cores), the log of every one of the 81 transient runs under `build/signoff` named KLU (sweep 10, mc 40, supply 3, temp 5, phases 6, startup starts 17), and the 34 sweeps of the startup bench's fixed-point search named Sparse. The count was made by a one-off script that reads each run's deck with `spice.included` and its log with `spice.SOLVER_USED`. The fixed-point search runs Sparse first and KLU only on a sweep deck that Sparse leaves with a point unsolved, because KLU is no faster on the schematic. In a one-off comparison of the search on the schematic at the ten conditions of the start-up studies (8 cores, 2026-12-26, commit de0b915), KLU took 0.24 to 3.0 times Sparse's CPU at 0.9 V (137 against 575 s at sf, 78 against 26 s at fs), and at 1.8 V its coarse sweeps fell back to source stepping at most points and had each used over 6 minutes of CPU, without finishing, when the comparison was stopped. Sparse's whole search took 29 to 248 s at 1.8 V. `spice.run` starts at most one ngspice process for each core that the process may use, however many threads ask, and writes each run's CPU seconds into `NAME.cpu` beside its log.

### The extracted stand-in

Until the block is drawn, `make vco-standin` writes `build/standin/vco.spice`. It holds the `vco` subcircuit of `cells/vco.spice` with the `delay_stage` and `delay_bias` that `signoff extract` writes from their layouts (parasitics rc) in place of their schematics. The output buffer, the switch and the wiring between the cells stay as drawn in the schematic. The file is extraction output and is never committed. `make test` builds it first, because `tests/test_solver.py` runs on it. From commit 30dcc44 on it holds the compact stage (Delay element document, Layout), and the stand-in figures of this document that name an earlier commit come from the first drawing.

These figures come from `python -m abbmatchcells.bench.standin sweep --corners tt ff ss fs sf` (2 min 48 s on cores 0 to 3) and `python -m abbmatchcells.bench.standin mc --samples 40` (3 min 16 s on cores 4 to 7, beside it), both at commit 8701555, which run the benches outside signoff on both netlists with the same code and settings, every transient with KLU. R2's change is a difference and the others are in percent.

| Corner | R2 schematic | R2 stand-in | Change | Gain schematic (%/V) | Gain stand-in (%/V) | Change (%) | Highest current schematic (nA) | Highest current stand-in (nA) | Change (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9922 | 0.9929 | +0.0007 | 58.73 | 49.95 | -15.0 | 0.0164 | 0.0165 | +0.4 |
| ff | 0.9903 | 0.9882 | -0.0021 | 55.84 | 47.32 | -15.3 | 0.0183 | 0.0183 | +0.0 |
| ss | 0.9896 | 0.9934 | +0.0038 | 61.61 | 52.61 | -14.6 | 0.0169 | 0.0169 | +0.2 |
| fs | 0.9914 | 0.9935 | +0.0021 | 61.06 | 51.85 | -15.1 | 0.0117 | 0.0117 | +0.2 |
| sf | 0.9920 | 0.9922 | +0.0002 | 57.95 | 49.36 | -14.8 | 0.0300 | 0.0302 | +0.7 |

| Mismatch at tt, seeds 1 to 40 | Schematic | Stand-in | Change (%) |
|---|---|---|---|
| Mean frequency (Hz) | 3.1185 | 2.6376 | -15.4 |
| Spread, sample sigma (N - 1) over mean | 0.1902 | 0.1936 | +1.8 |

The same commands ran with Sparse before commit 8701555: the sweep with main at commit f03943e and the mismatch run with main at 21ff146, the runner taken from the working tree that was committed in 8f60684. Against them, KLU left every R2 and every highest current the same to the four places printed, on both netlists, and moved the stand-in's gain by at most 0.01 %/V (49.96 to 49.95 at tt, 47.33 to 47.32 at ff, 51.86 to 51.85 at fs) and the schematic's not at all. The stand-in's mean frequency moved from 2.6381 to 2.6376 Hz and neither spread moved. The stand-in's sweep took 77.5 to 91.3 s of CPU a corner and a mismatch sample 15.2 s on average, against 175.2 s a sweep in the counted budget of commit f03943e (on busy cores) and 29.3 s a sample in the 40-sample run of commit 21ff146, both with Sparse. The schematic took 21.0 to 25.5 s a sweep and 3.8 s a sample.

The wiring capacitance of the extracted stage adds to N1, so the ring runs about 15 % slower at every corner and the gain falls by the same share, still more than three times the limit. R2, the supply current and the spread barely move.

With the compact stage of commit 30dcc44 (Delay element document, Layout), the same sweep command at commit b18f790 (2 min 27 s on cores 2 to 4, beside a CI run on cores 0 and 1) gave the table below. The stand-in took 59.5 to 61.6 s of CPU a sweep.

| Corner | R2 schematic | R2 stand-in | Change | Gain schematic (%/V) | Gain stand-in (%/V) | Change (%) | Highest current schematic (nA) | Highest current stand-in (nA) | Change (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9922 | 0.9932 | +0.0010 | 58.73 | 50.42 | -14.2 | 0.0164 | 0.0165 | +0.3 |
| ff | 0.9903 | 0.9887 | -0.0016 | 55.84 | 47.79 | -14.4 | 0.0183 | 0.0183 | -0.0 |
| ss | 0.9896 | 0.9933 | +0.0037 | 61.61 | 53.05 | -13.9 | 0.0169 | 0.0169 | +0.2 |
| fs | 0.9914 | 0.9936 | +0.0022 | 61.06 | 52.33 | -14.3 | 0.0117 | 0.0117 | +0.2 |
| sf | 0.9920 | 0.9925 | +0.0005 | 57.95 | 49.83 | -14.0 | 0.0300 | 0.0301 | +0.6 |

The compact stage's least R2 on the stand-in is 0.9887 at ff, against 0.9882 with the first drawing, and its gain is about 0.5 %/V higher at every corner.

The mismatch command gave a spread of 0.2306 on the compact stand-in over its 40 samples (3 min 43 s on cores 5 to 7), against 0.1936 with the first drawing and 0.1902 on the schematic. The extracted netlists of both drawings hold the same 43 devices of the same sizes, but in another order, so each seed's draws fall on other devices and the two stand-ins are in effect two samples. To tell a change of the circuit from the sampling, both stand-ins ran 120 samples, the first drawing's from a worktree at commit 7b8400f (cores 2 to 4, 13 min 20 s) and the compact one at commit b18f790 (cores 5 to 7, 11 min 43 s), at the same time.

| Mismatch at tt, seeds 1 to 120 | Schematic | Stand-in, first drawing | Stand-in, compact stage |
|---|---|---|---|
| Mean frequency (Hz) | 3.0796 | 2.7663 | 2.8571 |
| Spread, sample sigma (N - 1) over mean | 0.2042 | 0.2209 | 0.2530 |

Each sample's frequency was also taken from the edges in its run's log, two periods after one settling period, by a one-off script outside the repository. It gave the same three spreads to the four places printed, and a skew of +0.81 for the compact stand-in, +0.64 for the schematic and +0.35 for the first drawing's, so the spread comes from a long upper tail (the fastest sample lies 3.3 sigma above the mean on the compact stand-in). Split into seeds 1 to 40, 41 to 80 and 81 to 120, the spread was 0.2306, 0.2429 and 0.2805 on the compact stand-in, 0.1936, 0.2053 and 0.2539 on the first drawing's, and 0.1902, 0.2140 and 0.2125 on the schematic. A set of 40 samples thus gives the spread only to within about a fifth, and the compact stand-in's 120 samples lie over the frequency_spread limit of 0.25, which signoff judges on one fixed set of 40. The row is at risk on the extracted block whichever drawing is used, and the difference between the two drawings has not been shown to be more than sampling (design review case 75).

### Start-up on the stand-in

`python -m abbmatchcells.bench.standin search` runs the fixed-point search at the five corners at 1.8 V and 0.9 V on the schematic and on the merged stand-in, each with the search's own solver, and on the merged stand-in once more with KLU forced. The candidates of two searches are paired nearest first where every input lies within 20 mV, and every candidate found a partner in every row. The table comes from that command run on 2026-12-26 from the working tree that was committed in 53112ae and 994706f, on 3 cores beside `make fixed-points` on the other five. In that run the search's own solver was Sparse with no fallback, and it failed at ss, where gmin, true gmin and source stepping all failed at the first point of the stand-in's coarse down sweep (IN at VDD). The ss row is therefore from `... search --conditions ss` with the code of commit 994706f, which has the KLU fallback, and KLU solved that sweep.

| Condition | Candidates (schematic, stand-in, stand-in with KLU) | Validated | Stand-in against schematic (mV) | KLU against the search's own solver (mV) | CPU (s), schematic, stand-in, KLU |
|---|---|---|---|---|---|
| tt, 1.8 V | 1, 1, 1 | 0, 0, 0 | 0.4960 | 0.4959 | 39, 51, 35 |
| ff, 1.8 V | 8, 8, 8 | 0, 0, 0 | 0.0017 | 0.0005 | 345, 460, 329 |
| ss, 1.8 V | 1, 1, 1 | 1, 1, 1 | 0.0003 | 0.0000 | 62, 105, 44 |
| fs, 1.8 V | 1, 1, 1 | 1, 1, 1 | 0.0003 | 0.0000 | 55, 42, 35 |
| sf, 1.8 V | 1, 1, 1 | 0, 0, 0 | 0.0000 | 0.0000 | 40, 33, 23 |
| tt, 0.9 V | 8, 8, 8 | 0, 0, 0 | 0.0039 | 0.0003 | 180, 164, 156 |
| ff, 0.9 V | 8, 8, 8 | 0, 0, 0 | 0.0011 | 0.0000 | 175, 175, 152 |
| ss, 0.9 V | 8, 8, 8 | 0, 0, 0 | 0.5000 | 0.0001 | 188, 180, 161 |
| fs, 0.9 V | 1, 1, 1 | 0, 0, 0 | 0.5036 | 0.0000 | 32, 32, 23 |
| sf, 0.9 V | 8, 8, 8 | 0, 0, 0 | 6.6067 | 0.0001 | 743, 147, 139 |

Where the search validates its point (ss and fs at 1.8 V), the stand-in's point lies 0.3 uV from the schematic's, and KLU's on the stand-in within 0.1 uV of Sparse's. Everywhere else every candidate is a refused fold point, where the composed curves cross on the jump of a stage's curve. Its place along the jump is only fixed to a step of the fine sweep, so it moved by one step (0.5 mV) between the netlists at tt, ss at 0.9 V and fs at 0.9 V. At sf and 0.9 V the stage's hysteresis spans 0.4981 to 0.5047 V, and the schematic's and the stand-in's candidates lie on different edges of it, 6.6 mV apart, which misses the 1 mV that the comparison asks for. The solver, not the netlist, moves them: the same search on the schematic with KLU forced, in a one-off run on 4 cores with the code of de0b915, put every candidate where the stand-in's lie (0.504598 V on every input for up/up/up, against 0.498101, 0.504601 and 0.498105 V with Sparse). No candidate there is a fixed point, and the startup bench starts every one of them. KLU and Sparse on the stand-in agree within 0.5 mV at every condition, and KLU took 5 to 31 % less CPU everywhere but ss, where the stand-in's own search ran its coarse down sweep twice.

`python -m abbmatchcells.bench.standin startup` runs the startup bench's command as signoff would (`python -m abbmatchcells.bench.startup` with the `SIGNOFF_` variables set), once for each corner on the stand-in, all five at once. signoff itself does not run it, because signoff runs the bench on the `vco` cell and its own extraction, and the block has no layout yet. The runner writes the header with `abbmatchcells.spice.header`, not signoff's. The table comes from its run on 2 cores (`taskset -c 1,2`) with the code of commit bb98af0, which examines the search's candidates side by side on the cores that the run may use, and every case is a start that counted its periods.

| Corner | Candidates | Cases started | Least whole periods | Minutes | Bench's minutes | CPU minutes, search and starts |
|---|---|---|---|---|---|---|
| tt | 1 | 2 | 4 | 7.5 | 15 | 0.9 and 2.1 |
| ff | 8 | 9 | 4 | 13.5 | 15 | 8.2 and 5.7 |
| ss | 1 | 2 | 4 | 8.3 | 15 | 1.8 and 1.5 |
| fs | 1 | 2 | 4 | 7.4 | 15 | 0.9 and 1.9 |
| sf | 1 | 2 | 4 | 6.8 | 15 | 0.6 and 2.1 |

The search validated a point at ss and fs and refused every candidate elsewhere, as on the schematic, and at ss its coarse down sweep ran again with KLU. ff is the slowest corner, at 90 % of the bench's minutes with all five corners on 2 cores and nothing else running, so the margin is thin once other benches share the cores.

The ring left every point that it was started from. Before commit bb98af0 the bench examined the candidates one at a time, and the same run took 15.8 minutes at ff, over the bench's 15, with 13.5 minutes of CPU (search 476 s, nine starts 335 s). At ff alone on 2 cores the bench with the candidates side by side took 7.0 minutes and 12.0 minutes of CPU (`... startup --corners ff`).

### Levers

Each lever was taken in turn on the mismatch bench's deck at ff and VCON 0.5 VDD, and measured against the period that it moves. The halving tests and the next cut are set against the committed settings. The rows before the committed one force their solver. The committed row and those after it take the solver that `spice.solver` picks for the deck, as the benches do, and `tests/test_cost.py::test_committed_lever_takes_the_benches_own_solver` checks that it picks KLU, the solver that the rows before force. The table comes from `python -m abbmatchcells.bench.cost --netlist NETLIST --levers ff` at commit 8701555, the stand-in and then the schematic, each with its eight runs side by side on 8 cores and nothing else running (1 min 59 s for both). Each run's log names the solver of its row.

| Setting | Schematic period (ms) | Change (%) | CPU (s) | Stand-in period (ms) | Change (%) | CPU (s) |
|---|---|---|---|---|---|---|
| before: Sparse, reltol 1e-4, tmax over 1.5, 3 measured | 284.313 | | 9.6 | 333.774 | | 116.3 |
| KLU | 284.314 | +0.000 | 9.7 | 333.761 | -0.004 | 33.7 |
| tmax over 1.15 | 284.313 | -0.000 | 8.3 | 333.763 | +0.000 | 36.8 |
| 2 measured periods | 284.314 | +0.000 | 7.7 | 333.764 | +0.000 | 25.8 |
| reltol 1e-3, as committed | 284.524 | +0.074 | 3.8 | 333.862 | +0.029 | 18.5 |
| tmax halved | 284.552 | +0.010 | 5.7 | 333.923 | +0.018 | 19.8 |
| reltol halved | 284.429 | -0.033 | 6.2 | 333.830 | -0.010 | 18.2 |
| next cut: no settling period | 284.528 | +0.002 | 2.7 | 333.873 | +0.003 | 9.9 |

Every period is the same to the last place as in the run of the same command at commit f589b06, whose committed row forced KLU, so the committed row measures what the benches run. The CPU times are not the same: that run, on 8 busy cores, gave the stand-in 76.5 s before the levers and 11.2 s as committed, and one run's CPU varies by this much from run to run on this machine. KLU runs the stand-in 3.5 times faster and is no slower on the schematic. tmax is now 0.3 % of the model's period over 1.15, the largest that the plan's 0.3 % of the period allows with room for a ring 8.4 % faster than the model, but ngspice's own step control already held the step under it, so it saved nothing measurable. Two measured periods are the least that the settling check accepts. reltol 1e-3 cuts the CPU again. Its halving test moves the period by 0.033 % here and by 0.036 % on the ring at tt (`tests/test_sim_settings.py::test_reltol_on_the_ring_period`), under the 1 % that the setting needs. The halved tmax moves the period by 0.018 %, under the timestep limit of 2 %. In all, the mismatch sample at ff costs 6.3 times less CPU on the stand-in and the period moves by 0.026 %.

The same levers moved the schematic's rows little. Against the whole signoff run at commit 2451082, the spec group of `signoff run --only spec` at commit 21ff146 gave centre frequencies 0.06 to 0.09 % lower, R2 within 0.00015 at 1.8 V and 0.0007 at 0.9 V, gains up to 0.26 % higher, the same five whole start-up periods at every corner, and a spread of 0.19019 against 0.19017.

### Counted budget

The table counts the runs that a whole signoff run makes of each bench once the block is extracted, and gives the CPU of one run on each netlist from `python -m abbmatchcells.bench.cost --netlist NETLIST --samples 4` at commit 8701555, where every transient runs with KLU: the stand-in on cores 0 to 3 (6 min 28 s) and the schematic on cores 4 and 5 (3 min 48 s), side by side with the lever runs on cores 6 and 7. `tests/test_cost.py::test_committed_configuration_runs` holds the count to the configuration. The supply and phase benches run in short form at tt, ss and sf (the configuration gives the reason). The temperature bench keeps the five corners, because it also feeds the locked row temperature_drift. The last column gives the same count from the run at commit f03943e, which ran the sweep, mc, supply and temperature benches with Sparse (design review case 66) on 8 busy cores.

| Bench | Runs | CPU per run, schematic (s) | CPU per run, stand-in (s) | CPU in all, stand-in (min) | Before, with Sparse (min) |
|---|---|---|---|---|---|
| sweep at 1.8 V | 5 | 21.9 | 77.8 | 6.5 | 14.6 |
| sweep at 0.9 V | 5 | 19.4 | 58.0 | 4.8 | 11.2 |
| mc | 40 | 5.5 | 15.7 | 10.5 | 24.5 |
| startup, 17 starts | 5 | 19.3 | 158.7 | 13.2 | 13.2 |
| startup, fixed-point search | 5 | 73.8 | 149.8 | 12.5 | 12.5 |
| supply | 3 | 27.4 | 82.4 | 4.1 | 8.6 |
| temp | 5 | 10.7 | 42.6 | 3.6 | 7.6 |
| phases at 1.8 V | 3 | 3.5 | 14.3 | 0.7 | 0.7 |
| phases at 0.9 V | 3 | 2.7 | 8.4 | 0.4 | 0.5 |
| all | | | | 56.3 | 93.3 |

The startup rows are not from this run. The startup bench's starts already ran with KLU and its search runs Sparse by design, so they keep the figures measured before: on the schematic from the spec group at commit 21ff146, which started the ring 17 times over the five corners, and on the stand-in from the run of `python -m abbmatchcells.bench.standin startup` in the section above (commit bb98af0, all five corners on 2 cores), whose search ran on the merged stand-in. A start on the stand-in took 46.7 s on average and the search 749 s over the five corners, 494 s of them at ff. The ramp case that `cost` runs alone took 19.4 s a corner on the stand-in here. The spec group of `make signoff` at commit 8701555 on 8 cores gave the schematic's startup bench 10.0 minutes of CPU over the five corners, search and starts together (`python -m abbmatchcells.bench.cost` on its `spec` folder).

That is 56.3 minutes of CPU, which is 7.0 minutes on 8 cores, within the spec group's budget of 10, and 28.1 minutes on 2 cores, 3.1 minutes over its budget of 25. The startup bench now takes the most (25.7 minutes), then the two sweeps (11.3 between them) and mc (10.5). With pytest, the other checks and the planned fault `cap_gate_open`, which runs the sweep at the five corners on its own extracted block (6.5 minutes of CPU, 3.2 on 2 cores), the whole 2-core run comes to about 48 minutes (15.9 for pytest in the 2-core run of commit 9b1d3c2 below, about a minute for the installs, views, DRC, LVS and extraction, 28.1 for the spec group and 3.3 for the faults), within the 60 that CI allows. On 8 cores the same count gives about 13 minutes. The next cut is to measure from the first period after the start in step, with no settling period. The first period agreed with the next within 0.063 % over the 146 points of the spec group at commit 21ff146 and within 0.025 % over 260 points on the stand-in, against the 0.5 % that the settling check allows, and the cut saved 17 % of a mismatch sample's CPU on the stand-in at commit f589b06 and 46 % in the lever table above, which gives its size only roughly. It is not taken in this release.

### CI times

`.ci/run` on a clean clone with an empty HOME, the VCO still judged on its schematic:

| Commit | Cores | Whole run | pytest | spec group | drc | faults |
|---|---|---|---|---|---|---|
| 5ce65fc | 8 | 8 min 1 s | 212.6 s | 244 s | 25 s | 5 s |
| 5ce65fc | 2 (`taskset -c 0,1`) | 21 min 41 s | 779.3 s | 497 s | 6 s | 6 s |
| de0b915 | 8 | 9 min 20 s | 330.6 s | 194 s | 34 s | 7 s |
| de0b915 | 2 (`taskset -c 0,1`) | 26 min 59 s | 997.1 s | 583 s | 34 s | 7 s |
| 865e366 | 8 | 7 min 30 s | 242.9 s | 169 s | 7 s | 7 s |
| 9b1d3c2 | 2 (`taskset -c 0,1`) | 25 min 36 s | 952.6 s | 548 s | 28 s | 8 s |
| ec92805 | 8 | 7 min 50 s | 271.4 s | 164 s | 28 s | 6 s |

From commit 8701555 on, every transient runs with KLU (design review case 66). On the schematic that changes little: the spec group took 164 to 169 s on 8 cores and 548 s on 2 at the commits above, against 167 s and 574 s in the runs of commit 56fb702, whose sweep, mc, supply and temperature benches ran with Sparse (8 cores 7 min 38 s in all, with pytest 254.4 s; 2 cores 24 min 52 s, with pytest 879.6 s). pytest on 2 cores stays over its budget of 10 minutes, at 952.6 s. The commits between 56fb702 and 9b1d3c2 added 22 short tests (1246 passed against 1224), and the rest of the difference is the spread between runs on this machine, which the section on levers shows for single runs as well.

pytest is over its budgets at de0b915, 5 minutes on 8 cores and 10 on 2. A second run of the suite on the same clone with nothing else running took 300.1 s on 8 cores. Its long simulations start together on one session pool (`tests/conftest.py`) while the other tests run, with the tests' own short runs served first, and the start-up studies count three period bounds after each start, not the bench's four. In that second run the `.cpu` files gave 1662 s to the fixed-point search's own sweeps in the start-up studies and 262 s to their starts, and sf at 0.9 V alone took 670 s of search. The search has not grown. The same search at sf and 0.9 V on the schematic took 603 s of CPU with the code of commit 2f97ff7 and 629 s with the code of de0b915, side by side on 4 cores each. The machine itself ran slower than at 5ce65fc, where the same sweeps took 1204 s. The benches, whose decks did not change, also took about 40 % more CPU (sweep 4.4 against 3.1 minutes, mc 3.8 against 2.6, from `python -m abbmatchcells.bench.cost` on the 8-core run's `spec` folder). The spec group still ran faster, because the startup bench now examines its candidates side by side: the startup command at ff took 387.7 s of CPU in its longest run, and the spec group 22.0 minutes of CPU in all.

## Running the benches yourself

```
make sweep CORNER=ff        # signoff sim ... sweep --schematic --corner ff
make mc                     # the 40 mismatch samples at tt
```

Each run leaves its deck, its ngspice log and the script's log in `build/signoff/abbmatchcells.sim.BENCH/spec/BENCH/`, one folder for each corner or mismatch sample. From Python, `abbmatchcells.bench.vco.run_condition("sweep", "ss", "build/runs/mine")` runs a bench on the committed schematic at any condition of the hand model and returns each point's figures.
