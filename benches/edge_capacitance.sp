* Capacitance of N2 and OUT while the delay element switches
*
* One stage with IN high, loaded by a second stage, with N1 held by a source at
* n1_share of VDD. The node under test is held by a source at every voltage from
* 0.1 to 0.9 VDD in 0.1 VDD steps, and its capacitance is the charge that the
* source gives it for a small signal at freq. The runner names the node and N1's
* share: N2 with N1 near the trip level, as N2 rises after the trip; OUT with N1
* low and N2 high, as OUT falls; and OUT with N1 high and N2 low, as OUT rises
* at the reset.
* The runner supplies the header and the cells (python -m abbmatchcells.model.fit).

.param n1_share=0.25 freq=1k
.csparam vddv={vdd}
.csparam freq={freq}

VDD vdd 0 {vdd}
VIN in 0 {vdd}
VCON vcon 0 {vdd/2}

XBIAS vdd 0 vbn vbp delay_bias
XDUT in out vdd 0 vcon vbn vbp delay_stage
XLOAD out load vdd 0 vcon vbn vbp delay_stage
VN1 xdut.n1 0 {n1_share*vdd}
VNODE xdut.n2 0 dc {vdd/2} ac 1

.control
foreach k 1 2 3 4 5 6 7 8 9
  let level = 0.1 * $k * vddv
  alter vnode dc = $&level
  ac lin 1 $&freq $&freq
  let c_ff = -imag(i(vnode)) / (2 * pi * freq) * 1e15
  echo c_ff_l$k = $&c_ff
  destroy all
end
.endc
.end
