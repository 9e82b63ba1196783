Routing and wiring resistance
=============================

Magic extracts no wire resistance on a net that touches an npn13G2, so the HBT cells' extracted netlists hold only capacitance there. gusset fills that gap from the drawn geometry. ``gusset/wiring.py`` extracts the resistor network of every HBT net with klayout.pex, and ``scripts/annotate.py`` writes it into Magic's netlist. The sign-off configurations name that annotated netlist as the ``extracted`` netlist of hbt_quad, hbt_quad_x4, hbt_pair, hbt_pair_x2, hbt_pair_x8 and multiplier_core, so every bench and every row of those cells runs on it. ``gusset/route.py`` draws the connections between the rows of multiplier_core.

Router
------

The router joins the pins of each job on one grid of 0.45 um over Metal1 to Metal4. Metal5 and the top metals are kept for supplies and capacitor plates. Metal1 and Metal3 prefer horizontal runs and Metal2 and Metal4 vertical ones, and a step against the preferred direction or through a via costs more in the A* search. One pitch serves every layer, because it is at least each layer's minimum width plus its wide-line space (0.16 + 0.22 um on Metal1, 0.20 + 0.24 um on Metal2 to Metal4).

Each job carries the worst-case DC current of its net from the circuit description. Its wires take the width that ``tech.wire_width`` gives for that current on each layer and its vias the cut count of ``tech.cut_count``, both from the SG13G2 Process Specification, Section 2.15, with the 1.5 factor of margin. A grid node can carry a wire only where every shape of another net lies at least the wide space, half the wire and half the pitch away, so that every straight run between two free neighbours keeps the space. A pin off the grid is reached in one of three ways:

- through a node that lies inside it;
- through a via straight up, centred on the pin's middle line and joined to a node by a short stub on the layer above, which is how a bus hemmed in by other buses is reached;
- through a stub on the pin's own layer to the nearest free node.

A pair of jobs can be drawn as mirror images about a vertical axis, both at the larger of their currents. After routing, ``route.check`` extracts the connectivity of the flattened cell with klayout.db and refuses an open, a short, a wire narrower than its current needs and a via landing with fewer cuts than its current needs. A job that cannot be routed is an error that names its net.

``tests/test_route.py`` runs the router on synthetic cells from ``tests/cases/route/``. The cases hold the narrow-width limit just below, at and just past it, a via landing at exactly three cuts' current and one past it, a landing with one cut removed, mirrored jobs, blocked pins, a planted short and a planted open (``tests/faults/route_short.patch`` and ``route_open.patch``), a bus landing hemmed in by other buses (horizontal and vertical), and space, notch and width checks of routed cases with their pins. One of those cases is generated (``trial_614.json``), and it held a 0.08 um same-net notch on Metal2 before the router closed such gaps.

Three rules came in with the correlator's layout. A new via landing keeps the cut space to every cut already drawn, of any net and of the job's own earlier landings, and a landing whose cuts would come too close to another landing of the same job is left out, because its pad overlaps that landing's. Other nets keep off the layer above a pin no longer than 2 um, which is reached only by a via from above. And a job may carry a least wire width for a net whose resistance matters beyond its current. Such a job keeps the landing pads and cut counts of its current, so that it still lands on a narrow pin, and each via costs it ten times as much in the search. ``tests/test_route.py`` runs a case for each (``shared_landing.json``, ``reserved_pin.json``, and a widened job). The reserved-pin case fails with its rule switched off. The two cut-space cases pass with the cut rule switched off as well, so they do not yet catch the fault that the correlator met; the kit's DRC deck on the correlator does (V2.a and V3.b errors before the rule).

Two limits are known. Wires of different nets are kept two grid tracks apart by the half-pitch margin, so the router is not dense. A wide Metal1 wire (1.2 mA needs 1.8 um) often finds no free node near a small pin, and routing then stops with an error naming the net.

Emitter links of multiplier_core
--------------------------------

The quad's emitter buses EA and EB lie below the quad row, and the RF pair's collector buses, which are the same nets, lie above the pair row. Each net is joined by two Metal4 links, drawn as mirror images. Each link lands midway between the two units of the quad devices that share its net, so that both devices see the same bus resistance. That is between the units in slots 1 and 2 for EA (Q1 and Q2) and in slots 3 and 4 for EB (Q3 and Q4), and in the mirrored slots on the right, about the row's centre. Each link carries half of its net's 1 mA.

The table gives what the build of this commit reports (``make layouts``). The router took 0.05 to 0.07 s for the four jobs in the builds of ``make test``.

.. list-table:: Router jobs of multiplier_core
   :header-rows: 1

   * - Job
     - Net
     - Metal4
     - Width
     - Via3 cuts
   * - EA_left, EA_right
     - EA
     - 5.53 um each
     - 0.38 um
     - 4 each (2 a landing)
   * - EB_left, EB_right
     - EB
     - 3.31 um each
     - 0.38 um
     - 4 each (2 a landing)

The routed core is clean in the kit's DRC deck and matches its schematic in LVS (``signoff run signoff/correlator.toml``).

Wiring resistance
-----------------

For each net that touches an npn13G2 pin, klayout.pex (RNetExtractor, square counting) builds the resistor network of the net's Metal1 to TopMetal2 shapes and vias. The sheet and via resistances are the targets of the SG13G2 Process Specification, Sections 2.13 and 2.14.

.. list-table:: Resistances used
   :header-rows: 1

   * - Layer
     - Value
   * - Metal1
     - 110 mohm/sq
   * - Metal2 to Metal5
     - 88 mohm/sq
   * - TopMetal1, TopMetal2
     - 18 and 11 mohm/sq
   * - Via1 to Via4
     - 9 ohm a cut
   * - TopVia1, TopVia2
     - 2.2 and 1.1 ohm a cut

The ports of the network are every HBT pin of the net (C and B on Metal1, E on Metal2) and the net's common point, which is the pin box under the net's label in the top cell. The network is reduced exactly onto those ports, and the annotated netlist moves each HBT terminal to a node of its own (NET__w1, NET__w2 and so on) and writes the reduced network as resistors among those nodes and NET, where Magic's capacitance stays. Each resistor carries tc1 = 3.5e-3 /K (Section 2.13), so that the wiring follows the corner's temperature from 27 C.

The exact network is written instead of one series resistor a terminal, because a star of effective resistances underestimates the drop on a shared trunk by the number of units that share it. ``tests/test_wiring.py`` shows this on four units: 22.0 mV through the network against 7.0 mV through the star. The same tests hold one straight Metal2 wire of 20 squares to 1.76 ohm and a via stack from Metal1 to Metal4 to 27 ohm with one cut a level and 6.75 ohm with four, each within 5 to 10 %.

The bulk net VSS is not annotated. Its HBT terminals are the substrate ties and the dummies, which carry no DC current, and the ring's diffusion is not a conductor in this extraction. The script says so for each cell.

Because ``signoff extract`` copies a cell's ``extracted`` netlist when one is named, Magic's own netlist comes from ``signoff/magic_extract.toml``, which names none. ``make annotated`` runs that extraction and then ``scripts/annotate.py``, and ``make signoff`` runs it first.

Each unit's straps are drawn for low resistance where that costs nothing. The emitter strap is a 2.86 um Metal2 bar whose Via2 landing fills the unit's column (26 cuts on EA and EB, 39 on TAIL), and the base strap is a Metal1 bar with two 1.11 um legs, each landing with three cuts a via level. The collector strap keeps the width that its current needs. Every unit is drawn alike and is symmetric about its own centre. The first build of the router had one cut a via level on every strap, and those 9 ohm cuts made up most of each terminal's resistance.

.. list-table:: Wiring of multiplier_core, each terminal to its net's label (ohm, least to greatest, from ``make annotated``)
   :header-rows: 1

   * - Net
     - Terminals
     - One cut a level
     - Straps for low resistance
   * - EA
     - 4 quad emitters, 4 RF collectors
     - 12.79 to 26.33
     - 2.05 to 17.25
   * - EB
     - 4 quad emitters, 4 RF collectors
     - 11.96 to 25.81
     - 0.82 to 16.73
   * - MIDP
     - 4 collectors
     - 20.06 to 21.37
     - 11.01 to 12.37
   * - MIDN
     - 4 collectors
     - 19.61 to 20.97
     - 10.62 to 11.98
   * - TP
     - 4 bases
     - 20.31 to 24.60
     - 4.08 to 8.04
   * - TN
     - 4 bases
     - 22.08 to 23.68
     - 5.45 to 6.73
   * - RFP
     - 4 bases
     - 20.31 to 24.60
     - 4.08 to 8.04
   * - RFN
     - 4 bases
     - 22.08 to 23.68
     - 5.45 to 6.73
   * - TAIL
     - 8 emitters
     - 11.47 to 12.55
     - 0.54 to 1.48

In EA and EB the quad's emitters now see 0.8 to 2.6 ohm. The greatest values, near 17 ohm, are the RF pair's collectors, which sit in series with a current source. What remains on the base nets is mostly the 0.38 um Metal3 bus, and on the collector nets the two via levels of a strap of the width that the current needs. The wide emitter straps couple more of the drive into the quad's emitters at 25 GHz, so quad_balance_25g (a stretch row, at least 30 dB) falls from 55.2 to 60.8 dB with one cut a strap level (``signoff run signoff/primitives.toml -j 2 --out build/signoff/lead.prim``) to 49.7 to 54.7 dB on this commit (build/signoff/primitives from ``make test``). pair_balance_25g reads 72.5 to 74.0 dB on this commit.

Offsets with the wiring
-----------------------

Before the annotation every offset row read 0 uV, because the units are identical in the model and the netlists held no wiring resistance. The table gives the offsets at the four corners (uV, limit 200). The core rows are project rows of ``signoff/correlator.toml``, read by the core bench (``designs/correlator/benches/core.sp``), which holds the template bases equal for the template offset and switches the quad each way for the RF offset.

.. list-table:: Offsets after extraction (uV), tt / slow / fast / fast_hot
   :header-rows: 1

   * - Row
     - Magic's netlist alone
     - Annotated, links at the bus ends
     - Routed links
     - Routed links, straps for low resistance
   * - pair_offset (hbt_pair)
     - 0 / 0 / 0 / 0
     - 63.2 / 85.0 / 49.9 / 92.2
     - as before (no routing)
     - 62.9 / 84.6 / 49.8 / 92.7
   * - quad_offset (hbt_quad)
     - 0 / 0 / 0 / 0
     - 125.0 / 168.6 / 97.6 / 181.6
     - as before (no routing)
     - 121.9 / 164.4 / 95.3 / 178.6
   * - core_template_offset
     - 0 / 0 / 0 / 0
     - 118.4 / 157.3 / 92.9 / 170.8
     - 3.3 / 3.6 / 2.8 / 4.7
     - 3.6 / 3.9 / 3.0 / 5.2
   * - core_rf_offset
     - 0 / 0 / 0 / 0
     - 63.5 / 86.0 / 50.1 / 93.2
     - 61.5 / 82.9 / 48.5 / 89.7
     - 60.8 / 81.6 / 48.1 / 89.2

The first column is what the previous commit reads on Magic's netlists: its primitives run for the pair and quad rows, and ``signoff sim signoff/correlator.toml core`` at each corner for the core (``build/signoff/lead.core0.*``). The next two come from ``signoff sim`` of the pair, quad and core benches at each corner, on the hand-drawn links of the previous commit (``build/signoff/lead.core1.*`` and ``lead.prim1.*``) and on the routed links with one cut a strap level (``lead.core2.*``). The last column is this commit, from ``make test``, whose runs of ``signoff/primitives.toml`` (SIGNOFF PASS) and ``signoff/correlator.toml`` (SIGNOFF OPEN, with both core rows met) wrote build/signoff/primitives and build/signoff/correlator.

In hbt_quad the port EA is fed at the bus's left end, and Q1's units lie outside Q2's, so the current of each outer unit crosses one 5.8 um bus segment (0.75 um of Metal3, 0.68 ohm) that Q2's does not. 0.25 mA through it is 0.17 mV, against the 122 to 125 uV that the bench reads at tt, where the unit's own emitter resistance and the strap take part of the imbalance. The routed links of the core land between Q1 and Q2, which removes that segment, and the template offset falls to a few microvolts. The RF pair's offset comes from the tail bus. Q5 has the outermost and innermost units and Q6 the middle ones, and the bus current falls along the row, so Q6's emitters sit a little higher.

Matched devices
---------------

The script also compares the two devices of each differential pair (the devices that share an emitter net), terminal by terminal, with their units joined, to the common point of each net. Matched devices must agree within 1 %, and every drawn pair misses that (``build/annotated/CELL.matched.csv`` from ``make annotated``): by 3 to 43 % in multiplier_core, 6 to 29 % in hbt_quad and 7 to 25 % in hbt_pair. On the emitters the differences are 0.13 to 0.31 ohm in the core and 0.26 to 0.60 ohm in the primitives, out of totals of 0.2 to 3.3 ohm, so the percentages are large because the totals are small. The P and N buses are stacked, so one device's straps are a bus pitch longer than the other's, and each label is a single point at one place on its bus, while the current of a net such as EA enters through the two links and not at the label. The miss is listed in ``tests/test_wiring.py`` as a strict expected failure. The offset benches, which see the whole network and the real current paths, read the consequence: 3 to 5 uV of template offset and 48 to 89 uV of RF offset in the core, against 200 uV.
