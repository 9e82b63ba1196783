* Step check case, a tran line without its maximum step

Vin in 0 sin(0 1 25e9)
Rload in 0 50

.control
tran 0.5p 5n
wrdata in.txt v(in)
.endc
.end
