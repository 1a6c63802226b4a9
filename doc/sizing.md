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

A trial is scored in steps, cheapest first, and after each of the middle steps a trial whose score falls below the median of the finished trials' scores at that step is pruned (Optuna's median pruner, from the fifth finished trial).

| Step | What runs | Figures |
|---|---|---|
| area | the stage and the bias drawn by the layout generator, and the stage extracted by `signoff extract` with lumped capacitance | block area, wiring on N1, N2 and OUT |
| model | device fits and capacitance curves of the trial's sizes at the five corners, and the hand model with the wiring added | R2, gain and current at each corner |
| stage | the stage bench at the corner where the model leaves the least margin, with the wiring added | R2, gain and current that the stage implies there |
| ring | the settled ring at the seven VCON points and five corners, ten mismatch seeds of the ring at tt and VCON 0.5 VDD, and the current budget at the seven benched conditions | the trial's score |

The final score is the least of these margins:

| Figure | Margin |
|---|---|
| R2 at each corner | (R2 - 0.985) / (1 - 0.985) |
| gain at each corner | (gain - 15 %/V) / 15 %/V |
| largest supply current over the seven points, at each corner | (5 nA - current) / 5 nA |
| sigma/mean of the frequency over seeds 1 to 10 at tt | (0.25 - spread) / 0.25 |
| least ratio of the current budget | (ratio - 3) / 3 |
| block area | (3000 um2 - area) / 3000 um2 |

R2 is held to 0.985, a design target above the limit of 0.98, and its margin is the share of the room between the target and a straight line, so that a trial 0.0015 under the target scores -0.1. The wiring that the trial's own extracted stage has on N1, N2 and OUT is added to each stage as a capacitor to VSS, because N2's wiring alone took R2 at ff from 0.9781 to 0.9690 in the stage bench (design review case 47). The block area is three stages and the bias as drawn, plus 2.5 um times the perimeter of a square of that area for the block's rings; the buffer, the output switch and the routing between the cells are not counted. A corner whose run aborts or whose ring does not settle fails the trial.
