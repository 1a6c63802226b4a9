VCO frequency against temperature, -20 C to 85 C at VCON 0.5 VDD
*
* The hand model holds tt at -20 C, 27 C and 85 C, so the drift over 105 C can be
* set against it. The supply is the corner's own. Each point starts the ring in
* step, lets one period settle and measures two.

.param points=3 settle=1 measured=2
.param share_1=0.5 share_2=0.5 share_3=0.5
.param temp_1=-20 temp_2=27 temp_3=85
.include vco_points.inc
.end
