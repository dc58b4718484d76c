* FILL_X1, FILL_X2 and FILL_X4 between the rails: the DC current of each
xfill1 vdd1 0 FILL_X1
xfill2 vdd2 0 FILL_X2
xfill4 vdd4 0 FILL_X4
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}
vsupply4 vdd4 0 {vdd}

.control
op
let rail_current_pa = abs(i(vsupply1)) * 1e12
print rail_current_pa
let rail_current_pa = abs(i(vsupply2)) * 1e12
print rail_current_pa
let rail_current_pa = abs(i(vsupply4)) * 1e12
print rail_current_pa
quit
.endc
.end
