# abbmatchcells

abbmatchcells is a Python library that draws matched SKY130 layout primitives with klayout.db and writes a SPICE subcircuit beside each layout. The subcircuit is written from the primitive's parameters, never read back from the drawn shapes, so LVS compares two independent descriptions. Two blocks of a light-powered chemical sensor die will be built from the primitives: a three-stage thyristor ring VCO timed by subthreshold leakage, and a 1:1:4 nanoamp mirror bank. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are used, and every device is drawn by the library's own code.

Today the library holds the MOS unit, the guard rings, the interdigitated and common-centroid pairs, the mirror row and the MOS-capacitor array, with ten library cells drawn from them, and the layout check of rings, centroids and dummies. The VCO's delay element exists as a schematic with its bias, its benches and the decision on its tuning (`doc/delay_element.md`), and a hand model gives the ring's period from device fits (`doc/hand_model.md`). The VCO exists as a schematic, judged by signoff's sweep, mismatch, start-up, supply, temperature and phase benches at the five corners (`doc/vco.md`), and a search finds the ring's DC fixed points stage by stage. The delay stage and its bias are drawn from the same sizes file as their schematic and pass drc, lvs and pex with RC extraction, and a sizing loop chose those sizes against the specification (`doc/sizing.md`). The VCO's block layout and the mirror bank are not built yet. `signoff/pending` lists every part that is still open.

## Setting up

You need the tools below on `PATH` and the sky130A PDK under `$PDK_ROOT` (`/opt/pdk` when it is not set).

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: KLayout and Magic DRC, netgen LVS, Magic extraction with wire resistance, ngspice benches |
| Magic, netgen, KLayout, ngspice | run by `signoff` |
| Python 3.11 with the klayout module | the generators |
| NumPy and SciPy | the hand model's fits, installed from `requirements.txt` |
| Optuna with SQLAlchemy and psycopg2 | the sizing loop and its study storage, installed from `requirements.txt` |
| PostgreSQL server (initdb, pg_ctl) | the sizing loop's storage test, which starts a throwaway cluster |
| GNU make, patch | the build and the planted faults |

Two commands do the work:

```
make signoff    # draw every cell, then run signoff run signoff/abbmatchcells.toml
make test       # run the pytest tests
```

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. A run that ends `SIGNOFF OPEN` has items left in `signoff/pending`, which `make signoff` prints after the run.

The Makefile creates `.venv` with the system site packages, because klayout and NumPy come from there, and installs SciPy from `requirements.txt` and pytest from `requirements-test.txt` into it. `make plots` also installs matplotlib from `requirements-plot.txt`. `.ci/run` installs make, patch and PostgreSQL from Debian when they are missing, then runs `make test` and `make signoff`, and fails when either fails.

## Primitives

All sizes are in um and must lie on the 5 nm grid. A size, count or name that the PDK or the drawing can't honour raises a `ValueError` that names the parameter and its allowed range.

### MOS unit

```python
from abbmatchcells import draw
from abbmatchcells.primitives.mos import mos_unit

layout = draw.new_layout()
unit = mos_unit(layout, "nfet_01v8", w=2, l=4, fingers=4, gate="top")
```

The unit is a row of fingers with shared source and drain strips, every strip contacted. The gate strap runs along the top (or the bottom with `gate="bottom"`), the sources join on a li1 bus and the drains on a met1 bus, and a body tap row lies along the bottom unless `tap=False`. A pfet unit sits in its own n-well, which encloses the diffusion and tap by 0.18 um (difftap.8) and is grown evenly to the 0.84 um of nwell.1 where a narrow unit without its tap row would leave it short (under w 0.48 um), so the unit's well is legal on its own. `tests/test_nwell.py` measures every n-well of pfet units over a spread of sizes, with and without the tap row, and of the other primitives.

| Parameter | Allowed |
|---|---|
| `device` | `nfet_01v8`, `pfet_01v8` |
| `w` | 0.42 to 13 um with the tap row, to 100 um without it |
| `l` | 0.15 to 100 um |
| `fingers` | 1 to 64 |
| `gate` | `top`, `bottom` |

The ports D, G, S and B are labelled on met1 with pin shapes. The subcircuit has one device line for each finger, with ad, as, pd and ps from the drawn strip widths. An end strip belongs to one finger, and an inner strip is split between the two fingers beside it, the same convention as Magic's extraction. The longest width with a tap row is 13 um, because a wider unit puts its far diffusion edge beyond the latch-up distance from the tap.

### Guard ring

```python
import klayout.db as kdb
from abbmatchcells.primitives.guard_ring import guard_ring

ring = guard_ring(layout, "nwell", kdb.Box(0, 0, 4000, 3000))    # inner box in dbu (1 nm)
```

A closed tap ring of 0.41 um is drawn just outside the given box, contacted along every side, with a met1 ring over it. The `substrate` ring is p+ tap (port VSUB). The `nwell` ring is n+ tap in an n-well that also fills the inside (port VWELL). The box must be on the grid and at least 0.84 um on each side.

### Matched rows

The pairs and the mirror row share one drawing of equal single-finger units (`tap=False` MOS units) placed in one or two rows, with dummies at both ends of every row. A second row is turned half round, so its gates face the first row's across a channel of met2 tracks that both rows share. Every net runs on a horizontal met2 track: the gates in the channel, the drains outside each row, and the source over each row's source pads. Tracks of one net in different rows are joined on met1 columns at the left end. The dummies' gate, source and drain are tied to B. With `ring=True` the rows sit in a guard ring of their own (a substrate ring for nfets, an n-well ring for pfets), and the ring is B. A pfet row always sits in one n-well that covers every unit.

The ports are labelled on met2 with pin shapes, except B, which is labelled on met1 (the ring, or the join column when there is no ring). The subcircuit has one instance of the unit's subcircuit for each drawn unit, dummies included, in drawing order.

| Parameter | Allowed |
|---|---|
| `device` | `nfet_01v8`, `pfet_01v8` |
| `w` | 0.42 to 100 um |
| `l` | 0.15 to 100 um |
| `dummies` | 1 to 4 at each end of every row |
| `ring` | `True`, `False` |

### Interdigitated and common-centroid pairs

```python
from abbmatchcells.primitives.pairs import common_centroid_pair, interdigitated_pair

pair = common_centroid_pair(layout, "nfet_01v8", w=1, l=1, units=4, rows=2, gates="separate")
diff = interdigitated_pair(layout, "pfet_01v8", w=1, l=1, units=4, gates="shared", ring=True)
```

`units` is the number of units on each side and must be even, from 2 to 32, so that the two centroids coincide. `rows` is 1 or 2.

| Pair | One row | Two rows |
|---|---|---|
| Common centroid | ABBA repeated (ABBAABBA for 4 units) | ABBA over BAAB (AB over BA for 2 units) |
| Interdigitated | ABAB then BABA (ABABBABA for 4 units) | ABAB over BABA |

With `gates="shared"` the ports are DA, DB, G, S and B. With `gates="separate"` they are DA, DB, GA, GB, S and B.

![nfet_cc_pair](doc/nfet_cc_pair.png)

The library cell `nfet_cc_pair` above is a common-centroid pair of 4 units a side in two rows with separate gates. The second row is turned half round, so its gate stubs come down to the channel beside the first row's and never share a column with them.

### Mirror row

```python
from abbmatchcells.primitives.mirror_row import mirror_row

mirror = mirror_row(layout, "nfet_01v8", w=2, l=2, ratio="1:1:4", ring=True)
```

`ratio` is a text such as `1:1:4` or a list of whole numbers, at least two entries of 1 or more, and its first entry is the reference. The units are placed in two rows, the second the first reversed, so every branch's centroid lies at the array's centre in x and y. That needs an even number of units in every branch, so when any entry is odd every unit is split into two half units of `w/2` (1:1:4 becomes 2, 2 and 8 units of w 1 for `w=2`). `w/2` must then be on the grid and at least 0.42 um. There are at most 64 units. The ports are D1 (the reference), D2 and so on for each branch, then G, S and B, with one gate net and a common source. The diode connection is left to the block that uses the row.

![nfet_mirror_114](doc/nfet_mirror_114.png)

The picture shows the library cell `nfet_mirror_114` (1:1:4, w 2, l 2) as `make plots` draws it. Each row's drain tracks D1, D2 and D3 run outside it, the gate track G and a bulk track run in the channel between the rows, and every bulk track lands on the substrate ring at both ends.

### MOS-capacitor array

```python
from abbmatchcells.primitives.moscap import moscap_array

cap = moscap_array(layout, w=2, l=4, rows=4, columns=2)
```

The array is rows by columns of one-finger pfet_01v8 units, each a MOS unit without its tap row. The gate is the capacitor's only plate. Source, drain and n-well are tied together, so no junction of the array lies between the two ports. The units sit in an n-well of the array's own, which an n-well guard ring fills, and the ring's n+ tap is the well contact. In each row the source pads drop to the drain bus, and the bus runs on into the ring's met1 on the right.

Every gate reaches GATE through the gate strap alone. It is one met1 polygon, drawn by one line of the generator: a spine left of the units with a tooth along each row's gate pads. The GATE pad is a separate box at the foot of the spine, so with the strap removed every gate floats.

| Port | Joins |
|---|---|
| `GATE` | every unit's gate, through the gate strap |
| `SD` | every source and drain, and the n-well through the ring's tap |

| Parameter | Allowed |
|---|---|
| `w` | 0.42 to 25 um |
| `l` | 0.15 to 100 um |
| `rows`, `columns` | 1 to 32 |
| `name` | a SPICE identifier, by default `pfet_cap_w2_l4_4x2` for the call above |
| `labels` | `True`, `False` |

Every p+ diffusion must also lie within 14.9 um of the ring's contacts, because Magic's LU.3 check reaches 14.915 um from them. A larger array raises a `ValueError` that gives the rows and columns that fit. One row of the widest units fits at any length and column count.

The subcircuit has ports GATE and SD and one device line for each unit (`X... SD GATE SD SD sky130_fd_pr__pfet_01v8`). Both strips of a unit are end strips, so ad and as are equal and follow the MOS unit's convention.

## Library cells

`make views` draws the library cells into `build/gds/` and writes their schematics into `build/spice/`. `make cells` writes the schematics into `cells/`, where they are committed, and signoff's rebuilt check holds the two equal.

| Cell | Contents | Size (um) | Ports |
|---|---|---|---|
| `nfet_min` | nfet unit, w 0.42, l 0.15, 1 finger, its tap row strapped to a substrate ring | 3.06 by 4.33 | D, G, S, VSUB |
| `pfet_min` | pfet unit, w 0.42, l 0.15, 1 finger, its tap row strapped to an n-well ring, in a substrate ring | 4.95 by 6.17 | D, G, S, VWELL, VSUB |
| `nfet_long` | nfet unit, w 2, l 4, 4 fingers, as `nfet_min` | 19.75 by 5.97 | D, G, S, VSUB |
| `pfet_long` | pfet unit, w 2, l 4, 4 fingers, gate strap at the bottom, as `pfet_min` | 21.64 by 7.80 | D, G, S, VWELL, VSUB |
| `pfet_ring` | pfet unit, w 1, l 1, 2 fingers, no tap row, in an n-well ring in a substrate ring | 6.66 by 5.73 | D, G, S, VWELL, VSUB |
| `nfet_group_ring` | two nfet units, w 1, l 1, 2 fingers, in a substrate ring | 8.27 by 3.95 | DA, GA, SA, DB, GB, SB, VSUB |
| `nfet_cc_pair` | common-centroid nfet pair, w 1, l 1, 4 units a side, ABBA over BAAB, separate gates, in its own substrate ring | 16.20 by 10.69 | DA, DB, GA, GB, S, B |
| `pfet_id_pair` | interdigitated pfet pair, w 1, l 1, 4 units a side, ABABBABA, shared gate, in its own n-well ring, in a substrate ring | 26.35 by 8.11 | DA, DB, G, S, B, VSUB |
| `nfet_mirror_114` | 1:1:4 nfet mirror row, w 2, l 2, drawn as 12 half units of w 1 in two rows, in its own substrate ring | 29.10 by 11.15 | D1, D2, D3, G, S, B |
| `pfet_cap_4x2` | MOS-capacitor array, 4 rows by 2 columns of w 2, l 4, in its n-well ring, in a substrate ring | 13.83 by 17.03 | GATE, SD, VSUB |

Every cell holds its devices inside a closed substrate ring, and every pfet's n-well inside a closed n-well ring, which the layout check asserts. The substrate ring round an n-well ring carries no device of its own, so its port VSUB is joined to nothing inside the cell.

To draw one cell, or all of them, use the module directly:

```
.venv/bin/python -m abbmatchcells.views --gds build/gds --spice build/spice pfet_ring
```

## Delay element

`cells/delay_stage.spice` holds two subcircuits, `delay_bias` (VDD VSS VBN VBP) and `delay_stage` (IN OUT VDD VSS VCON VBN VBP), written by `make views` and `make cells` from the sizes in `abbmatchcells/sizes/vco.toml`. Every entry of that file is a single-finger device repeated `units` times, and a `stack` puts devices in series under one gate. `doc/delay_element.md` describes how the stage works, why only N1 is tuned, and every figure of its benches at the five corners, tt 85 C and tt VDD 0.9 V.

`abbmatchcells/blocks/delay_stage.py` draws both cells from the same file, so a changed size or unit count changes the schematic and the layout together. `abbmatchcells/blocks/vco.py` draws `vco_end` (VDD VSS VBN VBP IN OUT SW SWS, schematic `cells/vco_end.spice`): the bias, the output buffer and the switch in one cell, for the block to place after its three stages. `abbmatchcells/blocks/channels.py` places the MOS units in nfet and pfet rows and routes every net in the channels between the rows, on met1 to met3, leaving met4 for the block's shield. Neighbouring rows face each other, with their pads or with their gates, and share the channel between them. Each cell's substrate ring is its outermost tap, so stages placed side by side overlap by one ring band and join their rails, and OUT to IN, by abutment. Each copy of the reference size (the sink and the bias's diodes and mirror nfet) sits between two dummies of its own size. The dummies are drawn but not written into the schematic, because LVS drops a dummy whose terminals are one net. `delay_stage_least` and `delay_stage_most` are the stage drawn with every size and count at the least and at the most that the sizing loop allows, so that signoff checks the generator over its range. To see where a cell's height and width go:

```
.venv/bin/python -m abbmatchcells.blocks.delay_stage delay_stage    # every band's height, every row's extent and the unit boxes' area
.venv/bin/python -m abbmatchcells.blocks.delay_stage                # all three cells, and the areas against their targets
```

The pictures and the extracted figures are in `doc/delay_element.md` (Layout).

Every ngspice run of the project goes through `abbmatchcells/spice.py`, which takes its options from `[spice] options` in `signoff/abbmatchcells.toml`, writes the same start-up file as signoff's runs (ngbehavior hsa, ng_nomodcheck, one thread) and includes the same model files for each corner. Each run has a folder of its own under `build/runs/`. To run a deck of your own the same way:

```python
from abbmatchcells import spice

deck = "\n".join(["my bench", spice.header("ss", temp=27, vdd=1.8),
                   ".include cells/delay_stage.spice", "...", ".end"])
figures = spice.run(deck, "build/runs/mine")   # every 'name = number' line it printed
```

A run fails with `SimulationError` when ngspice exits with an error or drops a line as invalid, or when the deck includes a file that is not there. `spice.run` writes the deck into its folder with two things after the title: the matrix solver, KLU where the deck or any project file that it includes runs a transient and Sparse otherwise (`spice.solver`, which finds an include as ngspice does, from the run's folder first and then beside the including file), and a control block that stops the run unless ngbehavior is hsa, because without it ngspice reads the ff and ss models differently and gives no warning. The guard is in the written deck, not in the header, so it also holds for the benches that signoff starts with a header of its own, which carries none, and a deck copied out of its run folder can't be run without the start-up file.

A ring figure is taken only from a settled ring: `abbmatchcells.bench.settle` finds the last run of periods in which each agrees with the one before within 0.5 %, and a run that has not settled within its count of periods fails with the periods it saw. The ring deck states its counts (at most three periods to settle, three measured) and why.

| Bench | Deck | Run with | Prints |
|---|---|---|---|
| stage | `benches/stage.sp` | `make stage` | Td, the falling-edge delay Tf, the first node to move, Td's change for more C1 and more capacitance on N2, VDD, VCON and bias currents, the peak VDD current, and the R2 and gain of a ring estimated as 3 (Td + Tf) |
| mismatch of Td | `benches/stage.sp` | `make stage-mismatch` | Td at tt over the seeds 1 to 10, and sigma/mean |
| capacitor study | `benches/capacitor.sp` | `make capacitor` | gate-to-VCON capacitance of C1's unit over gate voltage and VCON at the five corners |
| current budget | `benches/budget.sp` | `make budget` | each limited device's current over the off-current that it faces |
| ring from rest | `benches/ring.sp`, `benches/rest.sp` | `make ring` | a ring of three from its operating point with a 0.5 mV kick, at the five corners: every period, the periods before settling, the settled period, and its Td and Tf beside the stage bench's |
| ring sweep | `benches/ring.sp`, `benches/rest.sp` | `make ring-sweep` | the settled ring at the seven VCON points at the five corners, its R2, gain and frequency at 0.5 VDD beside the stage bench's estimate |
| extracted stage | `benches/stage.sp` | `make stage-extracted` | Td at 0.5 VDD and the implied ring's R2 and gain on the schematic and on the netlists from `signoff extract`, with the change of each, and the extracted wiring capacitance of N1, N2 and OUT |

## VCO

`cells/vco.spice` holds the subcircuit `vco` (VDD VSS VCON OUT SW SWS): three delay stages in a ring on one bias, a starved output inverter onto OUT, and an nfet switch from SW to SWS with its gate on OUT. `make cells` writes it from `abbmatchcells/sizes/vco.toml`, whose `[buffer]` table sizes the output inverter and the switch. `doc/vco.md` gives the pins, a testbench to start from, how the benches measure, and every row at every corner on the schematic.

signoff runs the VCO's benches as commands, which take each point's stop time from the hand model at the corner being run. Where the model holds no condition (another supply or temperature), the period is log-interpolated between its conditions, and the stop time takes three times more room:

| Bench | Deck | Command | Prints |
|---|---|---|---|
| sweep | `benches/sweep.sp`, `benches/vco_points.inc` | `abbmatchcells.bench.vco sweep` | at seven VCON points from 0.2 to 0.8 VDD, the settled frequency, the average and peak supply current, then R2 and gain of the line fit and the frequency at 0.5 VDD |
| mc | `benches/mc.sp`, `benches/vco_points.inc` | `abbmatchcells.bench.vco mc` | the settled frequency at 0.5 VDD, for each of the 40 mismatch samples |
| startup | `benches/startup.sp` | `abbmatchcells.bench.startup` | whole periods in a fixed window, the least of a fast VDD ramp and a start from every fixed point that the search finds on the netlist being run |
| supply | `benches/supply.sp`, `benches/vco_points.inc` | `abbmatchcells.bench.vco supply` | the settled frequency at VDD 0.9 to 1.98 V, and the supply sensitivity around the corner's VDD |
| temp | `benches/temp.sp`, `benches/vco_points.inc` | `abbmatchcells.bench.vco temp` | the settled frequency at -20, 27 and 85 C, and the drift |
| phases | `benches/phases.sp` | `abbmatchcells.bench.phases` | the average and peak VDD current in each stage's timing phase, reset and edges |

`make sweep` and `make mc` (`CORNER=ff` for one corner) run the first two through `signoff sim`, and `signoff sim signoff/abbmatchcells.toml startup --schematic` runs any of the others.

The fixed-point search, `python -m abbmatchcells.bench.fixed_points --process ss --vdd 0.9`, sweeps each stage's input alone, up and down, composes the three curves into the ring's fixed points, and validates each by sweeping every stage over its input +/- 0.5 mV. It sweeps a copy of the netlist with every wire resistor merged (`abbmatchcells.bench.wires`), written into its run folder, because on an RC-extracted netlist ngspice finds no solution at some sweep points, and the startup bench then starts the ring on the netlist itself with `.ic` lines on every piece of each held net. `make fixed-points` runs it with a start from every point found, over VDD steps from the lowest supply at which the stages switch up to 1.98 V at the five corners, and writes the table in `doc/vco.md`.

## Hand model

`abbmatchcells/model/` computes the ring's period from the subthreshold equation of the reference paper, fitted to ngspice sweeps of each device at its drawn size, and from the capacitance of the timing node. `make fits` runs the sweeps and the capacitance benches at the five corners at 1.8 V and at 0.9 V, tt 85 C and tt -20 C and writes the committed tables `abbmatchcells/model/fits.toml` and `abbmatchcells/model/capacitance.toml`. `doc/hand_model.md` gives the equations, the tables and the comparison with the settled ring.

```
.venv/bin/python -m abbmatchcells.model tt ss     # period, Td, Tf, trip level and currents at the seven VCON points
make model-check                                 # the model against the settled ring at 84 points, and doc/hand_model.csv
```

A VCO bench takes its stop time from the hand model at each of its own points (`abbmatchcells.bench.vco.timing`): the model's period at the point's share of VDD, supply and temperature, times 1.5 (`period.headroom`), and times 2.3 more for a mismatch run. Where the model only estimates the period, away from the conditions that it was fitted at, the bound is 3 times longer and tmax 2 times shorter. The transient stops at the falling edge of OUT that completes the count of periods, or at the count times the bound. `period.bound(condition)`, the longest period over the seven VCON points times 1.5, is what `python -m abbmatchcells.model` prints; no bench calls it. A run at VDD 0.9 V takes its corner's own condition, such as `fs_0v9`.

## Sizing loop

`make sizing` runs an Optuna study that sets the delay stage's sizes against the specification: the TPE sampler with seed 1 over 48 trials, each scored by the least normalised margin over R2 (held to 0.985), gain and current at the five corners, a 10-seed mismatch spread, the current budget and the drawn area. A trial is scored by the hand model first, then by the stage bench, then by the settled ring sweep, and is pruned when it falls under the running median. `python -m abbmatchcells.sizing --report --write abbmatchcells/sizes/vco.toml` writes the best trial's sizes. `doc/sizing.md` describes the search space, the score and how to run a study on several machines against one PostgreSQL database.

## Make targets

| Target | What it does |
|---|---|
| `make views` | draws every library cell into `build/gds/` and writes its schematic, and the delay element's and the VCO's, into `build/spice/` |
| `make cells` | rewrites the committed schematics in `cells/` |
| `make test` | creates `.venv`, writes the VCO's extracted stand-in (`make vco-standin`), and runs pytest, the ngspice tests of the delay element and the VCO among them |
| `make vco-standin` | `make views`, `signoff extract` of `delay_stage` and `delay_bias`, and `build/standin/vco.spice`, the VCO with those extracted cells in place of their schematics |
| `make check-layout` | `make views`, then the layout check on every library cell and on `delay_stage`, `delay_bias`, `vco_end`, `delay_stage_least` and `delay_stage_most` |
| `make plots` | redraws the layout pictures in `doc/` with the PDK's KLayout layer colours, the delay element's plot from `doc/delay_element.csv` and `doc/ring_sweep.csv`, the hand model's from `doc/hand_model.csv`, the sizing study's from `doc/sizing_trials.csv`, and the VCO's tuning, supply and temperature curves from the last signoff run's `spec/values.csv` |
| `make stage`, `make stage-mismatch`, `make stage-extracted`, `make capacitor`, `make budget`, `make ring`, `make ring-sweep` | the delay element's benches, outside CI (table above) |
| `make fits`, `make model-check` | the hand model's device fits and capacitance tables, and its comparison with the settled ring, outside CI |
| `make sweep`, `make mc` | the VCO's sweep and mismatch benches on the schematic through `signoff sim`, outside CI |
| `python -m abbmatchcells.bench.standin sweep`, `... mc` | the sweep at the five corners and the 40 mismatch samples on the stand-in beside the schematic, outside CI |
| `python -m abbmatchcells.bench.standin search`, `... startup` | the fixed-point search at the five corners at 1.8 V and 0.9 V on the schematic and on the merged stand-in with each solver, and the startup bench on the stand-in as signoff runs it, outside CI |
| `python -m abbmatchcells.bench.cost` | the CPU of every bench run that the last signoff run kept; with `--netlist` the CPU of each bench's runs on a netlist, and with `--levers ff` the simulation levers one by one, outside CI |
| `make sizing` | the sizing loop's study in `build/sizing/`, outside CI (`JOBS=2` for two workers instead of four) |
| `make fixed-points` | the ring's fixed points searched and started over VDD steps at the five corners, outside CI, with the table in `doc/vco.md`; `python -m abbmatchcells.bench.startup --steps --at ff:0.4` studies chosen steps alone |
| `make signoff` | `make views`, then `signoff run signoff/abbmatchcells.toml`, then prints `signoff/pending` |
| `make clean` | removes `build/` |

## Layout check

The layout check reads a cell's GDS and its labels, and nothing else. It extracts the nfets and pfets and their nets with KLayout's LayoutToNetlist, then asserts the rules below. Run it on the drawn library cells with `make check-layout`, or on some of them with

```
.venv/bin/python -m abbmatchcells.checks.layout_check --gds build/gds nfet_group_ring
```

| Rule | Passes when |
|---|---|
| Devices | the cell holds at least one nfet or pfet |
| Substrate ring | every gate lies in the hole of a merged p+ tap polygon outside the n-well |
| N-well ring | every n-well that holds pfets contains an n+ tap polygon whose hole holds all of them |
| Centroids | each branch of a matched group has its gate-area-weighted centroid within 5 nm of the reference's, in x and in y |
| Dummies | each row that holds a device of a matched group has a dummy at both ends |

A dummy is a device whose drain, gate and source are one net. The other devices are grouped by kind, W, L and source net, where the source is the diffusion net that more devices of the same kind and size touch. A group with two or more drain nets is matched, and each drain net is a branch. The reference branch is the one with a diode-connected device, or else the one whose net name sorts first. A row is every device of the group, and every dummy of its kind and size, at one gate-centre y.

The check prints the devices, rings, branches and row ends of each cell, then `PASS` or `FAIL` with the reasons. The last line is `layout check: PASS (N cells)` or `layout check: FAIL (k of N cells)`, and the exit status is 0 only on a pass. A missing, empty or unreadable file, a missing top cell or a name that is not a library cell fails.

`delay_stage`, `delay_bias`, `vco_end` and the two range cells are checked for devices and rings only. Their devices of one size are copies of a reference, not a pair or a mirror row, so the centroid and dummy rules are not run on them, and the check says so in its output. `tests/test_stage_layout.py` checks instead that each copy of the reference size sits between two dummies of its own size, unflipped, with equal gaps on both sides.

## Sign-off configuration

`signoff/abbmatchcells.toml` lists the library cells, includes the locked limits in `signoff/abbmatchcells.limits.toml`, and sets the ngspice options that every bench inherits (`gmin=1e-15 abstol=1e-17 chgtol=1e-20 reltol=1e-3 method=gear`). The timing currents are 0.1 to 0.4 pA, so the default gmin and tolerances would swamp them. The limits file is a copy of the locked specification and is never edited. `delay_stage`, `delay_bias` and `vco_end` are listed with `parasitics = "rc"`, so their extraction includes wire resistance, and `delay_stage_least` and `delay_stage_most` with the default, for drc, lvs and pex over the generator's range. The configuration also lists the cell `vco` with no layout yet, so that signoff judges the specification's rows on its schematic, and the VCO's benches, whose commands need `.venv` (`make signoff` makes it). Its own stretch rows record the sweep's frequency at every point (`tuning_curve`, `low_supply_tuning_curve`), the supply and temperature curves and the supply sensitivity, and the current of each phase at 1.8 V and 0.9 V, for `doc/vco.md`.

The planted faults live in `tests/faults/` as patches that signoff applies to a copy of the project, which it then draws again with `make views`. Each must turn a passing check into a failing one.

| Fault | What the patch does | Must fail |
|---|---|---|
| `well_spacing_cut` | puts the substrate ring round every n-well ring 0.1 um from the n-well, under the 0.13 um of rule difftap.11 | drc |
| `dummy_removed` | leaves the right-hand dummy out of the first row of every matched row, the mirror row `nfet_mirror_114` among them | `make check-layout`, which must print `missing dummy` |

`signoff/pending` holds the rows of the locked open-items list that are still open, narrowed to this project. A row is removed as soon as nothing fails under it.
