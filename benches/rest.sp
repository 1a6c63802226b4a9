* Rest point of one delay stage with its output tied to its input
*
* With every stage alike, this is the operating point of the ring of three.
* The runner supplies the header and the cells (python -m abbmatchcells.bench.ring).

.param vcon_share=0.5

VDD vdd 0 {vdd}
VCON vcon 0 {vcon_share*vdd}

XBIAS vdd 0 vbn vbp delay_bias
XS out out vdd 0 vcon vbn vbp delay_stage

.control
op
print all
.endc
.end
