VCO start-up with no kick, VCON from a divider of VDD
*
* Two cases run this deck, each in its own ngspice run. In the first, VDD ramps
* from 0 V in tramp with every node at 0 V, as the die's supply comes up when the
* light arrives. In the second, the ring starts at one of its own DC fixed points,
* found stage by stage on the same netlist and written as .ic lines by the runner
* (python -m abbmatchcells.bench.startup). A supply that rises over seconds passes
* through such points at every VDD on its way, so a ring that could rest at one
* would never start on the die; this case stands in for the slow ramp. No node is
* kicked in either case. Candidates that validation refused, which sit on a fold
* of a stage's curve next to a fixed point that the search cannot reach, are
* started too.
*
* Whole periods of OUT are counted in a window of counted period bounds, which
* opens settle bounds after the lead (the ramp, or ten growth time constants of
* the fixed point). The runner takes the count once the last two periods agree
* within 0.5 %. The runner writes vstart, tramp, tstop and tmax.

.param settle=1 counted=4

* the sensor's divider, 5 Mohm seen from VCON
VDD vdd 0 pwl(0 {vstart} {tramp} {vdd})
RTOP vdd vcon 10meg
RBOTTOM vcon 0 10meg

* the switch's load has a supply of its own, as in the other VCO benches
VSW swsupply 0 {vdd}
RSW swsupply sw 30meg
XDUT vdd 0 vcon out sw 0 vco

.csparam tstop={tstop}
.csparam tmax={tmax}

.control
save out
set tmax = "$&tmax"
set tstop = "$&tstop"
tran $tmax $tstop 0 $tmax
set wr_singlescale
wrdata out v(out)
.endc
.end
