* Delay element current budget: every limited device against its opponent
*
* One bias and one stage. N1 is always held by VN1, and N2 and OUT are held
* only where their series resistor is switched from 1e30 ohm to 1e-3 ohm, so one
* circuit serves every state. Each operating point is followed by a figures
* line that the runner replaces with the device currents and node voltages of
* that state (python -m abbmatchcells.bench.budget).

.csparam vddv={vdd}

VDDD vddd 0 {vdd}
VCOND vcond 0 {vdd/2}
VIN in 0 dc 0
VN1 xdut.n1 0 dc {vdd}
VN2 hold_n2 0 dc {vdd/2}
RN2 hold_n2 xdut.n2 1e30
VOUT hold_out 0 dc {vdd/2}
ROUT hold_out out 1e30

XBIAS vddd 0 vbn vbp delay_bias
XDUT in out vddd 0 vcond vbn vbp delay_stage

.control
let v_high = vddv
let v_upper = vddv * 2 / 3
let v_lower = vddv / 3
let v_half = vddv / 2
let v_out_low = vddv / 10
let v_out_high = vddv * 9 / 10

* discharge by the sink against the reset pfet held off
alter vin dc = $&v_high
alter vn1 dc = $&v_high
op
* figures sink_high
alter vn1 dc = $&v_upper
op
* figures sink_upper
alter vn1 dc = $&v_lower
op
* figures sink_lower

* reset against the sink and the fired thyristor
alter vin dc = 0
alter vn1 dc = 0.3
op
* figures reset

* N2 held at half VDD, first by trip_n, then by the thyristor pfet
alter vin dc = $&v_high
alter vn1 dc = $&v_high
alter vn2 dc = $&v_half
alter rn2 = 1e-3
op
* figures trip
alter vn1 dc = 0
op
* figures thyristor
alter rn2 = 1e30

* output pulled low with N2 high, then high with N2 at its race level
alter vout dc = $&v_out_low
alter rout = 1e-3
op
* figures output_low
alter vn1 dc = $&v_half
alter vout dc = $&v_out_high
op
* figures output_high
.endc
.end
