* Delay element bench: one stage driven by clean input edges
*
* Each point runs a reset, a race, a hold of one Td, a reset of one Td and a
* second race, as the stage sees them in a ring of three, and reports the second
* race (Td) and the delay of the output's rise after the reset began (Tf). A
* ring of three such stages has a period of 3 (Td + Tf). The transient is ended
* by events (the output's fall, the hold and reset windows measured in Td) and
* by a count of time points, never by a stop time.
* A first race with a coarse step sizes tmax, which is then 0.3 % of the
* period of a ring of three such stages (0.9 % of this Td).
*
* The runner supplies the header and the cells, and for the capacitor
* sensitivities one more capacitor on N1 or N2 (python -m abbmatchcells.bench.stage).

.param tshare=0.009 steps=400000 settle=20u
.csparam tshare={tshare}
.csparam steps={steps}
.csparam settle={settle}
.csparam vddv={vdd}

VDDD vddd 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VCOND vcond 0 {vdd/2}
VCONL vconl 0 {vdd/2}
* the source steps; 1 Gohm gives the edge a few us and a starved driver's peak
VIN vin 0 dc 0
RIN vin in 1g

XBIAS vddb 0 vbn vbp delay_bias
XDUT in out vddd 0 vcond vbn vbp delay_stage
XLOAD out load vddl 0 vconl vbn vbp delay_stage


.control
let vhalf = vddv / 2
let vlow = vddv / 10
let vn1trip = vddv - 0.1

foreach k 1 2 3 4 5 6 7
  let vc = (0.1 + 0.1 * $k) * vddv
  reset
  alter vcond dc = $&vc
  alter vconl dc = $&vc
  alter vin dc = 0
  destroy all

  * size tmax from a first race with 1 ms steps
  delete all
  stop after $&steps
  stop when time > $&settle
  tran 1m 1000 0 1m
  alter vin dc = $&vddv
  delete all
  stop after $&steps
  stop when v(out) < $&vlow
  resume
  if v(out)[length(time) - 1] > vhalf
    echo stage: no fire in the sizing race at point $k
    quit 1
  end
  let tmax = (time[length(time) - 1] - settle) * tshare
  set tmax = "$&tmax"
  reset
  alter vcond dc = $&vc
  alter vconl dc = $&vc
  alter vin dc = 0
  destroy all

  * reset from the operating point with IN low
  delete all
  stop after $&steps
  stop when time > $&settle
  tran 1u 1000 0 $tmax
  let t_rise1 = time[length(time) - 1]

  * first race, until the output has fallen
  alter vin dc = $&vddv
  delete all
  stop after $&steps
  stop when v(out) < $&vlow
  resume
  let t_fire1 = time[length(time) - 1]
  if v(out)[length(time) - 1] > vhalf
    echo stage: no fire in the first race at point $k
    quit 1
  end
  let td1 = t_fire1 - t_rise1

  * hold for one Td, then reset for one Td
  delete all
  stop after $&steps
  let t_end = t_fire1 + td1
  stop when time > $&t_end
  resume
  alter vin dc = 0
  let t_fall = time[length(time) - 1]
  delete all
  stop after $&steps
  let t_end = t_fall + td1
  stop when time > $&t_end
  resume
  let t_rise2 = time[length(time) - 1]
  if v(xdut.n1)[length(time) - 1] < vddv - 0.05
    echo stage: N1 is not reset within one Td at point $k
    quit 1
  end

  * second race: the one reported
  alter vin dc = $&vddv
  delete all
  stop after $&steps
  stop when v(out) < $&vlow
  resume
  let t_fire2 = time[length(time) - 1]
  if v(out)[length(time) - 1] > vhalf
    echo stage: no fire in the second race at point $k
    quit 1
  end

  meas tran t_out when v(out) = $&vhalf fall = 2
  meas tran t_back when v(out) = $&vhalf rise = 1 td = $&t_fall
  meas tran t_n1 when v(xdut.n1) = $&vn1trip fall = last
  meas tran n2_base find v(xdut.n2) at = $&t_rise2
  let n2trip = n2_base + 0.1
  meas tran t_n2 when v(xdut.n2) = $&n2trip rise = last
  meas tran n1_trip_v find v(xdut.n1) at = t_n2
  meas tran n1_fire_v find v(xdut.n1) at = t_out
  meas tran q_vdd integ i(vddd) from = $&t_rise1 to = $&t_rise2
  meas tran q_vcon integ i(vcond) from = $&t_rise1 to = $&t_rise2
  meas tran q_bias integ i(vddb) from = $&t_rise1 to = $&t_rise2
  meas tran i_peak min i(vddd) from = $&t_rise1 to = $&t_fire2

  let cycle = t_rise2 - t_rise1
  let td_ms = (t_out - t_rise2) * 1e3
  let tf_ms = (t_back - t_fall) * 1e3
  let td1_ms = td1 * 1e3
  let n1_first_ms = (t_n1 - t_rise2) * 1e3
  let n2_first_ms = (t_n2 - t_rise2) * 1e3
  let ivdd_na = -q_vdd / cycle * 1e9
  let ivcon_na = -q_vcon / cycle * 1e9
  let ibias_na = -q_bias / cycle * 1e9
  let ipeak_na = -i_peak * 1e9
  let cycle_ms = cycle * 1e3
  let tmax_us = $tmax * 1e6
  echo td_ms_p$k = $&td_ms
  echo tf_ms_p$k = $&tf_ms
  echo tmax_us_p$k = $&tmax_us
  echo td1_ms_p$k = $&td1_ms
  echo n1_trip_ms_p$k = $&n1_first_ms
  echo n2_trip_ms_p$k = $&n2_first_ms
  echo cycle_ms_p$k = $&cycle_ms
  echo n1_trip_v_p$k = $&n1_trip_v
  echo n1_fire_v_p$k = $&n1_fire_v
  echo ivdd_na_p$k = $&ivdd_na
  echo ivcon_na_p$k = $&ivcon_na
  echo ibias_na_p$k = $&ibias_na
  echo ipeak_na_p$k = $&ipeak_na
end
.endc
.end
