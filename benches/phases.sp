VCO supply current by phase of each delay stage, VCON 0.5 VDD
*
* The ring starts in step from the runner's .ic lines. The first fall of OUT is
* followed by a settling period and the measured period, and the runner takes
* the figures only when the two agree within 0.5 % (settle=0 measured=2, as
* vco_points.inc counts them). The run goes on for one more period, so that
* every window that starts in the measured period also ends before the run does.
* Stage k takes RING(k-1) as IN (stage 1 takes RING3) and drives RINGk.
*
* Phases of stage k, each taken where it starts inside the measured period:
*   timing  IN rises through 0.5 VDD until RINGk falls through 0.5 VDD, while
*           the sink discharges N1 and C1 to the trip level
*   reset   IN falls through 0.5 VDD until N1 is back within 50 mV of VDD,
*           while the reset limits recharge N1 and C1
*   edges   RINGk falling from 90 % to 10 % of VDD, and rising from 10 % to 90 %
*
* reset_p turns on before IN reaches 0.5 VDD, so N1 has already risen at
* the start of the reset window. Its level there is printed as reset_K_n1.
*
* Each window prints its start and end in s, the charge drawn from VDD over it
* in C and the peak current drawn from VDD in it in A. VDD feeds the whole block,
* so the windows of different stages overlap and share its current. The runner
* adds tbound_1, tmax_1 and flat (1 for an extracted netlist, whose N1 is named
* xstage1_n1).

.param points=1 settle=0 measured=2
.param share_1=0.5
.csparam settle={settle}
.csparam measured={measured}
.csparam vddv={vdd}

VDD vdd 0 {vdd}
VCON vcon 0 {share_1*vdd}

* The switch's load has a supply of its own, so that its current stays out of VDD's.
VSW swsupply 0 {vdd}
RSW swsupply sw 30meg
XDUT vdd 0 vcon out sw 0 vco

* stop one period after the measured one, or at that count of period bounds,
* where the figures then fail
.option autostop
.meas tran last_edge when v(out)={0.5*vdd} fall={settle + measured + 2}

.control
* name N1 as the netlist does
if flat = 1
  set join = "_"
else
  set join = "."
end
save out xdut.ring1 xdut.ring2 xdut.ring3 vdd#branch
save xdut.xstage1{$join}n1 xdut.xstage2{$join}n1 xdut.xstage3{$join}n1

* set the levels and run the ring
let half = 0.5 * vddv
let low = 0.1 * vddv
let high = 0.9 * vddv
let reset_level = vddv - 0.05
let edges = settle + measured + 1
let tstop = (edges + 1) * tbound_1
let tmax_us = tmax_1 * 1e6
print tmax_us
set tmax = "$&tmax_1"
set tstop = "$&tstop"
tran $tmax $tstop 0 $tmax

* print the falls of OUT up to the end of the measured period
print edges
let j = 1
while j <= edges
  meas tran edge_at when v(out)=$&half fall=$&j
  let edge_{$&j} = edge_at
  print edge_{$&j}
  unlet edge_at
  let j = j + 1
end
let last = edges - 1
meas tran period_start when v(out)=$&half fall=$&last

foreach k 1 2 3
  let in = $k - 1
  if in = 0
    let in = 3
  end

  * find the window of each phase
  meas tran timing_from when v(xdut.ring{$&in})=$&half rise=1 td=$&period_start
  meas tran timing_to when v(xdut.ring{$k})=$&half fall=1 td=$&timing_from
  meas tran reset_from when v(xdut.ring{$&in})=$&half fall=1 td=$&period_start
  meas tran reset_to when v(xdut.xstage{$k}{$join}n1)=$&reset_level rise=1 td=$&reset_from
  meas tran reset_next when v(xdut.ring{$&in})=$&half rise=1 td=$&reset_from
  meas tran reset_n1 find v(xdut.xstage{$k}{$join}n1) at=$&reset_from
  meas tran fall_from when v(xdut.ring{$k})=$&high fall=1 td=$&period_start
  meas tran fall_to when v(xdut.ring{$k})=$&low fall=1 td=$&fall_from
  meas tran rise_from when v(xdut.ring{$k})=$&low rise=1 td=$&period_start
  meas tran rise_to when v(xdut.ring{$k})=$&high rise=1 td=$&rise_from
  let reset_{$k}_next = reset_next
  let reset_{$k}_n1 = reset_n1
  print reset_{$k}_next reset_{$k}_n1

  * integrate VDD's current over each window; the source's current is negative while it delivers
  foreach phase timing reset fall rise
    let from = {$phase}_from
    let to = {$phase}_to
    meas tran charge integ i(vdd) from=$&from to=$&to
    meas tran least min i(vdd) from=$&from to=$&to
    let {$phase}_{$k}_from = from
    let {$phase}_{$k}_to = to
    let {$phase}_{$k}_charge = -charge
    let {$phase}_{$k}_peak = -least
    print {$phase}_{$k}_from {$phase}_{$k}_to {$phase}_{$k}_charge {$phase}_{$k}_peak
    unlet charge least from to
  end
  unlet timing_from timing_to reset_from reset_to reset_next reset_n1 fall_from fall_to rise_from rise_to
end
.endc
.end
