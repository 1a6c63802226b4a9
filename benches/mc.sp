VCO frequency at VCON 0.5 VDD, one mismatch sample
*
* The ring starts in step, lets one period settle and measures two. The
* runner takes the frequency only once the measured periods agree within 0.5 %.

.param points=1 settle=1 measured=2
.param share_1=0.5
.include vco_points.inc
.end
