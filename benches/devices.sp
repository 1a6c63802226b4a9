* Device sweeps for the hand model of the delay element
*
* Each device that sets the period is swept alone at its drawn size, in weak
* inversion, with the drain stepped from 0.1 V to VDD at every gate and source
* voltage. Each sweep is written to a file of its own: drain, gate, source and
* body voltages, and the currents into the drain and out of the source in the
* sense that the channel carries them (turned round for a pfet). Their
* difference is the junction and GIDL current to the body. The model's
* threshold is the kit's own vth of each device with 50 mV on its drain.
* The runner supplies the header and writes the drawn sizes into the device lines
* (python -m abbmatchcells.model.fit). Sizes must be plain numbers, because at ff
* and ss ngspice gives another off-current for a size written as a parameter.

.csparam vddv={vdd}

VDD vdd 0 {vdd}

* off nfet, as leak_n: gate and source together above the body
VDOFFN doffn 0 {vdd}
VGOFFN goffn 0 0
VSOFFN soffn 0 0
XOFFN doffn goffn soffn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* off pfet, as leak_p and reset_p: gate, source and body on VDD
VDOFFP doffp 0 0
VGOFFP goffp 0 {vdd}
VSOFFP soffp 0 {vdd}
XOFFP doffp goffp soffp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* the long nfet and pfet of the diodes, the sink and the limits
VDN dn 0 {vdd}
VGN gn 0 0
VSN sn 0 0
XN dn gn sn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
VDP dp 0 0
VGP gp 0 {vdd}
VSP sp 0 {vdd}
XP dp gp sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2

* trip_n: two long nfets in series under one gate
VDST dst 0 {vdd}
VGST gst 0 0
VSST sst 0 0
XST1 dst gst mst 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
XST2 mst gst sst 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2

* output_n: two nfets in series under one gate, its source on its limits
VDON don 0 {vdd}
VGON gon 0 0
VSON son 0 0
XON1 don gon mon 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XON2 mon gon son 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let top = vddv

* thresholds at 50 mV drain, source on the body
alter vdoffn dc = 0.05
alter vdoffp dc = $&vddv - 0.05
alter vdn dc = 0.05
alter vdp dc = $&vddv - 0.05
op
let vth_off_n = @m.xoffn.msky130_fd_pr__nfet_01v8[vth]
let vth_off_p = @m.xoffp.msky130_fd_pr__pfet_01v8[vth]
let vth_n = @m.xn.msky130_fd_pr__nfet_01v8[vth]
let vth_p = @m.xp.msky130_fd_pr__pfet_01v8[vth]
let vth_stack = @m.xst2.msky130_fd_pr__nfet_01v8[vth]
let vth_out_n = @m.xon2.msky130_fd_pr__nfet_01v8[vth]
echo vth_off_n = $&vth_off_n
echo vth_off_p = $&vth_off_p
echo vth_n = $&vth_n
echo vth_p = $&vth_p
echo vth_stack = $&vth_stack
echo vth_out_n = $&vth_out_n
destroy all

* off nfet: source above the body, gate a little above the source
foreach vs 0 0.1 0.2 0.3
  foreach vgs 0 0.05 0.1 0.15
    alter vsoffn dc = $vs
    let gate = $vs + $vgs
    alter vgoffn dc = $&gate
    let start = $vs + 0.1
    set start = "$&start"
    dc vdoffn $start $&top 0.05
    let vg = v(goffn)
    let vs = v(soffn)
    let vb = v(soffn) * 0
    let id = -i(vdoffn)
    let isource = i(vsoffn)
    wrdata off_n.dat vg vs vb id isource
    destroy all
  end
end

* off pfet: drain from VDD down to VSS, fully off as leak_p and reset_p, and in
* weak inversion as the thyristor pfet
foreach vsg 0 0.3 0.35 0.4
  let gate = vddv - $vsg
  alter vgoffp dc = $&gate
  let start = vddv - 0.1
  set start = "$&start"
  dc vdoffp $start 0 -0.05
  let vg = v(goffp)
  let vs = v(soffp)
  let vb = v(soffp) * 0 + vddv
  let id = i(vdoffp)
  let isource = -i(vsoffp)
  wrdata off_p.dat vg vs vb id isource
  destroy all
end

* long nfet in weak inversion
foreach vgs 0 0.05 0.1 0.15 0.2 0.25 0.3
  alter vgn dc = $vgs
  dc vdn 0.1 $&top 0.05
  let vg = v(gn)
  let vs = v(sn)
  let vb = v(sn) * 0
  let id = -i(vdn)
  let isource = i(vsn)
  wrdata n.dat vg vs vb id isource
  destroy all
end

* long pfet in weak inversion
foreach vsg 0.3 0.35 0.4 0.45 0.5
  let gate = vddv - $vsg
  alter vgp dc = $&gate
  let start = vddv - 0.1
  set start = "$&start"
  dc vdp $start 0 -0.05
  let vg = v(gp)
  let vs = v(sp)
  let vb = v(sp) * 0 + vddv
  let id = i(vdp)
  let isource = -i(vsp)
  wrdata p.dat vg vs vb id isource
  destroy all
end

* trip_n's stack, its source lifted as the diode lifts it
foreach vs 0 0.1 0.2 0.3
  foreach vgs 0.1 0.15 0.2 0.25 0.3 0.35
    alter vsst dc = $vs
    let gate = $vs + $vgs
    alter vgst dc = $&gate
    let start = $vs + 0.1
    set start = "$&start"
    dc vdst $start $&top 0.05
    let vg = v(gst)
    let vs = v(sst)
    let vb = v(sst) * 0
    let id = -i(vdst)
    let isource = i(vsst)
    wrdata stack.dat vg vs vb id isource
    destroy all
  end
end
* output_n's stack, which leaks while N2 rests at the diode's voltage
foreach vs 0 0.1 0.2
  foreach vgs 0 0.05 0.1 0.15 0.2 0.25
    alter vson dc = $vs
    let gate = $vs + $vgs
    alter vgon dc = $&gate
    let start = $vs + 0.1
    set start = "$&start"
    dc vdon $start $&top 0.05
    let vg = v(gon)
    let vs = v(son)
    let vb = v(son) * 0
    let id = -i(vdon)
    let isource = i(vson)
    wrdata out_n.dat vg vs vb id isource
    destroy all
  end
end
echo sweeps = 6
.endc
.end
