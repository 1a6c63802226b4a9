# The VCO sizes of abbmatchcells/sizes/vco.toml at commit 3c8ca93, chosen by hand before the
# sizing loop, kept as a test case of the loop
# Every entry is a single-finger device repeated units times; a stack puts
# stack devices in series under one gate.

[bias]
leak_p = {w = 0.42, l = 0.5, units = 4}
leak_n = {w = 0.42, l = 0.5, units = 4}
diode_n = {w = 0.42, l = 2, units = 1}
mirror_n = {w = 0.42, l = 2, units = 1}
diode_p = {w = 0.42, l = 2, units = 1}

[stage]
reset_p = {w = 0.42, l = 0.5, units = 1}
reset_p_limit = {w = 0.42, l = 2, units = 8}
sink = {w = 0.42, l = 2, units = 1}
thyristor_n = {w = 0.42, l = 1, units = 1}
thyristor_n_limit = {w = 0.42, l = 2, units = 2}
thyristor_p = {w = 0.42, l = 0.5, units = 1}
thyristor_p_limit = {w = 0.42, l = 2, units = 4}
trip_n = {w = 0.42, l = 2, units = 1, stack = 2}
trip_shift = {w = 0.42, l = 2, units = 1}
output_p = {w = 0.42, l = 0.5, units = 1}
output_n = {w = 0.42, l = 1, units = 1, stack = 2}
output_p_limit = {w = 0.42, l = 2, units = 8}
output_n_limit = {w = 0.42, l = 2, units = 4}

[capacitor]
c1 = {w = 2, l = 4, units = 1, plate = "VCON"}
c2 = {w = 2, l = 4, units = 0, plate = "VCON"}

# ring output: a starved inverter of the first stage's output, and the output switch
[buffer]
output_p = {w = 0.42, l = 0.5, units = 1}
output_n = {w = 0.42, l = 1, units = 1, stack = 2}
output_p_limit = {w = 0.42, l = 2, units = 8}
output_n_limit = {w = 0.42, l = 2, units = 4}
switch_n = {w = 0.42, l = 0.15, units = 1}
