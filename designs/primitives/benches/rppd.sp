* rppd_array resistor ratio at the design current of each size

* A1 and B1 on the supply, A2 and B2 sunk to ground at each cell's design current
Vdd vdd 0 {vdd}

Xload vdd a2_load vdd b2_load 0 rppd_array
Ia_load a2_load 0 1m
Ib_load b2_load 0 1m

Xsix vdd a2_six vdd b2_six 0 rppd_array_x6
Ia_six a2_six 0 0.2m
Ib_six b2_six 0 0.2m

Xeight vdd a2_eight vdd b2_eight 0 rppd_array_x8
Ia_eight a2_eight 0 20u
Ib_eight b2_eight 0 20u

.control
op
let rppd_array_ra = (v(vdd) - v(a2_load)) / 1m
let rppd_array_rb = (v(vdd) - v(b2_load)) / 1m
let rppd_array_x6_ra = (v(vdd) - v(a2_six)) / 0.2m
let rppd_array_x6_rb = (v(vdd) - v(b2_six)) / 0.2m
let rppd_array_x8_ra = (v(vdd) - v(a2_eight)) / 20u
let rppd_array_x8_rb = (v(vdd) - v(b2_eight)) / 20u
print rppd_array_ra rppd_array_rb
print rppd_array_x6_ra rppd_array_x6_rb
print rppd_array_x8_ra rppd_array_x8_rb
.endc
.end
