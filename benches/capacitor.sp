* Timing capacitor study: gate-to-VCON capacitance of one pfet_01v8 capacitor
*
* The gate sits on the timing node and source, drain and well on VCON. The
* capacitance is the charge that VCON gives back for a 1 kHz signal on the gate,
* at every gate voltage from 0 to VDD in 0.1 VDD steps and every VCON point.
* The runner supplies the header and writes C1's unit size into the device line
* as plain numbers, because at ff and ss ngspice gives another device for a size
* written as a parameter.

.csparam vddv={vdd}
VG gate 0 dc 0 ac 1
VC vcon 0 dc 0
XCAP vcon gate vcon vcon sky130_fd_pr__pfet_01v8 w=2 l=4

.control
foreach k 1 2 3 4 5 6 7
  let vc = (0.1 + 0.1 * $k) * vddv
  alter vc dc = $&vc
  foreach g 0 1 2 3 4 5 6 7 8 9 10
    let vg = 0.1 * $g * vddv
    alter vg dc = $&vg
    ac lin 1 1k 1k
    let c_ff = imag(i(vc)) / (2 * pi * 1e3) * 1e15
    echo c_ff_p{$k}_g$g = $&c_ff
    destroy all
  end
end
.endc
.end
