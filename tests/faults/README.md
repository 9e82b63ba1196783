# Planted faults

Each patch here is a deliberate test bug. signoff plants it in a copy of the project through a [[fault]] entry, and the check that it names must fail there. No fault is planted yet.
