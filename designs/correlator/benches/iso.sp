* Correlator template to RF isolation at 25 GHz

* template 700 mVpp differential behind 50 ohm a side, RF sources at 0 V
.param frequency=25e9 template_side=175m

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u

* template
Vtp template_p 0 sin(0 {template_side} {frequency})
Vtn template_n 0 sin(0 {-template_side} {frequency})
Rtp template_p tp 50
Rtn template_n tn 50

* RF terminations
Rrp rfp 0 50
Rrn rfn 0 50

* controls low: stage 2 holds, X rests at its common mode
Vdump dump 0 0
Vint int 0 0
Vpol pol 0 0
Vshare share 0 0
Cloadp outp 0 50f
Cloadn outn 0 50f

Xdut rfp rfn tp tn dump int pol share outp outn ibias vdd 0 correlator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set probes = ( v(rfp) v(rfn) v(tp) v(tn) v(vdd) v(int) v(dump) v(pol) v(share) v(outp) v(outn) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n) v(xdut.rail) v(xdut.midp) v(xdut.midn) v(xdut.ea) v(xdut.eb) v(xdut.tail) v(xdut.shiftp) v(xdut.shiftn) v(xdut.followc) v(xdut.biasd) v(xdut.biasr) v(xdut.biasf) v(xdut.ngate) v(xdut.b2p) v(xdut.b2n) v(xdut.vb2d) v(xdut.c2p) v(xdut.c2n) v(xdut.e2p) v(xdut.e2n) v(xdut.s2tail) v(xdut.xp) v(xdut.xn) v(xdut.cmg) v(xdut.cmta) v(xdut.cmtb) v(xdut.vref) v(xdut.gs) v(xdut.gx) v(xdut.intb) )
tran 1p 5n 0 1p
wrdata iso_25g.txt $probes
.endc
.end
