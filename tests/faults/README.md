# Planted faults

Each patch here is a deliberate test bug. signoff plants it in a copy of the project through a [[fault]] entry, and the check that it names must fail there.

| Patch | Configuration | Must fail |
| --- | --- | --- |
| ring_segment.patch | signoff/primitives.toml | `make ring-check`, with a gap in a ring's diffusion |

The router's two patches are not planted by signoff. Each one changes the router's fault case in tests/cases/route, and tests/test_route.py applies it with `patch` to a copy of that case, routes the copy and requires `route.check` to fail. route_short.patch adds a Metal1 box that bridges the routed wires of nets a and b, so the check must report a short between them. route_open.patch cuts a piece out of the routed wire of net a on every routing layer, so the check must report net a as open.
