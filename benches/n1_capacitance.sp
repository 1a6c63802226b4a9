* Parasitic capacitance of the timing node N1
*
* One stage in its timing phase (IN high), loaded by a second stage, with N1
* held by a source at every voltage from 0 to VDD in 0.1 VDD steps. The
* capacitance is the charge that the source gives N1 for a small signal at
* freq, slow enough that N2 follows N1 as it does while the stage times.
* The runner supplies the header and the cells, written with C1 removed for the
* parasitic capacitance alone (python -m abbmatchcells.model.fit).

.param vcon_share=0.5 freq=10
.csparam vddv={vdd}
.csparam freq={freq}

VDD vdd 0 {vdd}
VIN in 0 {vdd}
VCON vcon 0 {vcon_share*vdd}

XBIAS vdd 0 vbn vbp delay_bias
XDUT in out vdd 0 vcon vbn vbp delay_stage
XLOAD out load vdd 0 vcon vbn vbp delay_stage
VN1 xdut.n1 0 dc 0 ac 1

.control
foreach g 0 1 2 3 4 5 6 7 8 9 10
  let vn = 0.1 * $g * vddv
  alter vn1 dc = $&vn
  ac lin 1 $&freq $&freq
  let c_ff = -imag(i(vn1)) / (2 * pi * freq) * 1e15
  echo c_ff_g$g = $&c_ff
  destroy all
end
.endc
.end
