# gusset

gusset is a Python library on klayout.db that lays out analog blocks on IHP SG13G2. It places the kit's SG13_dev PCells in matched patterns (common centroid and interdigitated, with dummies), draws substrate and n-well guard rings and checks that each ring is closed, and sizes every wire from the DC current of its net with the limits of the SG13G2 Process Specification, Section 2.15. Each design is described once, as a circuit in Python. The SPICE schematic is written from that description, and the layout generator reads the same description, so that LVS compares the drawn geometry with the intended netlist.

Its first customer is the analog correlator of a 22-29 GHz impulse-radar receiver, an npn13G2 Gilbert quad over an RF pair. This release carries the primitives (the HBT quad and pair, current mirrors, rppd and cap_cmim arrays, device rows and the guard rings), the multiplier core (the quad over the pair) and the whole correlator (stage 1, and the windowed Gm-C hold of stage 2, sized by `designs/correlator/sizing.py`) through DRC, LVS and extraction. Every row of the correlator's specification is measured on its extracted netlist at the four corners and over the mismatch samples, and every row that is not met stands in `signoff/pending`.

## Getting started

The tools of the Tools table below must be on the machine, and `PDK_ROOT` must name the folder that holds ihp-sg13g2. From the project's root, two commands then create a virtual environment in .venv and install the package with its test extra into it:

```
python3 -m venv .venv
.venv/bin/python -m pip install -e ".[test]"
```

The venv keeps the install away from a system Python that is externally managed (PEP 668). On Debian and Ubuntu the venv module comes in the python3-venv package. You do not need to activate the venv. Wherever .venv exists, the Makefile runs .venv/bin/python and puts .venv/bin first on PATH, so that the bench scripts that signoff starts as python3 find numpy.

To build every layout and netlist and sign off every configuration, run:

```
make
```

To run the tests, run:

```
make test
```

`make test` runs the ring check, then every signoff configuration, then the gain and pulse benches at tt on the correlator's schematic, then pytest. The sizing tests compare their formulas with that schematic run in build/signoff/correlator_schematic, and they fail when it is missing. You can point them at a run in another folder with the environment variable `CORRELATOR_SCHEMATIC_RUN`. The extracted load and hold figures of the sizing read the primitives' run in build/signoff/primitives, or the folder that `PRIMITIVES_RUN` names. CI (`.ci/run`) makes the same venv and runs `make test`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | Builds every layout (into build/gds) and netlist (into build/netlists) from source, then runs `signoff run` on each configuration in signoff/ |
| `make test` | Runs the ring check, every signoff configuration, then the pytest tests |
| `make annotated` | Builds every layout, extracts the HBT cells and the correlator with Magic and writes their netlists with the wiring resistance into build/annotated; `make signoff` runs it first |
| `make schematic-benches` | Runs the gain and pulse benches at tt on the correlator's schematic, for the sizing tests; `make test` runs it |
| `make full-r` | Runs the gain, current, hold and psrr benches at tt on the correlator's netlist with Magic's resistance on the supplies and bias nets kept, outside CI |
| `make ring-check` | Builds every layout and checks each guard ring in it for a closed loop, enclosed devices and contact spacing; any gap fails |
| `make rate` | Extracts multiplier_core and times one 5 ns transient of it and of the stage 1 schematic, for the Simulation rate page in doc/ |
| `make sizing` | Runs the sizing derivations with the kit's models at every corner and crossing and writes doc/sizing.rst |
| `make crossings` | Runs every correlator bench on the schematic at the crossings of signoff/crossings.toml, outside CI, for the Crossings page in doc/ |
| `make decks` | Writes the reading benches (pulse, pulse_load, mismatch, hold, carry, current, stress, psrr) from the reading sequence |
| `make step-check` | Runs every transient bench at tt, at slow and on three mismatch samples at a 0.5 ps and a 1 ps maximum step and compares each figure, outside CI |
| `make psrr-attribution` | Runs the psrr bench over the 30 mismatch samples with the kit's mismatch on for one device group at a time, outside CI |
| `make load-study` | Runs the pulse bench with the pin load moved by 10 fF each way over the 30 mismatch samples, outside CI |
| `make monopulse` | Writes the band-passed monopulse and template files into tests/cases/ |
| `make review-runs` | Runs the ngspice studies of the Review runs page in doc/ |
| `make update-netlists` | Copies freshly written schematics over the committed ones in netlists/ |

`make` fails when any configuration ends in SIGNOFF FAIL or SIGNOFF ERROR. CI (`.ci/run`) installs the package with its test extra, runs `make test`, and prints `signoff/pending`.

## Tools

The project needs these tools on the machine. None of them is in the repository.

| Tool | Used for | How it is found |
| --- | --- | --- |
| `signoff` | The project's sign-off: the kit's KLayout DRC deck, LVS and extraction with Magic and netgen, and the benches in ngspice at every corner | On PATH |
| KLayout 0.30 with the IHP SG13G2 PDK | Layout generation with the SG13_dev PCells | `klayout` on PATH; the kit from `$PDK_ROOT/ihp-sg13g2`, with `KLAYOUT_PATH` set by the Makefile to its klayout folder |
| ngspice | The benches and the rate measurement, with the kit's `.spiceinit` | On PATH; models from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` |
| Magic and netgen | Extraction and LVS, run by `signoff` only | On PATH |
| Python 3.11 with klayout, numpy and scipy | The library, the netlist writer, the monopulse filter and the tests | `python3`; Getting started installs them with pytest in .venv |

`signoff` prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

| Path | Contents |
| --- | --- |
| gusset/ | The library: tech (layers, rules, current limits, sheet and via resistances), device (PCells and their terminals), pattern, circuit, draw, route (the router), wiring (the HBT wiring resistance and the annotated netlist), views, measure, rings (the guard-ring check), primitives/ |
| designs/primitives/ | The primitive cells signed off on their own, and their benches (pair, quad, mirror, rppd, cmim) |
| designs/correlator/ | The correlator's sizing, circuit description, layouts and benches (benches/, with the post script figures.py) |
| netlists/ | Generated schematics, committed; `signoff` checks that they equal a fresh build |
| signoff/ | Configurations, the locked limits (copies, never edited) and the pending list; crossings.toml holds the crossing corners that run outside CI |
| scripts/ | The layout build (run inside KLayout), the netlist writer, the annotation of the HBT cells' extracted netlists, the ring check and the rate measurement |
| tests/ | pytest tests; cases/ holds inputs that the project writes, fixtures/ files taken from elsewhere, faults/ planted bugs |
| doc/ | Design review table, primitives, routing and wiring resistance, correlator layout, sizing (generated), stage 2 results, crossings, simulation rate and review runs |

## What extraction leaves out

Magic writes no resistor for a cell whose only devices are npn13G2, and it puts every npn13G2 terminal on the label of its net, so the wiring from the label to the HBTs has no resistance in its netlist. The HBT cells (hbt_quad, hbt_quad_x4, hbt_pair, hbt_pair_x2, hbt_pair_x8 and multiplier_core) are therefore extracted by Magic with capacitance only, the correlator with R and C, and gusset adds the wiring resistance of every HBT net. `make annotated` runs Magic's extraction of those cells (`signoff extract signoff/magic_extract.toml`), extracts the resistor network of every HBT net from the drawn geometry with klayout.pex, and writes Magic's netlist with each HBT terminal on its own node and the network between those nodes and the net (build/annotated). The sign-off configurations name that annotated netlist as each cell's `extracted` netlist, so every bench and row of these cells runs on it, and LVS still matches it to the schematic.

What the annotated netlists still leave out:

- The bulk net VSS gets no resistance. Its HBT terminals are substrate ties and dummies, which carry no DC current.
- In the correlator, Magic's resistors on the supplies and the DC bias nets are left out (the Correlator layout page in doc/ names the nets and gives the reason). `make full-r` runs four benches with them kept.
- The sheet and via resistances are the targets of the SG13G2 Process Specification. Only the temperature moves them (tc1 of 3.5e-3 /K), not the corner.
- The wiring has no inductance. The capacitance is Magic's.

With the wiring in, the offset rows read tens of microvolts instead of 0 uV. The Routing and wiring resistance page in doc/ gives each net's resistance and the offsets before and after.

## Primitives

| Cell | Pattern | Devices |
| --- | --- | --- |
| hbt_quad | X Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1 X | Two npn13G2 units a device, 0.5 mA a device |
| hbt_quad_x4 | The same order with four units a device | 0.5 mA a device |
| hbt_pair | X Q5 Q6 Q6 Q5 Q5 Q6 Q6 Q5 X | Four units a device, 1 mA a device |
| hbt_pair_x2 | X Q5 Q6 Q6 Q5 X | Two units a device, 1 mA a device |
| hbt_pair_x8 | The pair order with eight units a device | 6 mA a device, the strap and via sizes of the heaviest pair |
| mirror_n | X IN OUT OUT IN IN OUT OUT IN X | sg13_lv_nmos fingers 2u/1u, 1:1 at 50 uA |
| mirror_n_x3 | X IN OUT OUT OUT OUT OUT OUT IN X | 2u/1u fingers, 1:3 |
| mirror_n_x9 | IN at the ends, OUT1 and OUT2 alternating in pairs | 2u/1u fingers, 1:9:9, the stage 2 CMFB diode and its two sinks |
| mirror_p | X IN OUT OUT IN IN OUT OUT IN X | sg13_hv_pmos fingers 5u/0.5u, 1:1 |
| mirror_p_x3 | Common centroid of 6 and 18 fingers | sg13_hv_pmos 2.5u/0.5u, 1:3 at 150 uA, the stage 2 load (15u and 45u) |
| mirror_p_x4 | Common centroid of 4 and 16 fingers | 5u/0.5u fingers, 1:4 |
| rppd_array | X A B B A B A A B X | Four rppd segments 4u x 1.27u a resistor, 400 ohm, 1 mA, the stage 1 loads |
| rppd_array_x6 | X A B A B B B A A A B A B X | Six segments 2u x 2u, 0.2 mA |
| rppd_array_x8 | Eight segments a resistor, B the mirror image of A | Eight segments 0.5u x 2.16u, 10 kohm, 20 uA |
| cmim_hold | A B A B over B A B A, ringed by dummies | Four cap_cmim units 4u x 4u a group, the hold capacitors C_h |
| cmim_x2 | A B over B A, ringed by dummies | Two units 8u x 8u a group |
| cmim_x8 | A 4 x 4 checkerboard, ringed by dummies | Eight units 3u x 3u a group |

Every unit is an npn13G2 with Nx = 1, placed whole and in one orientation, since its layout must not be modified (SG13G2 Layout Rules, Section 6.1). Units sit 5.8 um apart, where the substrate tie rings that each PCell draws coincide with their neighbours' (npnG2.f lets these ties overlap). The kit's DRC deck alone accepts several bands of smaller pitch, down to 4.46 um, but below 5.8 um a neighbour's pSD and Activ lie inside the unit's TRANS area, where SG13G2 Layout Rules, Section 6.1, allows no shape but connecting metal. No rule of the deck catches that, so gusset holds the pitch at 5.8 um, and the row generator refuses any placement in which a unit puts a shape into a neighbour's TRANS area. Dummies (X) have collector, base and emitter on VSS. Collectors rise on Metal1 to Metal3 buses above the row, and bases (Metal1) and emitters (Metal2) fall to Metal3 buses below it. Each emitter strap is a wide Metal2 bar whose landing holds as many cuts as the unit's column allows, and each base strap lands on two legs of three cuts a via level, so that the wiring adds little emitter and base resistance. Collector straps keep the width that their current needs. A VSS shield bus separates the base buses from the emitter buses, because a base bus next to an emitter bus couples the drive into the emitter node and unbalances the pair at 25 GHz. A substrate ring tied to VSS surrounds each row.

A mirror is one row of single-finger units in a common-centroid order with a dummy at each end. Every gate is contacted on a GatPoly pad and strapped in Metal1, and the reference's drains join that strap, so IN is the reference's drain and every gate. Drains rise on Metal2 to Metal3 buses, and sources fall to a common rail below the row, which is 2 um wide in Metal1 and Metal2. The rail is wider than its current needs, because the curvature of its potential along the row is the one drop that the common-centroid order does not cancel. Dummies have gate, drain and source on the rail. An nmos mirror sits in a substrate ring tied to VSS, and a pmos mirror in an n-well ring tied to VDD, which is also its body. The three hv pmos mirrors are the cells in which the n-well ring generator is signed off.

An rppd array holds two resistors of equal segment count, each segment an unbent rppd PCell, in an order where B is the mirror image of A about the array centre, so that both centroids sit at the centre. Strict alternation (A B A B) puts the two centroids one segment apart. Only A's joins are drawn, and B gets them turned half a turn about the centre, so both resistors have the same wiring and the same via count. A dummy segment at each end is tied to VSS at both ends, and a substrate ring surrounds the array.

A cmim array lays its units in a checkerboard of groups A and B inside a ring of dummy units, whose plates are both tied to VSS. Each top plate comes down through TopVia1 to a Metal5 island and through Via4 to Metal4, and each bottom plate through Via4, so that every port (A, B, the common bottom plate COM, and VSS) is a Metal4 pin. The A and B lines cross over in the middle of each channel, so that both groups see the same wiring.

Every generator returns the centroid of each matched group, and the tests hold it to the array centre within one database unit. Three rows of `signoff/primitives.toml` bound the systematic ratio error that the layout leaves after extraction (mirror, rppd and cmim, worst over every size at every corner). The Primitives page in doc/ gives their figures and the random ratio errors that set the limits.

### Guard rings and their check

A ring is four segments of Activ, each with one row of contacts and a Metal1 line along its centre: p+ (pSD) tied to VSS for a substrate ring, and an n+ tap in an NWell that also covers the hole, tied to VDD, for an n-well ring. Contacts are spread evenly along each side, never more than 0.5 um apart. `make ring-check` reads every built GDS and checks each cell of the project in it. It takes each connected piece of diffusion drawn in the cell itself as a ring and requires that:

- the diffusion is one closed loop, a polygon with one hole;
- the Metal1 over it is one closed loop too;
- neighbouring contacts along the loop are no further apart than the ring's pitch;
- every npn13G2 and nmos lies in the hole of a substrate ring, and every pmos in the hole of an n-well ring;
- every ring encloses at least one device.

Each failure is printed with the cell and the coordinates of the gap, and any failure ends the check with an error. A missing file, an unreadable GDS or a ring without the Activ, Metal1 or Cont layer is an error too. A cell with no ring and no transistor (a cmim array) has nothing to check and says so. The planted fault `tests/faults/ring_segment.patch` leaves out the right side of every ring, and the faults check of `signoff run signoff/primitives.toml` requires `make ring-check` to fail on it.

## Correlator

The cell `correlator` holds the whole circuit, and the Correlator layout page in doc/ describes its layout. RF and template enter through 2 pF cap_cmim series capacitors and are biased on chip from a replica stack (two diode-connected npn13G2 units with rppd drops) that is fed from IBIAS through an hv pmos mirror, so that the bias levels move with V_BE. The quad switches a 2 mA tail (sg13_lv_nmos) between two 400 ohm rppd loads, a cap_cmim C_int of 0.1 pF across MIDP and MIDN filters the 50 GHz product, and npn13G2 emitter followers with sg13_hv_nmos sinks shift the output down to SHIFTP and SHIFTN.

Stage 2 takes SHIFTP and SHIFTN through 2 pF coupling capacitors, so that the stage 1 offset (tens of millivolts at MID under mismatch) never reaches it, into an npn13G2 pair with 200 ohm rppd degeneration. Its hv pmos mirrors source the nodes XP and XN three to one, lv nmos sinks return the current, and a CMFB of two lv pmos pairs holds X at the reference VREF (about 0.5 V, from an hv pmos source into an rppd). Two hold pairs of 0.1 pF cap_cmim, H1 and H2, are drawn alike. While INT is high and POL low the window switches join X straight to H1, and while INT and POL are high crossed to H2. SHARE then joins H1P and H2P to OUTP and H1N and H2N to OUTN. While INT is low, thick-oxide reset switches hold X at VREF, and an hv pmos switch ties the two stage 2 bases together, so that both windows open from the same state. The reset gate is driven from a rail two diodes above VSS, so that it rises within 0.1 ns of INT falling and carries no supply ripple, and an lv nmos gate capacitor holds the tail reference against supply ripple. DUMP ties every hold node and both outputs to VREF, each through its own switch. The window gates are logic supplied from INT itself, so that no gate leaves the 1.2 V class. Every value comes from `designs/correlator/sizing.py`, and the Sizing page in doc/ gives the operating point and stage 2 at every corner.

| Port | Direction | Notes |
| --- | --- | --- |
| RFP, RFN | input | AC coupled, 2 mVpp differential nominal, up to 20 mVpp |
| TP, TN | input | AC coupled, 700 mVpp differential nominal, up to 800 mVpp |
| DUMP | input | 1.2 V CMOS; high clears both hold pairs and the outputs; never high together with INT or SHARE |
| INT | input | 1.2 V CMOS; high opens a window |
| POL | input | 1.2 V CMOS; low selects hold pair 1, high hold pair 2 through the crossed switches; changes only while INT is low |
| SHARE | input | 1.2 V CMOS; high joins both hold pairs to the outputs after window 2; never high together with INT or DUMP |
| OUTP, OUTN | output | Held correlation, valid from t_v, common mode 0.54 to 0.58 V at t_v over the four corners (pulse bench of `signoff run signoff/correlator.toml` on the layout of commit 433f077); OUTP - OUTN is positive for a correlated pulse, but inverted at fast_hot, and at slow when each control comes from an sg13g2_buf_4 on a 1.14 V supply |
| IBIAS | input | 50 uA into the pin |
| VDD, VSS | supply | 2.5 V +-5 %; VSS is also the substrate |

DUMP, INT, POL and SHARE come from ideal 1.2 V sources with 20 ps edges in every bench, and every figure assumes that drive. The held pulse is no larger than the charge that the switches and the control lines inject (signoff/pending, rows hold and pulse_over_self), so the edges and the level of the control drive decide the sign of the reading.

VDD and IBIAS must rise over 1 us or longer. A ramp of 100 ns or less takes a quad HBT's V_CE above 1.5 V during start-up. MID follows VDD through the rppd loads, while the tail reference NGATE, held by its gate capacitor and charged from IBIAS, and the template bias behind the 2 pF coupling capacitors come up later, so for a while the quad's emitters sit near VSS with its collectors near VDD.

A reading is DUMP for 1 ns, window 1 (INT high, POL low), 1 ns with INT low, window 2 (INT high, POL high), SHARE and the hold. Each window is 1.4 ns, opens 0.25 ns before its pulse and closes 0.5 ns after the pulse ends. SHARE rises 0.1 ns after INT falls at the end of window 2 (t_c), and the output is valid at t_v = t_c + 0.3 ns. SHARE falls 0.1 ns before the next DUMP rises. A reading that another follows has its next DUMP 0.5 ns after t_c. The numbers live in `designs/correlator/benches/sequence.py`, and `designs/correlator/benches/decks.py` writes the reading benches from them. `designs/correlator/monopulse.py` writes the 22-29 GHz monopulse into tests/cases/.

The benches in `designs/correlator/benches/` drive RFP, RFN, TP and TN from 50 ohm a side, load each output with 50 fF and start from the operating point with INT, DUMP, POL and SHARE low. Transients use a 1 ps maximum step, except two_tone at 0.5 ps (`make step-check`, Stage 2 page). Each deck writes its waveforms with `wrdata`, and `figures.py` turns them into the printed figures.

| Bench | Figures | What it runs |
| --- | --- | --- |
| gain | gain_22g_db, gain_25g_db, gain_29g_db, delta_22g_db, delta_29g_db | 5 ns at each frequency, RF in phase and in antiphase with the template; the DC of MIDP - MIDN over the last 40 periods, taken in the polarity of a correct multiplier and floored at -120 dB |
| iso | isolation_db | Template alone; the 25 GHz amplitude at TP, TN over that at RFP, RFN |
| two_tone | spur_rejection_db | Both inputs 25 GHz at 40 mVpp; the DC bin over the larger of the 25 and 75 GHz bins |
| pulse | pulse_over_self_db, window_over_self_db, x_step_self_mv | One reading with the monopulse and the template, then the template alone; the output at t_v, signed, pair 1 alone just before SHARE, and X at the opening of each window |
| mismatch | pulse_over_self_db, hold_ratio | One transient a mismatch sample: the template-alone reading, then the monopulse reading and its 2.3 ns hold from t_v |
| hold | hold_ratio, dump_residue_pct | Reading A inverted, reading B, then a fresh run with reading A at zero; the smallest signed output over 2.3 ns from t_v over the fresh value at t_v, and the output 0.5 ns after DUMP rises again |
| carry | carry_over_pct | Reading A at 20 mVpp before a nominal reading B, against reading B after a reading A at zero |
| current | idd_ma | VDD and IBIAS together: the larger of the operating point and the average over one reading |
| stress | vce_max_v, lv_vmax_v | 800 mVpp template and 20 mVpp RF at 25 GHz with INT high for 10 ns, then three readings with the largest pulses |
| psrr | psrr_db | AC at the INT-low operating point and with a window open; the differential 100 MHz current out of XP (X shorted at AC), integrated onto each pair with POL's signs and shared onto the outputs, at the worst ripple phase; the worse of the two states |

Every transient bench also prints vce_max_v, the largest V_CE of any npn13G2, and lv_vmax_v, the largest voltage across any thin-oxide MOS terminal pair. On the schematic the circuit is exactly symmetric, so the isolation figure and the template-alone reading only show that no common-mode leak turns differential. They mean something after extraction or under mismatch, and the pulse_mismatch, hold_mismatch and psrr_100m rows run 30 fixed-seed samples. The Stage 2 page in doc/ gives the results and what limits the chopping.
