* hbt_pair offset and 25 GHz balance

* collectors held at the quad emitter level (one V_BE under the template bias), bases at one voltage
Vcc vc 0 {vdd-1.15}
Vsp vc outp 0
Vsn vc outn 0
Vbp inp 0 dc 1.2 ac 0.5
Vbn inn 0 dc 1.2 ac 0.5 180
Itail tail 0 2m
Xdut outp outn inp inn tail 0 hbt_pair

* start the tail one V_BE down, where the model's self-heating stays finite at 125 C
.nodeset v(tail)=0.4

.control
op
let pair_ic_p = i(Vsp)
let pair_ic_n = i(Vsn)
print pair_ic_p pair_ic_n
ac lin 1 25g 25g
let pair_id = mag(i(Vsp) - i(Vsn))
let pair_icm = mag(i(Vsp) + i(Vsn))
print pair_id pair_icm
.endc
.end
