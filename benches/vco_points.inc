* VCO at a list of control voltages, started in step at each
*
* The bench deck sets points, share_K (VCON over VDD at point K), settle and
* measured, and can set vdd_K in V or temp_K in C for a point's own supply or
* temperature. The runner adds tbound_K, the hand model's period bound in s at
* point K, tmax_K, and vary_vdd and vary_temp (1 where the deck sets vdd_K or
* temp_K), and writes the .ic lines that start the ring in step: stage 1 at the
* start of its timing, stage 2 fired and stage 3 in reset. The .ic is taken
* without uic, because on an extracted netlist only the operating point reaches
* every piece of a net.

.csparam points={points}
.csparam settle={settle}
.csparam measured={measured}
.csparam vddv={vdd}

VDD vdd 0 {vdd}
VCON vcon 0 {share_1*vdd}

* The switch's load has a supply of its own, so that its current stays out of the
* supply figures. 30 Mohm passes the 60 nA of the LED path when the switch is on.
VSW swsupply 0 {vdd}
RSW swsupply sw 30meg
XDUT vdd 0 vcon out sw 0 vco

* A transient ends at the falling edge of OUT that completes the count, or at the
* count times the bound, where the edge measures below then fail.
.option autostop
.meas tran last_edge when v(out)={0.5*vdd} fall={settle + measured + 1}

.control
save out xdut.ring1 xdut.ring2 xdut.ring3 vdd#branch vcon#branch
let edges = settle + measured + 1
echo edges = $&edges
let k = 1
while k <= points
  * drop the last point's waveforms
  if k > 1
    destroy
  end

  * A new supply needs reset, so that every {vdd} in the deck takes it, the .ic
  * and .meas lines included. Reset also restores the deck's temperature, so the
  * point's own temperature is set after it.
  if vary_vdd
    let point_vdd = vdd_{$&k}
    alterparam vdd = $&point_vdd
    reset
    echo vdd_{$&k}_v = $&vddv
  end
  if vary_temp
    let point_temp = temp_{$&k}
    option temp = $&point_temp
    echo temp_{$&k}_c = $temp
  end

  let half = 0.5 * vddv
  let share = share_{$&k}
  let bound = tbound_{$&k}
  let vcon_v = share * vddv
  let tstop = edges * bound
  let tmax = tmax_{$&k}
  echo vcon_{$&k}_v = $&vcon_v
  let tmax_us = tmax * 1e6
  echo tmax_{$&k}_us = $&tmax_us
  alter vcon dc = $&vcon_v
  set tmax = "$&tmax"
  set tstop = "$&tstop"
  tran $tmax $tstop 0 $tmax

  * falling edges of OUT, the first one after the start included
  let j = 1
  while j <= edges
    meas tran edge_at when v(out)=$&half fall=$&j
    echo edge_{$&k}_{$&j} = $&edge_at
    unlet edge_at
    let j = j + 1
  end

  * each of the ring's own outputs falls between two edges, in the order 2, 1, 3
  let j = settle + 1
  while j < edges
    meas tran edge_at when v(out)=$&half fall=$&j
    foreach ring 1 2 3
      meas tran fall_at when v(xdut.ring{$ring})=$&half fall=1 td=$&edge_at
      echo fall_{$&k}_{$&j}_ring{$ring} = $&fall_at
      unlet fall_at
    end
    unlet edge_at
    let j = j + 1
  end

  * supply current over the measured periods: VDD's, and the magnitude of VCON's
  let first = settle + 1
  meas tran t_from when v(out)=$&half fall=$&first
  meas tran t_to when v(out)=$&half fall=$&edges
  meas tran q_vdd integ i(vdd) from=$&t_from to=$&t_to
  meas tran q_vcon integ i(vcon) from=$&t_from to=$&t_to
  let iavg_na = (abs(q_vdd) + abs(q_vcon)) / (t_to - t_from) * 1e9
  let isum = abs(i(vdd)) + abs(i(vcon))
  meas tran i_peak max isum from=$&t_from to=$&t_to
  let ipeak_na = i_peak * 1e9
  let steps = length(time)
  echo iavg_{$&k}_na = $&iavg_na
  echo ipeak_{$&k}_na = $&ipeak_na
  echo steps_{$&k} = $&steps
  let k = k + 1
end
.endc
