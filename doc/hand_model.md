# Hand model of the period

The hand model computes the period of the ring of three delay stages and one bias from a few device equations, so that you can see why the ring runs at the rate it does and so that a bench can size its stop time before it runs. It lives in `abbmatchcells/model/` and reads two committed tables, `fits.toml` and `capacitance.toml`, which `make fits` writes from ngspice runs of the devices at their drawn sizes. The model agrees with the settled ring within 0.95 to 1.08 at every corner, condition and VCON point that `make model-check` runs, against the factor of 1.5 that the specification allows at tt.

## Using the model

```
python -m abbmatchcells.model tt ff tt_0v9
```

prints, for each condition, the bias, the trip level, and at the seven VCON points the period, the frequency, Td, Tf, the sink's current at VDD and at the trip, and the ring's supply current, followed by the R2 and gain of a straight line through the frequencies and the period bounds. The conditions are the five corners at 27 C and 1.8 V, `tt_85c`, `tt_m20c` (tt at -20 C), and the five corners at VDD 0.9 V (`tt_0v9`, `ff_0v9`, `ss_0v9`, `fs_0v9` and `sf_0v9`). From Python:

```python
from abbmatchcells.model import period

stage = period.Stage("ss")
figures = stage.delays(0.5)          # Td, Tf and the period in s at VCON 0.5 VDD, and the currents in A
stop = 4 * period.bound("ss")        # a bench's stop time for 4 periods at ss
```

`period.bound(condition)` is the model's longest period over the seven VCON points (or at one share of VDD with `share=`) times 1.5, the factor that the model is held to. With `mismatch=True` it is multiplied by 2.3, the slowest mismatch sample over the tt period in the plan's review ring. A run at VDD 0.9 V takes its corner's own condition (`period.bound("fs_0v9")`), because the slowing from 1.8 V to 0.9 V differs by corner: the longest period grows 1.63 times at tt, 4.11 times at fs and 2.85 times at ss, while ff's shrinks to 0.97 times and sf's to 0.79 times (design review case 38, figures from `tests/test_hand_model.py::test_low_supply_slowing_differs_by_corner` at commit e4973ba). The model raises a `ValueError` for an unknown condition, a VCON outside the supply, a condition without fits, or a sizes file whose roles no longer have the fitted sizes (run `make fits` after a size changes).

## How the period is built

The equations are those of the reference paper, "A Highly Linear Ultra-Low-Area-and-Power CMOS Voltage-Controlled Oscillator for Autonomous Microsystems", section "4.1. Large Time Constants with Nanometer Technologies", equations (2) to (4). The channel current of a device in weak inversion is

I = I_S 10^((VGS - VTH0 + lambda VDS + gamma VBS) / S) (1 + VDS / VA) (1 - exp(-VDS / UT)), with S = n UT ln 10 and UT = kT/q.

I_S is the current at VGS = VTH0, where VTH0 is the kit's own threshold of the device with 50 mV on its drain, read from the same run. lambda is the paper's drain term (DIBL) and gamma its body effect. The paper's exponential drain term does not follow these long devices: their current rises linearly with the drain voltage from about 0.3 V to VDD (0.869 pA at 0.2 V and 1.269 pA at 1.8 V for the 0.42/1 um nfet at VGS 0.1 V in the tt sweep of `make fits` at commit e4973ba). The fit therefore carries a linear factor 1 + VDS/VA as well, and it puts lambda at or near zero at every condition (at most 0.0062, for the off pfet at -20 C). Every fitted device also carries a reverse current for each junction, I_J (1 - exp(-V/UT)) (1 + k V), and each pfet a gate-induced drain leakage term, A VDG exp(-B/VDG), because an off pfet with its drain near VSS leaks mostly by GIDL. GIDL and the junctions flow to the body, so a device's drain and source currents differ by them.

From the fits, the model follows the stage's own order:

1. The bias. VBN is where the diode nfet carries what the four off pfets' drains and the four off nfets' sources give the node (the off nfets' source junctions leak part of their channel current back to VSS). VBP is where the diode pfet carries the mirror nfet's current at its own drain voltage.
2. The copies. The sink, the mirror and the limits carry the reference scaled by their unit counts and by their own drain voltages through the fitted drain term. At tt the sink carries 1.481 pA with N1 at 1.8 V and 1.089 pA at 0.45 V for a reference of 0.972 pA (`python -m abbmatchcells.model tt` at commit e4973ba).
3. The trip level. The thyristor pfet's current is found where its four limits and the pfet itself carry the same current into N2. The trip level is the N1 at which trip_n, with its source on the diode trip_shift at that current and 0.1 V across it, can no longer carry it.
4. Td. The sink, less reset_p's leakage into N1, carries N1 from VDD down to the trip level: Td is the integral of C(V) dV / I(V), with C the sum of C1 at N1 - VCON and N1's parasitic capacitance at V. Then N2 rises on the thyristor pfet's current until output_p gives way to the output's pull-down, and OUT falls to VDD/2 on the four output_n limits. Each edge is its node's charge over the swing divided by the current that moves it.
5. Tf. The eight reset limits lift N1 from VSS back to the trip level against the sink and the fired thyristor nfet, and OUT rises to VDD/2 on the eight output_p limits.
6. The period is 3 (Td + Tf).

The ring's supply current is the bias's two branches plus, for each stage, the reset's charge and the sink's current through the reset, the sink while N1 rests near VDD, the thyristor pfet's current through trip_n and the output's leakage while N2 sits at the diode's voltage, and reset_p's and output_p's leakage. It leaves out the other off devices and comes out 5 % to 26 % under the ring's (`make model-check` at commit e4973ba), so it serves as an estimate only. Td = C VTH / I of the paper's equation (1) is not used, because a fixed capacitance misses the tuning.

## Device fits

`make fits` (`python -m abbmatchcells.model.fit`, about 10 s on 8 cores) runs `benches/devices.sp` at the twelve conditions and fits each device with SciPy's least squares, the drain current by its ratio and the source current by its error over the drain current. It also runs the capacitance benches below and writes `abbmatchcells/model/fits.toml` and `abbmatchcells/model/capacitance.toml`. The device lines of the deck carry the sizes as plain numbers, because at ff and ss ngspice gives another off-current for a size written as a parameter (design review case 35). Each device is swept alone at its drawn size, with the drain from 0.1 V to VDD:

| Device | Role | Swept |
|---|---|---|
| off_n | leak_n, 0.42/0.5 um | VGS 0 to 0.15 V, source 0 to 0.3 V above the body |
| off_p | leak_p, reset_p, thyristor_p and output_p, 0.42/0.5 um | VSG 0 (fully off) and 0.3 to 0.4 V (the thyristor pfet), drain from VDD down to 0 |
| n | the diodes, the sink, the mirror and the nfet limits, 0.42/1 um | VGS 0 to 0.3 V |
| p | the diode pfet and the pfet limits, 0.55/1 um | VSG 0.3 to 0.5 V |
| stack | trip_n, two 0.55/2 um in series | VGS 0.1 to 0.35 V, source 0 to 0.3 V |
| out_n | output_n, two 0.42/1 um in series | VGS 0 to 0.25 V, source 0 to 0.2 V |

The fitted table at tt, from `make fits` at commit e4973ba (2026-12-25):

| Device | I_S (A) | VTH0 (V) | n | 1/VA (1/V) | gamma (V/V) | GIDL scale (A/V) | GIDL field (V) | Junction (A) |
|---|---|---|---|---|---|---|---|---|
| off_n | 4.099e-07 | 0.616 | 1.524 | 0.312 | 0.291 | not fitted | | 1.07e-14 |
| off_p | 8.435e-06 | 0.882 | 1.390 | 0.200 | | 1.02e-08 | 19.30 | 9.81e-15 |
| n | 1.413e-07 | 0.577 | 1.528 | 0.305 | | not fitted | | 9.29e-15 |
| p | 4.815e-06 | 0.916 | 1.329 | 0.058 | | 1.69e-08 | 18.94 | 4.84e-15 |
| stack | 3.702e-08 | 0.548 | 1.485 | 0.133 | 0.276 | not fitted | | 2.14e-14 |
| out_n | 9.524e-08 | 0.577 | 1.492 | 0.137 | 0.285 | not fitted | | 1.98e-14 |

The largest relative residual of each fit over its sweep, in percent, from the same run:

| Device | tt | ff | ss | fs | sf | tt 85 C | tt -20 C | tt 0.9 V | ff 0.9 V | ss 0.9 V | fs 0.9 V | sf 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off_n | 6.8 | 6.8 | 6.6 | 5.6 | 7.1 | 6.2 | 4.0 | 7.1 | 7.1 | 6.9 | 5.8 | 7.5 |
| off_p | 2.8 | 2.8 | 2.8 | 12.7 | 13.6 | 10.4 | 23.8 | 2.7 | 2.7 | 2.7 | 11.4 | 2.7 |
| n | 2.3 | 2.9 | 1.9 | 1.9 | 3.1 | 3.1 | 2.4 | 1.5 | 2.0 | 1.2 | 1.1 | 2.3 |
| p | 7.4 | 7.4 | 7.7 | 10.2 | 3.3 | 8.6 | 5.8 | 6.6 | 6.6 | 6.8 | 9.7 | 2.8 |
| stack | 9.5 | 10.2 | 9.4 | 8.9 | 11.5 | 11.2 | 19.1 | 10.0 | 10.1 | 9.8 | 9.1 | 10.9 |
| out_n | 8.1 | 5.7 | 11.8 | 23.5 | 7.3 | 7.4 | 61.8 | 7.8 | 4.9 | 11.8 | 23.6 | 6.0 |

The largest residuals sit where the junction current outweighs the channel: a stack with its source 0.2 to 0.3 V above the body and little gate drive, and at -20 C, where the off nfets' source current turns round. The 0.55/1 um pfet of the sizing loop fits less closely than the 0.42/2 um pfet before it (1.8 % to 6.5 %), and its worst points lie at the ends of the drain sweep, 0.15 V across it at tt and 85 C and the whole supply at fs. Near the bias points that set the period, the fits hold within a few percent. The model's VBN lies within 1.1 mV of the bias's operating point in ngspice at every condition, and VBP within 1.2 mV except at fs and VDD 0.9 V (4.7 mV). The diode's channel current agrees within 0.4 % at the five corners, 0.8 % at 85 C, 3.8 % at -20 C, and 0.7 % (sf) to 3.6 % (fs) at VDD 0.9 V (`tests/test_hand_model.py::test_bias_against_operating_point` at commit e4973ba).

## Capacitance

C1's curve against its gate-to-VCON voltage is the capacitor study of `doc/delay_element.md` (`benches/capacitor.sp`), grouped by that difference, at each condition. N1's parasitic capacitance comes from `benches/n1_capacitance.sp`: one stage in its timing phase with C1 removed, loaded by a second stage, and N1 held by a source at every voltage from 0 to VDD while a 10 Hz signal measures the charge that N1 takes. In the tt run of `make fits` at commit e4973ba it is 9.2 to 28.7 fF between the trip level and VDD:

| N1 (V) | 0 | 0.18 | 0.36 | 0.54 | 0.72 | 0.90 | 1.08 | 1.26 | 1.44 | 1.62 | 1.80 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Parasitic at tt (fF) | 16.08 | 13.01 | 13.06 | 9.19 | 13.28 | 16.48 | 17.85 | 18.50 | 28.67 | 17.48 | 16.18 |

The peak at 1.44 V is N2 starting to move, and the dip at 0.54 V is N2's pull on N1 near the trip. `benches/edge_capacitance.sp` gives N2's and OUT's capacitance as they switch, at 1 kHz, because the edges take about a millisecond and the slow nodes around them hold still meanwhile. At 10 Hz the loaded stage's N1 follows OUT, and a one-off run outside the repository, with the sizes before the sizing loop, gave a negative capacitance for OUT at ss. The same N1 deck run with C1 in place gives back C1's own curve to 0.001 fF at tt (`tests/test_hand_model.py::test_parasitic_method_gives_back_c1` at commit e4973ba).

## The model against the settled ring

`make model-check` (`python -m abbmatchcells.model.check --csv doc/hand_model.csv`) runs the model and, at each of the 84 points, the ring of three stages and one bias of `benches/ring.sp` on the schematic, with the model's bound as its period bound and tmax 0.3 % of the shortest period that the model allows. Each ring period is taken once the ring has settled (two consecutive periods within 0.5 %, with at most three periods before). The tables below come from that command with `--workers 6` at commit e4973ba on 2026-12-25, which took 3 min 51 s on 8 cores shared with other runs. The ratio of the model's period to the ring's:

| Condition | 0.2 VDD | 0.3 VDD | 0.4 VDD | 0.5 VDD | 0.6 VDD | 0.7 VDD | 0.8 VDD |
|---|---|---|---|---|---|---|---|
| tt | 1.003 | 1.006 | 1.006 | 1.006 | 1.004 | 0.997 | 0.983 |
| ff | 1.009 | 1.011 | 1.012 | 1.012 | 1.010 | 1.001 | 0.987 |
| ss | 0.994 | 0.999 | 1.000 | 1.000 | 0.999 | 0.993 | 0.980 |
| fs | 0.997 | 1.000 | 1.000 | 0.999 | 0.997 | 0.988 | 0.976 |
| sf | 1.013 | 1.017 | 1.019 | 1.020 | 1.020 | 1.013 | 0.998 |
| tt, 85 C | 1.066 | 1.068 | 1.067 | 1.064 | 1.057 | 1.044 | 1.031 |
| tt, VDD 0.9 V | 1.049 | 1.055 | 1.060 | 1.063 | 1.061 | 1.055 | 1.045 |
| tt, -20 C | 0.946 | 0.951 | 0.955 | 0.955 | 0.955 | 0.952 | 0.948 |
| ff, VDD 0.9 V | 1.046 | 1.052 | 1.057 | 1.059 | 1.057 | 1.051 | 1.043 |
| ss, VDD 0.9 V | 1.056 | 1.063 | 1.068 | 1.070 | 1.069 | 1.061 | 1.051 |
| fs, VDD 0.9 V | 1.040 | 1.042 | 1.043 | 1.041 | 1.035 | 1.026 | 1.015 |
| sf, VDD 0.9 V | 1.067 | 1.075 | 1.081 | 1.084 | 1.083 | 1.079 | 1.074 |

| Condition | Model at 0.5 VDD (ms) | Ring at 0.5 VDD (ms) | R2, model | R2, ring | Gain, model (%/V) | Gain, ring (%/V) |
|---|---|---|---|---|---|---|
| tt | 315.18 | 313.28 | 0.9914 | 0.9923 | 60.5 | 58.7 |
| ff | 286.80 | 283.39 | 0.9924 | 0.9902 | 57.7 | 55.8 |
| ss | 301.42 | 301.42 | 0.9863 | 0.9898 | 63.0 | 61.7 |
| fs | 453.85 | 454.36 | 0.9893 | 0.9916 | 63.1 | 61.1 |
| sf | 164.14 | 160.88 | 0.9918 | 0.9920 | 59.2 | 58.0 |
| tt, 85 C | 37.32 | 35.06 | 0.9877 | 0.9802 | 53.6 | 50.4 |
| tt, VDD 0.9 V | 527.73 | 496.58 | 0.9654 | 0.9731 | 135.9 | 134.9 |
| tt, -20 C | 665.96 | 697.16 | 0.9608 | 0.9658 | 64.7 | 64.7 |
| ff, VDD 0.9 V | 286.12 | 270.10 | 0.9678 | 0.9749 | 135.8 | 134.8 |
| ss, VDD 0.9 V | 877.16 | 819.55 | 0.9625 | 0.9710 | 136.2 | 134.9 |
| fs, VDD 0.9 V | 1863.39 | 1790.79 | 0.9750 | 0.9809 | 140.4 | 135.6 |
| sf, VDD 0.9 V | 137.14 | 126.55 | 0.9543 | 0.9619 | 130.1 | 130.8 |

Points outside a factor of 1.5: none. The bound held every ring period with room, the closest at tt_m20c, 0.2 VDD (920 ms against 1306 ms).

![Hand model against the settled ring](hand_model.png)

`make plots` draws the picture from `doc/hand_model.csv`. `tests/test_hand_model.py` runs the tt point in CI and fails outside a factor of 1.5 either way, and holds the model's trip level, bias, sink current and parasitic method against ngspice. The figures below are those that `pytest -s tests/test_hand_model.py` printed at commit e4973ba on 2026-12-25, except where the run column names another:

| Figure at tt | Model | ngspice | Run |
|---|---|---|---|
| Period at 0.5 VDD | 315.18 ms | 313.28 ms, the settled ring | `test_model_within_factor_of_settled_ring_at_tt` |
| VBN, VBP | 0.1060 V, 1.4028 V | 0.1064 V, 1.4038 V, the bias's operating point | `test_bias_against_operating_point` |
| Diode nfet's channel current | 0.9632 pA | 0.9615 pA | `test_bias_against_operating_point` |
| Sink with N1 at 1.8 V and 0.45 V | 1.481 pA, 1.089 pA | 1.491 pA, 1.108 pA, two DC points of the 0.42/1 um sink | `test_sink_against_dc_points`, which takes the sink's size from the sizes file since commit a1ac42e (the same figures as a run of its deck at commit e4973ba) |
| Trip level | 0.469 V | 0.430 V, N1 when OUT falls in the stage bench | `test_trip_level_against_stage_bench` |
| Ring supply current | 0.0130 nA | 0.0152 nA, the settled ring | `test_model_within_factor_of_settled_ring_at_tt` |

Up to commit e4973ba `test_sink_against_dc_points` drew the sink at 0.42/2 um, its size before the sizing loop, and passed on 0.898 pA against the model's 1.089 pA at 0.45 V only because `pytest.approx` kept its absolute tolerance of 1 pA (design review case 48). The test now takes the sink's size from the sizes file and holds both currents to 5 % with no absolute tolerance, and the bias test holds the diode's current the same way.

N1 keeps falling on the sink while N2 rises and OUT falls, so N1 at OUT's fall lies 0.039 V under the trip level, and the model counts that time in its edges.

## Where the model falls short

- The model's R2 differs from the ring's by up to 0.0035 at the five corners (ss: 0.9863 against 0.9898), above it at ff only, and by up to 0.0085 elsewhere, 0.0075 above it at 85 C and below it at -20 C and at VDD 0.9 V. At the five corners and at 85 C its period falls by 2 % to 4 % against the ring's between the middle of the range and 0.8 VDD, where Tf grows and the ring's curve bends most. It can't stand in for the ring on the frequency_linearity row, and the sizing loop (`doc/sizing.md`) scores linearity on the settled ring.
- The parasitic capacitance is a small-signal figure at fixed N1, and the edges use the capacitance of a node held while its neighbours hold still. Both are approximations of a large swing, and they leave Td between 2.4 % short and 2.3 % long of the ring's at 1.8 V and 27 C.
- At -20 C the model runs 4.5 % to 5.4 % fast, where the off pfet's fit is worst. At 85 C and at VDD 0.9 V it runs slow instead, by 1.5 % to 8.4 %, the most at sf and VDD 0.9 V.
- The model has no mismatch. The bound for a mismatch run takes the plan's factor of 2.3 instead.
- The model has fits at 1.8 V and 0.9 V only, so it gives no bound at a supply between them.
