* Hold check with an ideal RC output
* No correlator. tests/test_reading_checks.py includes this file after the DUMP, INT and POL
* sources of the hold bench and the parameters resistance, capacitance, charge, second,
* reading_a and reading_b.

* window current, reading A before DUMP of reading B rises
Bcharge outn outp I = {charge} * v(int) / 1.2 * (time < {second} ? {reading_a} : {reading_b})

* hold capacitors and their leak
Choldp outp 0 {capacitance}
Choldn outn 0 {capacitance}
Rleakp outp 0 {resistance}
Rleakn outn 0 {resistance}

* dump switches to ground
Sdumpp outp 0 dump 0 dumpswitch
Sdumpn outn 0 dump 0 dumpswitch
.model dumpswitch sw vt=0.6 vh=0 ron=100 roff=1e15
