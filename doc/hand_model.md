# Hand model of the period

The hand model computes the period of the ring of three delay stages and one bias from a few device equations, so that you can see why the ring runs at the rate it does and so that a bench can size its stop time before it runs. It lives in `abbmatchcells/model/` and reads two committed tables, `fits.toml` and `capacitance.toml`, which `make fits` writes from ngspice runs of the devices at their drawn sizes. The model agrees with the settled ring within 0.93 to 1.04 at every corner, condition and VCON point that `make model-check` runs, against the factor of 1.5 that the specification allows at tt.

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

`period.bound(condition)` is the model's longest period over the seven VCON points (or at one share of VDD with `share=`) times 1.5, the factor that the model is held to. With `mismatch=True` it is multiplied by 2.3, the slowest mismatch sample over the tt period in the plan's review ring. A run at VDD 0.9 V takes its corner's own condition (`period.bound("fs_0v9")`), because the slowing from 1.8 V to 0.9 V differs by corner: the longest period grows 1.83 times at tt, 4.59 times at fs and 3.35 times at ss, while sf's shrinks to 0.88 times (design review case 38). The model raises a `ValueError` for an unknown condition, a VCON outside the supply, a condition without fits, or a sizes file whose roles no longer have the fitted sizes (run `make fits` after a size changes).

## How the period is built

The equations are those of the reference paper, "A Highly Linear Ultra-Low-Area-and-Power CMOS Voltage-Controlled Oscillator for Autonomous Microsystems", section "4.1. Large Time Constants with Nanometer Technologies", equations (2) to (4). The channel current of a device in weak inversion is

I = I_S 10^((VGS - VTH0 + lambda VDS + gamma VBS) / S) (1 + VDS / VA) (1 - exp(-VDS / UT)), with S = n UT ln 10 and UT = kT/q.

I_S is the current at VGS = VTH0, where VTH0 is the kit's own threshold of the device with 50 mV on its drain, read from the same run. lambda is the paper's drain term (DIBL) and gamma its body effect. The paper's exponential drain term does not follow these long devices: their current rises in proportion to the drain voltage from 0.2 V to VDD (0.669 pA at 0.2 V and 1.253 pA at 1.8 V for the 0.42/2 um nfet at VGS 0.1 V in the tt sweep of `make fits`). The fit therefore carries a linear factor 1 + VDS/VA as well, and it puts lambda at or near zero at every condition (at most 0.0062, for the off pfet at -20 C). Every fitted device also carries a reverse current for each junction, I_J (1 - exp(-V/UT)) (1 + k V), and each pfet a gate-induced drain leakage term, A VDG exp(-B/VDG), because an off pfet with its drain near VSS leaks mostly by GIDL. GIDL and the junctions flow to the body, so a device's drain and source currents differ by them.

From the fits, the model follows the stage's own order:

1. The bias. VBN is where the diode nfet carries what the four off pfets' drains and the four off nfets' sources give the node (the off nfets' source junctions leak part of their channel current back to VSS). VBP is where the diode pfet carries the mirror nfet's current at its own drain voltage.
2. The copies. The sink, the mirror and the limits carry the reference scaled by their unit counts and by their own drain voltages through the fitted drain term. At tt the sink carries 1.812 pA with N1 at 1.8 V and 1.100 pA at 0.45 V for a reference of 0.912 pA.
3. The trip level. The thyristor pfet's current is found where its four limits and the pfet itself carry the same current into N2. The trip level is the N1 at which trip_n, with its source on the diode trip_shift at that current and 0.1 V across it, can no longer carry it.
4. Td. The sink, less reset_p's leakage into N1, carries N1 from VDD down to the trip level: Td is the integral of C(V) dV / I(V), with C the sum of C1 at N1 - VCON and N1's parasitic capacitance at V. Then N2 rises on the thyristor pfet's current until output_p gives way to the output's pull-down, and OUT falls to VDD/2 on the four output_n limits. Each edge is its node's charge over the swing divided by the current that moves it.
5. Tf. The eight reset limits lift N1 from VSS back to the trip level against the sink and the fired thyristor nfet, and OUT rises to VDD/2 on the eight output_p limits.
6. The period is 3 (Td + Tf).

The ring's supply current is the bias's two branches plus, for each stage, the reset's charge and the sink's current through the reset, the sink while N1 rests near VDD, the thyristor pfet's current through trip_n and the output's leakage while N2 sits at the diode's voltage, and reset_p's and output_p's leakage. It leaves out the other off devices and comes out 6 % to 25 % under the ring's (`make model-check`), so it serves as an estimate only. Td = C VTH / I of the paper's equation (1) is not used, because a fixed capacitance misses the tuning.

## Device fits

`make fits` (`python -m abbmatchcells.model.fit`, about 10 s on 8 cores) runs `benches/devices.sp` at the twelve conditions and fits each device with SciPy's least squares, the drain current by its ratio and the source current by its error over the drain current. It also runs the capacitance benches below and writes `abbmatchcells/model/fits.toml` and `abbmatchcells/model/capacitance.toml`. The device lines of the deck carry the sizes as plain numbers, because at ff and ss ngspice gives another off-current for a size written as a parameter (design review case 35). Each device is swept alone at its drawn size, with the drain from 0.1 V to VDD:

| Device | Role | Swept |
|---|---|---|
| off_n | leak_n, 0.42/0.5 um | VGS 0 to 0.15 V, source 0 to 0.3 V above the body |
| off_p | leak_p, reset_p, thyristor_p and output_p, 0.42/0.5 um | VSG 0 (fully off) and 0.3 to 0.4 V (the thyristor pfet), drain from VDD down to 0 |
| n | the diodes, the sink, the mirror and the nfet limits, 0.42/2 um | VGS 0 to 0.3 V |
| p | the diode pfet and the pfet limits, 0.42/2 um | VSG 0.3 to 0.5 V |
| stack | trip_n, two 0.42/2 um in series | VGS 0.1 to 0.35 V, source 0 to 0.3 V |
| out_n | output_n, two 0.42/1 um in series | VGS 0 to 0.25 V, source 0 to 0.2 V |

The fitted table at tt, from `make fits`:

| Device | I_S (A) | VTH0 (V) | n | 1/VA (1/V) | gamma (V/V) | GIDL scale (A/V) | GIDL field (V) | Junction (A) |
|---|---|---|---|---|---|---|---|---|
| off_n | 4.099e-07 | 0.616 | 1.524 | 0.312 | 0.291 | not fitted | | 1.07e-14 |
| off_p | 8.435e-06 | 0.882 | 1.390 | 0.200 | | 1.02e-08 | 19.30 | 9.81e-15 |
| n | 5.023e-08 | 0.546 | 1.519 | 0.617 | | not fitted | | 9.31e-15 |
| p | 8.782e-07 | 0.906 | 1.347 | 0.068 | | 9.60e-09 | 18.30 | 9.02e-15 |
| stack | 3.358e-08 | 0.546 | 1.486 | 0.218 | 0.272 | not fitted | | 2.14e-14 |
| out_n | 9.524e-08 | 0.577 | 1.492 | 0.137 | 0.285 | not fitted | | 1.98e-14 |

The largest relative residual of each fit over its sweep, in percent:

| Device | tt | ff | ss | fs | sf | tt 85 C | tt -20 C | tt 0.9 V | ff 0.9 V | ss 0.9 V | fs 0.9 V | sf 0.9 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off_n | 6.8 | 6.8 | 6.6 | 5.6 | 7.1 | 6.2 | 4.0 | 7.1 | 7.1 | 6.9 | 5.8 | 7.5 |
| off_p | 2.8 | 2.8 | 2.8 | 12.7 | 13.6 | 10.4 | 23.8 | 2.7 | 2.7 | 2.7 | 11.4 | 2.7 |
| n | 1.8 | 2.2 | 1.3 | 1.3 | 2.7 | 2.9 | 1.4 | 1.5 | 1.9 | 1.2 | 1.0 | 2.4 |
| p | 3.2 | 4.1 | 2.7 | 6.5 | 3.3 | 4.8 | 6.3 | 2.9 | 3.8 | 2.2 | 6.1 | 1.8 |
| stack | 11.0 | 11.8 | 10.3 | 9.3 | 14.0 | 12.8 | 17.4 | 10.1 | 10.4 | 9.8 | 9.1 | 11.9 |
| out_n | 8.1 | 5.7 | 11.8 | 23.5 | 7.3 | 7.4 | 61.8 | 7.8 | 4.9 | 11.8 | 23.6 | 6.0 |

The largest residuals sit where the junction current outweighs the channel: a stack with its source 0.2 to 0.3 V above the body and little gate drive, and at -20 C, where the off nfets' source current turns round. Near the bias points that set the period, the fits hold within a few percent: the model's VBN lies within 2 mV of the bias's operating point in ngspice at every condition, and the diode's channel current within 0.6 % at the five corners, 1.4 % at 85 C, 3.9 % at -20 C, and 0.5 % (sf) to 5.3 % (fs) at VDD 0.9 V (`tests/test_hand_model.py::test_bias_against_operating_point`).

## Capacitance

C1's curve against its gate-to-VCON voltage is the capacitor study of `doc/delay_element.md` (`benches/capacitor.sp`), grouped by that difference, at each condition. N1's parasitic capacitance comes from `benches/n1_capacitance.sp`: one stage in its timing phase with C1 removed, loaded by a second stage, and N1 held by a source at every voltage from 0 to VDD while a 10 Hz signal measures the charge that N1 takes. In the tt run of `make fits` it is 7.4 to 20.7 fF between the trip level and VDD:

| N1 (V) | 0 | 0.18 | 0.36 | 0.54 | 0.72 | 0.90 | 1.08 | 1.26 | 1.44 | 1.62 | 1.80 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Parasitic at tt (fF) | 17.22 | 12.13 | 12.27 | 7.38 | 10.58 | 12.97 | 13.99 | 14.45 | 20.70 | 13.78 | 12.94 |

The peak at 1.44 V is N2 starting to move, and the dip at 0.54 V is N2's pull on N1 near the trip. `benches/edge_capacitance.sp` gives N2's and OUT's capacitance as they switch, at 1 kHz, because the edges take about a millisecond and the slow nodes around them hold still meanwhile. At 10 Hz the loaded stage's N1 follows OUT, and a one-off run outside the repository gave a negative capacitance for OUT at ss. The same N1 deck run with C1 in place gives back C1's own curve to 0.001 fF at tt (`tests/test_hand_model.py`).

## The model against the settled ring

`make model-check` (`python -m abbmatchcells.model.check --csv doc/hand_model.csv`, 3 min 54 s with `--workers 6` on 8 cores) runs the model and, at each of the 84 points, the ring of three stages and one bias of `benches/ring.sp` on the schematic, with the model's bound as its period bound and tmax 0.3 % of the shortest period that the model allows. Each ring period is taken once the ring has settled (two consecutive periods within 0.5 %, with at most three periods before). The ratio of the model's period to the ring's:

| Condition | 0.2 VDD | 0.3 VDD | 0.4 VDD | 0.5 VDD | 0.6 VDD | 0.7 VDD | 0.8 VDD |
|---|---|---|---|---|---|---|---|
| tt | 0.978 | 0.981 | 0.981 | 0.980 | 0.976 | 0.965 | 0.949 |
| ff | 0.985 | 0.987 | 0.987 | 0.986 | 0.981 | 0.969 | 0.954 |
| ss | 0.970 | 0.976 | 0.977 | 0.976 | 0.973 | 0.965 | 0.950 |
| fs | 0.979 | 0.983 | 0.984 | 0.983 | 0.980 | 0.970 | 0.955 |
| sf | 0.985 | 0.989 | 0.990 | 0.990 | 0.987 | 0.977 | 0.959 |
| tt, 85 C | 1.024 | 1.024 | 1.022 | 1.016 | 1.005 | 0.989 | 0.977 |
| tt, VDD 0.9 V | 1.013 | 1.018 | 1.022 | 1.022 | 1.018 | 1.011 | 1.001 |
| tt, -20 C | 0.932 | 0.940 | 0.944 | 0.945 | 0.945 | 0.945 | 0.942 |
| ff, VDD 0.9 V | 1.015 | 1.020 | 1.024 | 1.023 | 1.019 | 1.012 | 1.003 |
| ss, VDD 0.9 V | 1.016 | 1.022 | 1.026 | 1.026 | 1.022 | 1.013 | 1.003 |
| fs, VDD 0.9 V | 1.014 | 1.015 | 1.014 | 1.010 | 1.002 | 0.993 | 0.983 |
| sf, VDD 0.9 V | 1.026 | 1.034 | 1.039 | 1.040 | 1.037 | 1.032 | 1.024 |

| Condition | Model at 0.5 VDD (ms) | Ring at 0.5 VDD (ms) | R2, model | R2, ring | Gain, model (%/V) | Gain, ring (%/V) |
|---|---|---|---|---|---|---|
| tt | 155.21 | 158.41 | 0.9930 | 0.9887 | 52.9 | 50.2 |
| ff | 148.11 | 150.23 | 0.9886 | 0.9786 | 49.4 | 46.4 |
| ss | 144.09 | 147.62 | 0.9926 | 0.9934 | 56.0 | 54.0 |
| fs | 219.25 | 223.09 | 0.9933 | 0.9915 | 54.9 | 52.5 |
| sf | 83.20 | 84.04 | 0.9931 | 0.9874 | 51.9 | 49.5 |
| tt, 85 C | 19.41 | 19.10 | 0.9754 | 0.9557 | 45.4 | 40.9 |
| tt, VDD 0.9 V | 290.38 | 284.15 | 0.9799 | 0.9865 | 119.8 | 117.1 |
| tt, -20 C | 317.72 | 336.17 | 0.9748 | 0.9794 | 58.4 | 59.1 |
| ff, VDD 0.9 V | 159.01 | 155.36 | 0.9821 | 0.9879 | 118.5 | 115.9 |
| ss, VDD 0.9 V | 491.81 | 479.40 | 0.9772 | 0.9848 | 121.4 | 118.4 |
| fs, VDD 0.9 V | 1008.53 | 998.81 | 0.9872 | 0.9915 | 121.4 | 115.3 |
| sf, VDD 0.9 V | 76.32 | 73.36 | 0.9709 | 0.9788 | 117.4 | 116.5 |

Points outside a factor of 1.5: none. The bound held every ring period with room, the closest at tt_m20c, 0.2 VDD (443 ms against 619 ms).

![Hand model against the settled ring](hand_model.png)

`make plots` draws the picture from `doc/hand_model.csv`. `tests/test_hand_model.py` runs the tt point in CI and fails outside a factor of 1.5 either way, and holds the model's trip level, bias, sink current and parasitic method against ngspice:

| Figure at tt | Model | ngspice | Run |
|---|---|---|---|
| Period at 0.5 VDD | 155.21 ms | 158.41 ms, the settled ring | `test_model_within_factor_of_settled_ring_at_tt` |
| VBN, VBP | 0.1146 V, 1.3559 V | 0.1147 V, 1.3563 V, the bias's operating point | `test_bias_against_operating_point` |
| Diode nfet's channel current | 0.9029 pA | 0.9035 pA | `test_bias_against_operating_point` |
| Sink with N1 at 1.8 V and 0.45 V | 1.812 pA, 1.100 pA | 1.820 pA, 1.108 pA, two DC points | `test_sink_against_dc_points` |
| Trip level | 0.460 V | 0.404 V, N1 when OUT falls in the stage bench | `test_trip_level_against_stage_bench` |
| Ring supply current | 0.0123 nA | 0.0146 nA, the settled ring | `test_model_within_factor_of_settled_ring_at_tt` |

N1 keeps falling on the sink while N2 rises and OUT falls, so N1 at OUT's fall lies 0.056 V under the trip level, and the model counts that time in its edges.

## Where the model falls short

- The model's R2 differs from the ring's by up to 0.0100 at the five corners, above it at four of them (ff: 0.9886 against 0.9786), and lies 0.0197 above it at 85 C, because its period runs 4 % to 5 % short at 0.8 VDD against 1 % to 3 % at 0.2 to 0.5 VDD, where Tf and Td bend the ring's curve most. It can't stand in for the ring on the frequency_linearity row, and a sizing loop must score linearity on the ring.
- The parasitic capacitance is a small-signal figure at fixed N1, and the edges use the capacitance of a node held while its neighbours hold still. Both are approximations of a large swing, and they leave Td 0.5 % to 5 % short at 1.8 V and 27 C.
- At -20 C the model runs 5.5 % to 6.8 % fast, the most of any condition, where the off pfet's fit is worst.
- The model has no mismatch. The bound for a mismatch run takes the plan's factor of 2.3 instead.
- The model has fits at 1.8 V and 0.9 V only, so it gives no bound at a supply between them.
