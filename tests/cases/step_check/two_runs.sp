* Step check case, two transients
* One transient at each polarity, then a quick check with uic.

.param polarity=1
Vin in 0 sin(0 {polarity} 25e9)
Rload in 0 50

.control
set num_threads=1
alterparam polarity=1
reset
  tran 0.5p 5n 0 0.5p
wrdata in.txt v(in)
destroy all

alterparam polarity=-1
reset
.TRAN 0.5P 5.4000n 0 0.5p uic
wrdata anti.txt v(in)
.endc
.end
