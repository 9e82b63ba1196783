* Step check case, AC only
* A transient is not run here, so the deck has no step to change.

Vin in 0 dc 0 ac 1
Rload in 0 50

.control
ac lin 1 1e8 1e8
wrdata ac.txt v(in)
.endc
.end
