VCO frequency against supply, 0.9 to 1.98 V with VCON at 0.5 VDD
*
* Seven supplies 0.18 V apart run from the low-supply corner to 10 % over 1.8 V,
* so that 1.8 V has a point 0.18 V to either side for the supply sensitivity.
* VCON follows each supply. Each point starts the ring in step, lets one period
* settle and measures two.

.param points=7 settle=1 measured=2
.param share_1=0.5 share_2=0.5 share_3=0.5 share_4=0.5 share_5=0.5 share_6=0.5 share_7=0.5
.param vdd_1=0.9 vdd_2=1.08 vdd_3=1.26 vdd_4=1.44 vdd_5=1.62 vdd_6=1.8 vdd_7=1.98
.include vco_points.inc
.end
