* current mirror ratios

* Each reference is fed from an ideal source at its design current, and each output drain is
* held at the reference's own drain voltage, so that channel-length modulation adds nothing.
Vdd vdd 0 {vdd}

* mirror_n: 50 uA, 1:1
Irn vdd irn 50u
Vrn irn inn 0
Ehn hon 0 inn 0 1
Von hon outn 0
Xn inn outn 0 mirror_n

* mirror_n_x3: 50 uA, 1:3
Irn3 vdd irn3 50u
Vrn3 irn3 inn3 0
Ehn3 hon3 0 inn3 0 1
Von3 hon3 outn3 0
Xn3 inn3 outn3 0 mirror_n_x3

* mirror_n_x9: 50 uA, 1:9:9
Irn9 vdd irn9 50u
Vrn9 irn9 inn9 0
Ehn9a hon9a 0 inn9 0 1
Von9a hon9a outn9a 0
Ehn9b hon9b 0 inn9 0 1
Von9b hon9b outn9b 0
Xn9 inn9 outn9a outn9b 0 mirror_n_x9

* mirror_p: 50 uA, 1:1
Irp irp 0 50u
Vrp inp irp 0
Ehp hop 0 inp 0 1
Vop outp hop 0
Xp inp outp vdd mirror_p

* mirror_p_x3: 150 uA, 1:3
Irp3 irp3 0 150u
Vrp3 inp3 irp3 0
Ehp3 hop3 0 inp3 0 1
Vop3 outp3 hop3 0
Xp3 inp3 outp3 vdd mirror_p_x3

* mirror_p_x4: 50 uA, 1:4
Irp4 irp4 0 50u
Vrp4 inp4 irp4 0
Ehp4 hop4 0 inp4 0 1
Vop4 outp4 hop4 0
Xp4 inp4 outp4 vdd mirror_p_x4

.control
op
let mirror_n_out_ratio = i(Von) / i(Vrn)
let mirror_n_x3_out_ratio = i(Von3) / i(Vrn3)
let mirror_n_x9_out1_ratio = i(Von9a) / i(Vrn9)
let mirror_n_x9_out2_ratio = i(Von9b) / i(Vrn9)
let mirror_p_out_ratio = i(Vop) / i(Vrp)
let mirror_p_x3_out_ratio = i(Vop3) / i(Vrp3)
let mirror_p_x4_out_ratio = i(Vop4) / i(Vrp4)
print mirror_n_out_ratio mirror_n_x3_out_ratio mirror_n_x9_out1_ratio mirror_n_x9_out2_ratio
print mirror_p_out_ratio mirror_p_x3_out_ratio mirror_p_x4_out_ratio
.endc
.end
