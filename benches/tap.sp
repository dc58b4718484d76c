* TAP between the rails: its DC current
xtap vdd 0 TAP
vsupply vdd 0 {vdd}

.control
op
let rail_current_pa = abs(i(vsupply)) * 1e12
print rail_current_pa
quit
.endc
.end
