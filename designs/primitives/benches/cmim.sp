* cmim array group capacitance at 1 MHz

* each cell twice, with one group driven and the other group, COM and VSS at AC ground
Vhold_a hold_a 0 dc 0 ac 1
Vhold_b hold_b 0 dc 0 ac 1
Xhold_a hold_a 0 0 0 cmim_hold
Xhold_b 0 hold_b 0 0 cmim_hold

Vx2_a x2_a 0 dc 0 ac 1
Vx2_b x2_b 0 dc 0 ac 1
Xx2_a x2_a 0 0 0 cmim_x2
Xx2_b 0 x2_b 0 0 cmim_x2

Vx8_a x8_a 0 dc 0 ac 1
Vx8_b x8_b 0 dc 0 ac 1
Xx8_a x8_a 0 0 0 cmim_x8
Xx8_b 0 x8_b 0 0 cmim_x8

.control
ac lin 1 1meg 1meg
let cmim_hold_a_ff = -imag(i(Vhold_a)) / (2 * pi * 1e6) * 1e15
let cmim_hold_b_ff = -imag(i(Vhold_b)) / (2 * pi * 1e6) * 1e15
let cmim_x2_a_ff = -imag(i(Vx2_a)) / (2 * pi * 1e6) * 1e15
let cmim_x2_b_ff = -imag(i(Vx2_b)) / (2 * pi * 1e6) * 1e15
let cmim_x8_a_ff = -imag(i(Vx8_a)) / (2 * pi * 1e6) * 1e15
let cmim_x8_b_ff = -imag(i(Vx8_b)) / (2 * pi * 1e6) * 1e15
print cmim_hold_a_ff cmim_hold_b_ff cmim_x2_a_ff cmim_x2_b_ff cmim_x8_a_ff cmim_x8_b_ff
.endc
.end
