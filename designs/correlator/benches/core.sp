* multiplier_core offsets on its extracted netlist

* collectors at the stage 1 output level, template bases 30 mV below, RF bases at the pair bench's level
Vcc vc 0 {vdd-0.25}
Vtb vt 0 {vdd-0.28}
Vrb vr 0 1.2

* quad balanced: the template offset
Vbp vc midpb 0
Vbn vc midnb 0
Xb vt vt vr vr midpb midnb tailb 0 multiplier_core
Itb tailb 0 2m

* quad switched each way: the RF offset, read as I_EA over I_EB at the outputs
Vup vt tpu -0.15
Vun vt tnu 0.15
Vupp vc midpu 0
Vupn vc midnu 0
Xu tpu tnu vr vr midpu midnu tailu 0 multiplier_core
Itu tailu 0 2m
Vdnp vc midpd 0
Vdnn vc midnd 0
Xd tnu tpu vr vr midpd midnd taild 0 multiplier_core
Itd taild 0 2m

* start the tails one V_BE under the RF bases, where the model's self-heating stays finite at 125 C
.nodeset v(tailb)=0.4 v(tailu)=0.4 v(taild)=0.4

.control
op
let core_balanced_ic_p = i(Vbp)
let core_balanced_ic_n = i(Vbn)
let core_up_ic_p = i(Vupp)
let core_up_ic_n = i(Vupn)
let core_down_ic_p = i(Vdnn)
let core_down_ic_n = i(Vdnp)
print core_balanced_ic_p core_balanced_ic_n core_up_ic_p core_up_ic_n core_down_ic_p core_down_ic_n
.endc
.end
