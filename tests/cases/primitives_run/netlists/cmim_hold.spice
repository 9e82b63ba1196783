* cmim_hold test case, written in the form of Magic's extraction: A to B coupling 6.34036 fF
.subckt cmim_hold A B COM VSS
X1 A COM cap_cmim l=4u w=4u
X2 B COM cap_cmim l=4u w=4u
X3 VSS VSS cap_cmim l=4u w=4u
Cw0 A B 6.34036e-15
Cw1 A COM 3.95906e-15
Cw2 A VSS 2.66382e-15
Cw3 B COM 3.9e-15
Cw4 B VSS 2.7e-15
.ends cmim_hold
