* hbt_quad offset and 25 GHz balance, one quad pair biased at a time

* collectors at the stage 1 output level, bases 30 mV below
Vcc vc 0 {vdd-0.25}
Vbb vb 0 {vdd-0.28}
Vtp inp vb dc 0 ac 0.5
Vtn inn vb dc 0 ac 0.5 180

* pair A (Q1, Q2) on, pair B held at zero base-emitter voltage
Vsap vc outpa 0
Vsan vc outna 0
Iea eaa 0 1m
Veb eba vb 0
Xa outpa outna inp inn eaa eba 0 hbt_quad

* pair B (Q3, Q4) on, pair A held off
Vsbp vc outpb 0
Vsbn vc outnb 0
Vea eab vb 0
Ieb ebb 0 1m
Xb outpb outnb inp inn eab ebb 0 hbt_quad

* start the emitters one V_BE down, where the model's self-heating stays finite at 125 C
.nodeset v(eaa)={vdd-1.05} v(ebb)={vdd-1.05}

.control
op
let quad_a_ic_p = i(Vsap)
let quad_a_ic_n = i(Vsan)
let quad_b_ic_p = i(Vsbp)
let quad_b_ic_n = i(Vsbn)
print quad_a_ic_p quad_a_ic_n quad_b_ic_p quad_b_ic_n
ac lin 1 25g 25g
let quad_a_id = mag(i(Vsap) - i(Vsan))
let quad_a_icm = mag(i(Vsap) + i(Vsan))
let quad_b_id = mag(i(Vsbp) - i(Vsbn))
let quad_b_icm = mag(i(Vsbp) + i(Vsbn))
print quad_a_id quad_a_icm quad_b_id quad_b_icm
.endc
.end
