* Hold check with an ideal RC output
* No correlator. tests/test_reading_checks.py includes this file after the DUMP, INT, POL and
* SHARE sources of the hold bench and the parameters resistance, capacitance, charge, second,
* reading_a and reading_b.

* window current, reading A before DUMP of reading B rises; the echo is inverted in window 2 and
* pair 2 is crossed, so both pairs charge the same way
Bcharge1 h1n h1p I = {charge} * v(int) / 1.2 * (v(pol) < 0.6 ? 1 : 0) * (time < {second} ? {reading_a} : {reading_b})
Bcharge2 h2n h2p I = {charge} * v(int) / 1.2 * (v(pol) < 0.6 ? 0 : 1) * (time < {second} ? {reading_a} : {reading_b})

* hold capacitors and their leak, on both pairs and the outputs alike
Ch1p h1p 0 {capacitance}
Ch1n h1n 0 {capacitance}
Ch2p h2p 0 {capacitance}
Ch2n h2n 0 {capacitance}
Coutp outp 0 {capacitance}
Coutn outn 0 {capacitance}
Rh1p h1p 0 {resistance}
Rh1n h1n 0 {resistance}
Rh2p h2p 0 {resistance}
Rh2n h2n 0 {resistance}
Routp outp 0 {resistance}
Routn outn 0 {resistance}

* share switches
Sshare1p h1p outp share 0 switch
Sshare2p h2p outp share 0 switch
Sshare1n h1n outn share 0 switch
Sshare2n h2n outn share 0 switch

* dump switches to ground
Sdumph1p h1p 0 dump 0 switch
Sdumph1n h1n 0 dump 0 switch
Sdumph2p h2p 0 dump 0 switch
Sdumph2n h2n 0 dump 0 switch
Sdumpp outp 0 dump 0 switch
Sdumpn outn 0 dump 0 switch
.model switch sw vt=0.6 vh=0 ron=100 roff=1e15
