# A primitives run, trimmed

The parts of a run of `signoff run signoff/primitives.toml` (signoff 1.6c, SIGNOFF PASS) that the sizing reads for the load and hold cells. report.json keeps the name, the verdict and the input digests of the committed schematics of rppd_array and cmim_hold. Each run.log keeps the circuit line and the values that the rppd or cmim bench printed for rppd_array or cmim_hold at its corner. netlists/cmim_hold.spice is a short netlist written in the form of Magic's extraction, with the run's A to B coupling.
