Correlator layout
=================

``designs/correlator/layout.py`` draws the whole correlator from its circuit description. Every matched group comes from a gusset generator, the unmatched devices sit in device rows, each block is placed beside one placed before it, and the router joins the blocks' pins. The top cell labels every net of the circuit description, the ports on their metal pins. ``make layouts`` builds it into ``build/gds/correlator.gds``, and ``signoff run signoff/correlator.toml`` signs it off through DRC, LVS and extraction.

Blocks
------

The circuit description lists the matched groups in ``circuit.groups()``, each with its generator, its spec and the correlator net of each of its ports, and every other device as one instance. The layout draws each group with its generator and gathers the other devices into device rows (``gusset/primitives/device_row.py``). A device row places the kit's PCells side by side, contacts and straps every gate, joins the sources and the drains of each device, and brings every terminal down to a Metal3 track of its net in one channel below the row. The tracks are shared out by the left-edge method and each is long enough for a Via3 landing of its net's current. The row is ringed with a substrate ring, or with an n-well ring tied to the row's body net (VDD, INT, CMTA or CMTB).

.. list-table::
   :header-rows: 1

   * - Block
     - Generator
     - Devices
   * - multiplier_core
     - hbt_quad over hbt_pair, the emitter links routed
     - Q1 to Q4 (two units each) over Q5 and Q6 (four units each)
   * - load_array
     - rppd_array, four 4u x 1.27u segments a side
     - RLOADP, RLOADN
   * - ngate_mirror
     - mirror, nmos 6u/1u units
     - MTDIODE (1), MTAIL (40)
   * - pgate_mirror
     - mirror, pmosHV 5u/0.5u units
     - MPDIODE (4), MPREPLICA (16), MPTAIL, MPB2, MCTA, MCTB (4 each), MPREF (8), MPINTB (16)
   * - ibias_mirror
     - mirror, nmosHV 4u/0.5u units, the two odd groups side by side in the middle
     - MBIAS (1), MSINKP, MSINKN (4 each), MPSINK (1)
   * - stage2_load_p, stage2_load_n
     - mirror, pmosHV 2.5u/0.5u units
     - MLP (6) and MOUTN (18), MLN (6) and MOUTP (18)
   * - sink_mirror
     - mirror, nmos 2u/1u units
     - MCMD (2), MSXP, MSXN (18 each)
   * - stage2_pair
     - hbt_row, common centroid
     - QS2P, QS2N (two units each)
   * - followers, clamps, replicas
     - hbt_row with a given order, single units side by side
     - QFOLLOWP, QFOLLOWN; QCLP, QCLN; QTREPLICA, QRREPLICA, QB2
   * - hold_array
     - cmim_array, four groups of four 4u units in a Latin square
     - CH1P, CH1N, CH2P, CH2N
   * - CRFP, CRFN, CTP, CTN, CC2P, CC2N, CREF, CRAIL, CINT
     - single cmim, both plates on Metal4 pins
     - one capacitor each
   * - res_stage1, res_stage2, switches, ngate_cap, hv_nmos, hv_pmos, gate_pmos, cmfb_a, cmfb_b
     - device rows
     - every other resistor and MOS, MS2TAIL among them

A matched group is described in the circuit as the generator draws it, one instance a unit finger or segment with the dummies, so the schematic and the layout hold the same devices. Where the sized device had other fingers (MTAIL was 60 fingers of 4 um), the units add up to the same width and length. The stage 2 tail MS2TAIL keeps its sized 4 um fingers in a device row: as six 6 um units of the tail mirror it carried more current at the slow corner, and the carry bench at slow read 44 % carry-over on the schematic against 7.9 % with the sized device (both runs of the carry deck at slow on the schematic, outside the committed runs). ``tests/test_circuit.py`` holds each sum to its sized device, and ``tests/test_correlator_layout.py`` holds the centroid of every matched group to its array centre within one database unit. The IBIAS diode and the PGATE sink take the two odd slots of their mirror, and each follower, clamp and replica is a single unit, so those are not held.

Floorplan
---------

``PLACEMENT`` puts each block beside one placed before it, lined up by an edge, centred on it, or centred on the core's axis, 5 um apart. Each differential pair of blocks and nets lies mirrored about the core's axis. The RF and template capacitors and the stage 2 coupling capacitors stand in two columns either side of the core. The loads, C_int, the followers and the whole of stage 2 stack above the core, with the hold array and its two big capacitors at the top. The tail mirror lies under the core's TAIL bus, with the PGATE mirror, the gate capacitor and the bias rows below it. A supply trunk on Metal3 runs along the bottom (VSS) and the top (VDD).

Routing
-------

Each net is joined as a star from its hub. The hub is the block named in ``HUBS`` (the input capacitors for RBP, RBN, TBP and TBN, the loads for MIDP and MIDN, and so on), else the pin that carries most of the net's current, or a supply's trunk. Each branch is a router job sized for what its own block draws, and never more than the hub's block takes, so that it still lands on the block's pin. The branches that carry the 25 GHz signal or sit in the stage 2 degeneration are widened (``SIGNAL_WIDTH``) and sized for several cuts a landing, because one Via3 cut is 9 ohm. A widened job keeps the landing pads of its current, so that it lands on a narrow bus, and pays more for each via in the search.

The router keeps two rules that the correlator needed. A new via landing keeps the cut space to every cut already drawn, of any net, because two jobs of one net landing side by side on one pin drew overlapping cuts that the kit's deck refused (V2.a, V3.b). And other nets keep off the layer above a pin of at most 2 um (``RESERVED_PIN``), because a short track of a device row is reached only by a via from above.

Labels and extraction
---------------------

Every net is labelled at its hub. The label is the common point of an HBT net's wiring resistance in ``gusset.wiring``, and Magic's own network of the net starts from the same label, which is right for a star: the branch to an HBT block is counted once, by gusset, and every other branch once, by Magic.

The correlator is extracted with parasitics = "rc". ``make annotated`` runs Magic from ``signoff/magic_extract.toml`` and writes ``build/annotated/correlator.spice`` with ``scripts/annotate.py``, which the sign-off configuration names as the correlator's extracted netlist. Two changes are made to Magic's netlist:

- Each npn13G2 terminal is joined to its net through the wiring resistance from klayout.pex, as for multiplier_core.
- Magic's resistors on the supplies and on the DC bias nets (``IDEAL_NETS`` in the Makefile: VDD, VSS, PGATE, NGATE, CMG, VB2, VB2D, BIAST, BIASR, BIASD, BIASF, FOLLOWC, IBIAS, RAIL, INTC, CMTA and CMTB) are left out, and their capacitance is kept.

The second change is made for simulation time. Those nets hold 4591 of Magic's 5398 resistors in the committed layout (``make annotated``), most of them on the rings and the mirror gates. On the first, banded floorplan, a 0.3 ns transient of the gain bench at tt took 22.9 s with them, 3.6 s without them and 2.8 s on the schematic, in one-off ngspice runs that are not kept as a command. ``make full-r`` runs the gain, current, hold and psrr benches at tt on the netlist with every resistor kept (``signoff/full_r.toml``), outside CI.

Time in CI
----------

``.ci/run`` on a fresh clone of the commit that brought the layout, on 2 cores (``taskset -c 0,1``) with an empty HOME, ended with exit 0 in 3,427 s. That is inside the 60 minutes but over the 45 minutes that the plan sets. The stages took: install 14 s, ring check 25 s, the primitives' sign-off 66 s, the correlator's sign-off 2,974 s (238 s of it the kit's DRC deck on the whole correlator), the schematic gain and pulse benches 134 s, and pytest 183 s. The levers of the plan were already in use: no simulation twice, one mismatch deck, the 1 ps step, and bench forms no longer than the rows need. Leaving Magic's resistance on the supplies and bias nets out of the netlist is what brought the run under 60 minutes. Every row is still run at every corner and over every sample. What is left to cut is the time for each point of the extracted netlist, which holds three times as many devices as the step 5 schematic because each matched device is drawn as units.
