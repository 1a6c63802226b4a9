VCO sweep of the control voltage, seven points from 0.2 to 0.8 VDD
*
* Each point starts the ring in step, lets one period settle and measures two.
* The runner takes a point's figures only once its measured periods agree within
* 0.5 %, and fits the seven frequencies to a line.

.param points=7 settle=1 measured=2
.param share_1=0.2 share_2=0.3 share_3=0.4 share_4=0.5 share_5=0.6 share_6=0.7 share_7=0.8
.include vco_points.inc
.end
