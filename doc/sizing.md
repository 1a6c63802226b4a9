# Sizing loop

The sizing loop sets the delay stage's sizes in `abbmatchcells/sizes/vco.toml`. It is an Optuna study with the TPE sampler over the widths, lengths and unit counts of C1, the sink, trip_n and trip_shift, the thyristor nfet and the limits, and it scores each trial by the smallest normalised margin over the rows of the specification that the VCO must meet.

## Running it

```
make sizing                     # a new study in build/sizing/study.db, four workers sharing the cores
.venv/bin/python -m abbmatchcells.sizing --report --write abbmatchcells/sizes/vco.toml
make cells fits                 # the committed schematics and the hand model's fits for the new sizes
```

`make sizing` removes the old SQLite file and starts the study `vco` with seed 1 and 48 trials. `JOBS=2 make sizing` runs two workers instead of four. Each worker is a process of its own, and every ngspice run of a trial is a one-thread process in a folder of its own under `build/sizing/trialN`. The study runs in the order the workers finish their trials, so only a study run with `--jobs 1` repeats exactly from its seed. `--report` prints the best trial's margins beside the first trial's, which is always the sizes that the study started from.

To spread a study over several machines, give every machine the same PostgreSQL URL (any database URL that Optuna accepts will do):

```
python -m abbmatchcells.sizing --storage postgresql+psycopg2://user@host/db --study vco --create
python -m abbmatchcells.sizing --storage postgresql+psycopg2://user@host/db --study vco --worker 0 --trials 12
python -m abbmatchcells.sizing --storage postgresql+psycopg2://user@host/db --study vco --worker 1 --trials 12
```

Start `--create` once, then one `--worker` on each machine with an index of its own, which offsets the sampler's seed so that the workers do not draw the same first trials. Each worker runs its own count of trials. `tests/test_sizing_storage.py` starts a throwaway PostgreSQL cluster on a Unix socket and checks that two workers write their trials to one study.

## Search space

| Parameter | Choices |
|---|---|
| unit nfet (the sink, trip_shift, every nfet limit, and the bias's diode and mirror nfets) | W 0.42 or 0.55 um, L 1, 2 or 4 um |
| unit pfet (every pfet limit and the bias's diode pfet) | W 0.42 or 0.55 um, L 1, 2 or 4 um |
| C1 | W 1, 2 or 3 um, L 2, 4 or 8 um, 1 to 4 units |
| trip_n, a stack of two | W 0.42, 0.55 or 1 um, L 1, 2 or 4 um, 1 or 2 units |
| thyristor nfet | W 0.42 or 0.55 um, L 0.5, 1 or 2 um |
| sink, trip_shift | 1 or 2 units |
| reset_p_limit | 8 to 32 units in steps of 4 |
| thyristor_p_limit | 2, 3, 4, 6 or 8 units |
| thyristor_n_limit | 1 to 4 units |
| output_p_limit, output_n_limit | 4, 8 or 12 units, and 2, 4 or 6 units |

Every width and length is a lower edge of one of the kit's model bins (`continuous/models_fet.spice`), except where the starting sizes hold another value (C1's 2 um width), which is added so that the first trial is the starting design. Every copy of the bias's diodes keeps the diode's size, so that the currents are set by unit counts and the hand model's one fit of each unit holds for all of them. The thyristor pfet, reset_p and the output devices keep the size of the off pfet that the model fits, and C2 stays at zero units because the stage layout does not draw it.

Before its first trial each worker runs an operating point of every size that the choices can make at the five corners, with the models' own parameter checks on (without `ng_nomodcheck`). A size refused at any corner is left out, and a trial that picks it fails. The screen leaves out C1 at 1/8 um, which stops the ss models with a negative Pclm.

## Score

A trial is scored in steps, cheapest first. After each middle step a trial whose score falls below the median of the finished trials' scores at that step is pruned (Optuna's median pruner, once two trials have finished). The score at each step is the least margin over what has been measured so far, with the later steps' figures in place of the earlier ones.

| Step | What runs | Figures |
|---|---|---|
| area | the stage and `vco_end` drawn by the layout generator, and the stage extracted by `signoff extract` with lumped capacitance | block area, wiring on N1, N2 and OUT |
| model | device fits and capacitance curves of the trial's sizes at the five corners, the hand model with the wiring added, and the current budget at the seven benched conditions | R2, gain and current at each corner, least budget ratio |
| stage | the stage bench at the corner where the model leaves the least margin, with the wiring added | R2, gain and current that the stage implies there |
| corner | the settled ring at the seven VCON points at that corner | R2, gain and current there |
| ring | the settled ring at the other four corners, and ten mismatch seeds of the ring at tt and VCON 0.5 VDD | the trial's score |

The sampler draws at random until eight trials have finished or been pruned, the three given ones among them, and models the finished trials from then on. A trial that fails is scored -100, so that the sampler learns to keep away from sizes that abort a run, and the report counts it as failed.

The final score is the least of these margins:

| Figure | Margin |
|---|---|
| R2 at each corner | (R2 - 0.985) / (1 - 0.985) |
| gain at each corner | (gain - 15 %/V) / 15 %/V |
| largest supply current over the seven points, at each corner | (5 nA - current) / 5 nA |
| sigma/mean of the frequency over seeds 1 to 10 at tt | (0.25 - spread) / 0.25 |
| least ratio of the current budget | (ratio - 3) / 3 |
| block area | (3000 um2 - area) / 3000 um2 |

R2 is held to 0.985, a design target above the limit of 0.98, and its margin is the share of the room between the target and a straight line, so that a trial 0.0015 under the target scores -0.1. The wiring that the trial's own extracted stage has on N1, N2 and OUT is added to each stage as a capacitor to VSS, because N2's wiring alone took R2 at ff from 0.9781 to 0.9690 in the stage bench (design review case 47). The block area is a row of three stages as drawn that overlap by one ring band (the first stage whole and what each further stage adds to the row), `vco_end` with the bias, the buffer and the switch, and 2.5 um times the perimeter of a square of that area for the block's rings; the routing between the cells is not counted. Until commit 30dcc44 it was three stages and the bias, with no overlap, buffer or switch, and the study below was scored that way. A corner whose run aborts or whose ring does not settle fails the trial.

## Result

`make sizing` ran the study `vco` at commit 1da6825 on 2026-12-25, with four workers of two ngspice processes each on 8 cores, in 30 minutes. Of its 48 trials, 10 ran every step, 8 were pruned and 30 failed, each failure counted from the reason that the trial recorded:

| Failure | Trials |
|---|---|
| the current budget's reset state at tt and VDD 0.9 V, where N2 stayed at 0.09 to 0.24 V because trip_n's leakage beat the thyristor pfet's limits | 16 |
| C1 at 1/8 um, which the model screen leaves out | 6 |
| N1's capacitance bench giving a negative value at a corner, for C1 arrays of 3/4 um and unit lengths of 4 um | 4 |
| a ring run of the sweep or of a mismatch seed ending outside the deck's window, or short of its counted edges | 4 |

![sizing](sizing.png)

The picture shows every trial's least margin at the last step it reached, from `doc/sizing_trials.csv`, which `python -m abbmatchcells.sizing --report --csv doc/sizing_trials.csv` wrote from the study and `make plots` draws. The first trial is the sizes before the loop. The second and third are the hand-picked starts in `abbmatchcells/sizing/study.py`: the review's 24 reset units with C1 doubled, whose ring at mismatch seed 1 gave too few edges in its window, and the same on units of 1 um length with C1 3 um wide, which failed the budget at VDD 0.9 V.

Trial 38 scored best and its sizes are the ones committed. The table gives its margins beside those of the sizes it replaced, both with their own extracted wiring added (11.88, 13.59 and 8.60 fF on N1, N2 and OUT for trial 38, and 9.85, 13.70 and 8.97 fF before):

| Figure | Before the loop | Margin | Trial 38 | Margin |
|---|---|---|---|---|
| R2 at ff | 0.96797 | -1.1351 | 0.98787 | +0.1914 |
| R2 at sf | 0.98049 | -0.3004 | 0.99218 | +0.4790 |
| R2 at tt | 0.98244 | -0.1707 | 0.99287 | +0.5249 |
| R2 at fs | 0.98731 | +0.1543 | 0.99381 | +0.5871 |
| R2 at ss | 0.99185 | +0.4564 | 0.99372 | +0.5812 |
| least gain (%/V) | 35.62 at ff | +1.3749 | 47.02 at ff | +2.1349 |
| largest current (nA) | 0.02766 at sf | +0.9945 | 0.02954 at sf | +0.9941 |
| spread over seeds 1 to 10 | 0.0992 | +0.6032 | 0.2259 | +0.0962 |
| least budget ratio | 4.51 | +0.5034 | 3.51 | +0.1702 |
| block area (um2) | 3331.2 | -0.1104 | 3398.2 | -0.1327 |
| score | | -1.1351 (R2 at ff) | | -0.1327 (area) |

The loop moved the reference units to 1 um length (0.42/1 um nfets, 0.55/1 um pfets), lengthened C1 to 2/8 um, widened trip_n to 0.55/2 um and gave the thyristor pfet 6 limit units and the output nfet 6. The longer C1 takes a larger share of N1 over the wiring, which straightens the curve at ff, and the shorter units pay for C1's area. The price is mismatch: the shorter sink and diodes doubled the spread, and signoff's mc bench gives sigma/mean 0.190 over its 40 samples at tt on the schematic (`make signoff` at commit e4973ba), against 0.226 over the loop's ten seeds of the ring and 0.1146 before the loop. The area was still over vco_area by that estimate, before and after, and the stage was compacted afterwards (Delay element document, Layout). With the compact drawing, the floor report on the tree of commit 30dcc44 gives an estimate of 2355.09 um2 for trial 38's sizes, and `steps.drawn` 3384.04 um2 for the sizes before the loop, the same on that tree and at commit e8c8042. The loop has not been run again with the new estimate. On the schematic without wiring, `make signoff` at commit e4973ba meets frequency_linearity at every corner, with R2 from 0.98975 at ss to 0.99221.

## Checks of the loop's own figures

The score's margins and the area estimate are worked by hand in `tests/test_sizing.py`, with each row just inside and just past its limit, the least margin found in either order of the figures, a failed corner and a missing or garbled figure. The wiring that the hand model adds on N1 is checked against Simpson's rule over the model's own sink current (`tests/test_hand_model.py::test_wiring_on_n1_worked_by_hand`). The R2, gain and current of the final step are the settled ring's, which signoff's sweep bench measures again on the committed schematic at every `make signoff`. The loop's spread over ten seeds of the ring (0.226 for trial 38, 0.099 before) was compared with signoff's mc bench over 40 samples (0.190 and 0.1146), which lies within a factor of 1.2 of it.

The hand model is a weak filter for R2. For the sizes before the loop it gave R2 of 0.9868 at ff with the wiring, where the stage bench gave 0.9683 and the settled ring 0.9680, so the model step prunes on area, current and the budget rather than on R2 (design review case 37). In the ten trials that ran every step, the stage bench's R2 lay within 0.0035 of the settled ring's at the corner where it ran.
