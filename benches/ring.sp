* Ring of three delay stages started at rest
*
* Newton can't find the operating point of the ring itself, because the three
* stages give a loop gain near the limit of double precision, and ngspice then
* falls back to a short transient from power-up, which is not a rest state. The
* runner finds the rest point of one stage with its output tied to its input
* (rest.sp), which is the ring's operating point, and holds every stage node
* there with .ic lines for the transient's own operating point.
*
* After 1 us a charge of thermal-noise size is put on xs1's N1. tbound is the
* period bound, 1.25 times the period that the runner expects from the stage
* bench at the corner, and tmax is 0.24 % of the bound, which is 0.3 % of that
* period. A count of time points ends a run that never gets there.
*
* A falling edge of out1 counts once out1 has been above 0.9 VDD and then falls
* under 0.1 VDD, so a ring that hovers near its rest point counts none. Every
* period between two counted edges is printed, and the runner takes figures
* only from a ring that has settled: two consecutive periods agree within
* 0.5 %, and so on to the last. The ring may take up to settle periods from
* rest to get there, and the last measured periods are reported. With the kit's
* start-up settings the periods agree from the first one at every corner, so
* three periods to settle leave room for a slower start. The window holds one
* bound more than settle and measured together, for the escape from rest and
* the first edge.

.param tbound=0.2 settle=3 measured=3 tshare=0.0024 steps=200000 vcon_share=0.5
.param kick=4p kickstart=1u kickwidth=3u
.csparam tbound={tbound}
.csparam settle={settle}
.csparam measured={measured}
.csparam tshare={tshare}
.csparam steps={steps}
.csparam kickend={kickstart + kickwidth + 20n}
.csparam vddv={vdd}

VDD vdd 0 {vdd}
VCON vcon 0 {vcon_share*vdd}

XBIAS vdd 0 vbn vbp delay_bias
XS1 out3 out1 vdd 0 vcon vbn vbp delay_stage
XS2 out1 out2 vdd 0 vcon vbn vbp delay_stage
XS3 out2 out3 vdd 0 vcon vbn vbp delay_stage

* N1 holds about 24 fF at rest, where C1 is near depletion, so its kT/C noise
* is 0.4 mV rms. 4 pA for 3 us is 12 aC, a step of about 0.5 mV, and far
* shorter than any time constant of the stage.
IKICK 0 xs1.n1 pulse(0 {kick} {kickstart} 10n 10n {kickwidth})

.control
let tstop = (settle + measured + 1) * tbound
let tmax = tshare * tbound
let hi = 0.9 * vddv
let lo = 0.1 * vddv
let half = 0.5 * vddv
set tmax = "$&tmax"
set tstop = "$&tstop"
* take back the values as tran reads them, rounded to the digits of the text
let tmax = $tmax
let tstop = $tstop

* run from the held rest point
stop after $&steps
tran $tmax $tstop 0 $tmax
let t_end = time[length(time) - 1]
if t_end < tstop * (1 - 1e-9)
  echo ring: error: the run ended at $&t_end s before the end of the window at the guard of $&steps time points
  quit 1
end

* report the operating point, which is the first time point
let op_out1 = v(out1)[0]
let op_out2 = v(out2)[0]
let op_out3 = v(out3)[0]
echo op_out1 = $&op_out1
echo op_out2 = $&op_out2
echo op_out3 = $&op_out3
foreach s 1 2 3
  let op_n1 = v(xs{$s}.n1)[0]
  let op_n2 = v(xs{$s}.n2)[0]
  echo op_n1_xs$s = $&op_n1
  echo op_n2_xs$s = $&op_n2
end

* measure the perturbation on N1
meas tran kick_n1 find v(xs1.n1) at=$&kickend
let kick_mv = (kick_n1 - v(xs1.n1)[0]) * 1e3
echo kick_mv = $&kick_mv

* count falling edges of out1 and print every period between them
let edge_times = vector(length(time)) * 0
let edges = 0
let t = 0
let search = 1
while search
  let search = 0
  if t < tstop - tmax
    meas tran edge_peak max v(out1) from=$&t to=$&tstop
    if edge_peak > hi
      meas tran edge_start find v(out1) at=$&t
      let t_hi = t
      if edge_start <= hi
        meas tran edge_rise when v(out1)=$&hi rise=1 td=$&t
        let t_hi = edge_rise
      end
      if t_hi < tstop - tmax
        meas tran edge_floor min v(out1) from=$&t_hi to=$&tstop
        if edge_floor < lo
          meas tran edge_fall when v(out1)=$&lo fall=1 td=$&t_hi
          let edge_times[edges] = edge_fall
          if edges > 0
            let period_ms = (edge_fall - edge_times[edges - 1]) * 1e3
            echo period_{$&edges}_ms = $&period_ms
          end
          let edges = edges + 1
          let t = edge_fall
          let search = 1
        end
      end
    end
  end
end
echo edges = $&edges
echo settle_count = $&settle
echo measured = $&measured

* split the last measured periods into xs1's two delays, or take the swing over the window
let t_from = 0
let t_to = tstop
if edges >= measured + 1
  let t_from = edge_times[edges - 1 - measured]
  let t_to = edge_times[edges - 1]
  let td_sum = 0
  let tf_sum = 0
  let j = edges - 1 - measured
  while j < edges - 1
    let t_start = edge_times[j]
    meas tran in_fall when v(out3)=$&half fall=1 td=$&t_start
    meas tran out_rise when v(out1)=$&half rise=1 td=$&in_fall
    meas tran in_rise when v(out3)=$&half rise=1 td=$&out_rise
    meas tran out_fall when v(out1)=$&half fall=1 td=$&in_rise
    let tf_sum = tf_sum + out_rise - in_fall
    let td_sum = td_sum + out_fall - in_rise
    let j = j + 1
  end
  let td_ring_ms = td_sum / measured * 1e3
  let tf_ring_ms = tf_sum / measured * 1e3
  echo td_ring_ms = $&td_ring_ms
  echo tf_ring_ms = $&tf_ring_ms
  * supply current over the measured periods: VDD's, and the magnitude of VCON's
  meas tran q_vdd integ i(vdd) from=$&t_from to=$&t_to
  meas tran q_vcon integ i(vcon) from=$&t_from to=$&t_to
  let iavg_na = (abs(q_vdd) + abs(q_vcon)) / (t_to - t_from) * 1e9
  echo iavg_na = $&iavg_na
end
foreach k 1 2 3
  meas tran swing_min min v(out$k) from=$&t_from to=$&t_to
  meas tran swing_max max v(out$k) from=$&t_from to=$&t_to
  echo out{$k}_min = $&swing_min
  echo out{$k}_max = $&swing_max
end

* report the run
let window_ms = tstop * 1e3
let tmax_us = tmax * 1e6
let points = length(time)
echo vdd_v = $&vddv
echo window_ms = $&window_ms
echo tmax_us = $&tmax_us
echo points = $&points
.endc
.end
