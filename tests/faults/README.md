# Planted faults

Each patch here is a deliberate test bug. signoff plants it in a copy of the project through a [[fault]] entry, and the check that it names must fail there.

| Patch | Configuration | Must fail |
| --- | --- | --- |
| ring_segment.patch | signoff/primitives.toml | `make ring-check`, with a gap in a ring's diffusion |
