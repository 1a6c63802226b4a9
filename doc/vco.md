# VCO

The VCO is a ring of three thyristor delay stages (`delay_stage`, described in `delay_element.md`) that share one leakage-referenced bias (`delay_bias`). Each stage delays the rising edge of its input by Td, the time that its sink takes to discharge the timing node N1 and the tuned capacitor C1 from VDD down to the trip level, and passes the falling edge after a short Tf, so the period is 3 (Td + Tf), about 160 ms at tt with VCON at 0.5 VDD. VCON drives the source, drain and n-well of every C1, and the frequency rises with VCON by about 50 %/V at 1.8 V. A starved inverter buffers the first stage's output onto OUT, and OUT drives the gate of an nfet output switch whose drain and source are pins, so that the mirror bank's 4x output and the LED can be placed in series with it. The block has no bias pin and holds no ideal element.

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
.tran 0.3m 0.8 0 0.3m
.meas tran t1 when v(out)=0.9 fall=2
.meas tran t2 when v(out)=0.9 fall=4
.meas tran period param='(t2-t1)/2'
.end
```

This deck gives a period of 159.9 ms at tt in 31 s. Keep tmax at 0.3 % of the period or less. In xschem, draw a symbol with the six pins in the order of the table, set its `format` to `@name @pinlist vco`, and include `cells/vco.spice` and the `.ic` lines in a code block. The xschem route has not been run in this project.

The ring's outputs (`ring1` to `ring3`), each stage's timing node (`xstage1.n1`) and the bias lines (`vbn`, `vbp`) can be probed by name inside the instance.

## How the benches measure

The sweep and mismatch benches are the decks `benches/sweep.sp` and `benches/mc.sp`, which hold the bench's points and counts, and `benches/vco_points.inc`, which holds the circuit and the measurement. signoff runs them as commands (`python -m abbmatchcells.bench.vco sweep` and `mc`), because a bench's stop time comes from the hand model at the corner being run, and signoff tells only a script which corner that is. The script writes the run deck with the corner's header and netlist, runs ngspice in its own folder with one thread, checks the figures, and prints them.

At each VCON point the ring starts in step from the `.ic` lines and runs until OUT has fallen five times: the first fall, one settling period and three measured periods. ngspice stops at the fifth fall (`.option autostop`), or at five times the hand model's period bound for that point, where the count of edges then fails plainly and the point fails. The bound is 1.5 times the model's period at that point and condition (2.3 times more for a mismatch sample), and tmax is 0.3 % of the shortest period that the model allows (the model's period over 1.5). A point's figures are taken only when:

- its three measured periods agree pair by pair within 0.5 %, with at most one period before them,
- in each measured period, each of the ring's outputs falls after OUT falls and before its next fall, in the order ring2, ring1, ring3 (a second fall of one output within the period is not looked for),
- tmax is at most 0.3 % of the shortest measured period.

The supply current of a point is the average current from VDD plus the magnitude of the average current from VCON, both integrated over the three measured periods. The switch's drain is fed through 30 Mohm from a supply of its own, so its current stays out of that figure. The peak is the largest sum of the magnitudes of the two currents over the same periods. The sweep's frequencies are fitted to a straight line against VCON, and the gain is the line's slope as a share of its value at 0.5 VDD. The centre frequency is the measured one at 0.5 VDD.

| Bench | Points | Prints |
|---|---|---|
| sweep | 0.2 to 0.8 VDD in steps of 0.1 VDD | at each point `freq_hz`, `iavg_na`, `ipeak_na`, then `r2`, `gain_pct_per_v`, `fcenter_hz` |
| mc | 0.5 VDD, one mismatch sample | `freq_hz` |

A whole `make signoff` on a clean clone of commit fe9a5a7 took 2 min 33 s on 8 cores and 8 min 35 s on 2 (`taskset -c 0,1`), of which the specification's benches took 146 s and 504 s. In the 8-core run's ngspice logs, one sweep took 57 to 66 s at 1.8 V and 40 to 50 s at 0.9 V, and one mismatch sample 7 to 13 s.

## Results on the schematic

From `make signoff` (`signoff run signoff/abbmatchcells.toml`) on a clean clone of commit fe9a5a7 on 8 cores, which judged the rows on the schematic because the block has no layout yet. The 2-core run wrote the same `spec/values.csv`. The table is printed by `doc/plot_vco.py --table` from that run's `spec/values.csv`:

| Row | tt | ff | ss | fs | sf |
|---|---|---|---|---|---|
| R2 at 1.8 V | 0.9886 | 0.9784 | 0.9935 | 0.9915 | 0.9872 |
| Tuning gain at 1.8 V (%/V) | 49.8 | 46.1 | 53.6 | 52.1 | 49.1 |
| Supply current at 1.8 V, highest of 7 points (nA) | 0.0158 | 0.0169 | 0.0165 | 0.0113 | 0.0286 |
| Frequency spread, sigma/mean of 40 samples | 0.1146 |  |  |  |  |
| Peak supply current at 1.8 V (nA) | 0.090 | 0.095 | 0.095 | 0.061 | 0.172 |
| Frequency at 0.5 VDD, 1.8 V (Hz) | 6.269 | 6.610 | 6.727 | 4.453 | 11.813 |
| R2 at 0.9 V | 0.9868 | 0.9882 | 0.9851 | 0.9917 | 0.9794 |
| Tuning gain at 0.9 V (%/V) | 116.0 | 114.8 | 117.3 | 114.4 | 115.0 |
| Supply current at 0.9 V, highest of 7 points (nA) | 0.0026 | 0.0047 | 0.0016 | 0.0009 | 0.0088 |

| Row | Limit | Worst on the schematic | Status |
|---|---|---|---|
| frequency_linearity | R2 at least 0.98 | 0.9784 at ff | missed |
| tuning_gain | at least 15 %/V | 46.1 %/V at ff | met |
| supply_current | at most 5 nA | 0.0286 nA at sf | met |
| frequency_spread | sigma/mean at most 0.25 | 0.1146 at tt | met |
| peak_supply_current (stretch) | at most 50 nA | 0.172 nA at sf | met |
| low_supply_linearity (stretch) | R2 at least 0.98 | 0.9794 at sf, 0.9 V | missed |
| low_supply_gain (stretch) | at least 15 %/V | 114.4 %/V at fs, 0.9 V | met |
| low_supply_current (stretch) | at most 5 nA | 0.0088 nA at sf, 0.9 V | met |
| startup | at least 3 periods | | no bench yet |

In `make mc` of the same day, which prints every sample, the 40 mismatch samples at tt ran from 4.789 to 7.860 Hz, with a sigma of 0.711 Hz about 6.20 Hz. The slowest sample's period is 1.31 times the nominal one, inside the 2.3 times that its stop time allows.

frequency_linearity misses at ff, as the ring sweep of `delay_element.md` did (0.9786 there, without the buffer), because the reset of N1 also runs through C1 and bends the curve at high VCON (design review case 31). The row stays open in `signoff/pending` until the sizing loop raises it, and the low-supply row at sf is a stretch row that gates nothing.

![Frequency against VCON at the five corners](vco.png)

`make plots` draws the picture from the same run's `spec/values.csv`, through the project's stretch rows `tuning_curve` and `low_supply_tuning_curve`, which record the sweep's frequency at every point.

## Checks of the benches

`tests/test_vco_bench.py` runs the mismatch bench's deck at tt, VCON 0.5 VDD, without mismatch, in CI. These figures come from one run of that file:

| Check | Limit | Result |
|---|---|---|
| Consecutive measured periods | agree within 0.5 % | 159.515, 159.515, 159.515 ms |
| tmax halved (310.42 us to 155.21 us) | moves the period by less than 2 % | 159.515 to 159.524 ms, 0.006 % |
| Period against the ring of three stages from rest (`benches/ring.sp`, no buffer or switch) | within 3 % | 159.515 against 158.406 ms, 0.70 % longer |
| Supply current against the same ring | within 10 % | 0.01501 against 0.01455 nA |

The ring from rest has no output buffer on its first stage's output, which accounts for its slightly shorter period. The same file checks the bench's arithmetic on figures written in the test: the line fit worked by hand, rising and falling tuning curves, R2 and gain just either side of their limits, a missing or repeated VCON point, a non-numeric frequency, a missing edge, outputs out of order, periods just inside and just outside 0.5 %, and tmax just either side of 0.3 % of the period.

## Running the benches yourself

```
make sweep CORNER=ff        # signoff sim ... sweep --schematic --corner ff
make mc                     # the 40 mismatch samples at tt
```

Each run leaves its deck, its ngspice log and the script's log in `build/signoff/abbmatchcells.sim.BENCH/spec/BENCH/`, one folder for each corner or mismatch sample. From Python, `abbmatchcells.bench.vco.run_condition("sweep", "ss", "build/runs/mine")` runs a bench on the committed schematic at any condition of the hand model and returns each point's figures.
