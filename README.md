# gusset

gusset is a Python library on klayout.db that lays out analog blocks on IHP SG13G2. It places the kit's SG13_dev PCells in matched patterns (common centroid and interdigitated, with dummies), draws substrate guard rings, and sizes every wire from the DC current of its net with the limits of the SG13G2 Process Specification, Section 2.15. Each design is described once, as a circuit in Python. The SPICE schematic is written from that description, and the layout generator reads the same description, so that LVS compares the drawn geometry with the intended netlist.

Its first customer is the analog correlator of a 22-29 GHz impulse-radar receiver, an npn13G2 Gilbert quad over an RF pair. This release carries the HBT quad and pair primitives and the multiplier core (the quad over the pair) through DRC, LVS and extraction. Stage 1 of the correlator (input coupling, bias network, multiplier, loads, C_int and emitter followers) exists as a schematic, sized by `designs/correlator/sizing.py`, and its gain, isolation and two-tone rows are measured on that schematic at the four corners. Stage 2 and the correlator's layout are not built yet, and every row of its specification that is not met after extraction stands in `signoff/pending`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | Builds every layout (into build/gds) and netlist (into build/netlists) from source, then runs `signoff run` on each configuration in signoff/ |
| `make test` | Runs the pytest tests, then every signoff configuration |
| `make rate` | Extracts multiplier_core and times one 5 ns transient of it and of the stage 1 schematic, for the Simulation rate page in doc/ |
| `make sizing` | Runs the sizing derivations with the kit's models at every corner and crossing and writes doc/sizing.rst |
| `make crossings` | Runs every correlator bench on the schematic at the crossings of signoff/crossings.toml, outside CI, for the Crossings page in doc/ |
| `make decks` | Writes the reading benches (pulse, hold, carry, current, stress, psrr) from the reading sequence |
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
| Python 3.11 with klayout, numpy and scipy | The library, the netlist writer, the monopulse filter and the tests | `python3`; `pip install -e ".[test]"` installs them and adds pytest |

`signoff` prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

| Path | Contents |
| --- | --- |
| gusset/ | The library: tech (layers, rules, current limits), device (PCells and their terminals), pattern, circuit, draw, views, measure, primitives/ |
| designs/primitives/ | The primitive cells signed off on their own, and their pair and quad benches |
| designs/correlator/ | The correlator's sizing, circuit description, layouts and benches (benches/, with the post script figures.py) |
| netlists/ | Generated schematics, committed; `signoff` checks that they equal a fresh build |
| signoff/ | Configurations, the locked limits (copies, never edited) and the pending list; crossings.toml holds the crossing corners that run outside CI |
| scripts/ | The layout build (run inside KLayout), the netlist writer and the rate measurement |
| tests/ | pytest tests; cases/ holds inputs that the project writes, fixtures/ files taken from elsewhere, faults/ planted bugs |
| doc/ | Design review table, sizing (generated), stage 2 results, crossings, simulation rate and review runs |

## What extraction leaves out

The HBT cells (hbt_quad, hbt_pair and multiplier_core) are extracted with capacitance only (`parasitics = "c"`). Magic writes no resistor for a cell whose only devices are npn13G2, and it extracts no wire resistance on nets that touch an npn13G2. The extracted netlists therefore hold no resistance in the collector, base and emitter wiring. The offset rows of the primitives see only the devices, which are identical in the model, so they read 0 uV. The 25 GHz balance rows see the wiring capacitance. gusset's own report of each net's wiring resistance, which is to stand in for the missing resistance, comes with the router and is not written yet.

## Primitives

| Cell | Pattern | Devices |
| --- | --- | --- |
| hbt_quad | X Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1 X | Two npn13G2 units a device, 0.5 mA a device |
| hbt_quad_x4 | The same order with four units a device | 0.5 mA a device |
| hbt_pair | X Q5 Q6 Q6 Q5 Q5 Q6 Q6 Q5 X | Four units a device, 1 mA a device |
| hbt_pair_x2 | X Q5 Q6 Q6 Q5 X | Two units a device, 1 mA a device |

Every unit is an npn13G2 with Nx = 1, placed whole and in one orientation, since its layout must not be modified (SG13G2 Layout Rules, Section 6.1). Units sit 5.8 um apart, where the substrate tie rings that each PCell draws coincide with their neighbours' (npnG2.f lets these ties overlap). The kit's DRC deck alone accepts several bands of smaller pitch, down to 4.46 um, but below 5.8 um a neighbour's pSD and Activ lie inside the unit's TRANS area, where SG13G2 Layout Rules, Section 6.1, allows no shape but connecting metal. No rule of the deck catches that, so gusset holds the pitch at 5.8 um, and the row generator refuses any placement in which a unit puts a shape into a neighbour's TRANS area. Dummies (X) have collector, base and emitter on VSS. Collectors rise on Metal1 to Metal3 buses above the row, and bases (Metal1) and emitters (Metal2) fall to Metal3 buses below it. A VSS shield bus separates the base buses from the emitter buses, because a base bus next to an emitter bus couples the drive into the emitter node and unbalances the pair at 25 GHz. A substrate ring tied to VSS surrounds each row.

## Correlator

The cell `correlator` holds the whole schematic, still without a layout. RF and template enter through 2 pF cap_cmim series capacitors and are biased on chip from a replica stack (two diode-connected npn13G2 units with rppd drops) that is fed from IBIAS through an hv pmos mirror, so that the bias levels move with V_BE. The quad switches a 2 mA tail (sg13_lv_nmos) between two 400 ohm rppd loads, a cap_cmim C_int of 0.1 pF across MIDP and MIDN filters the 50 GHz product, and npn13G2 emitter followers with sg13_hv_nmos sinks shift the output down to SHIFTP and SHIFTN.

Stage 2 takes SHIFTP and SHIFTN through 2 pF coupling capacitors, so that the stage 1 offset (tens of millivolts at MID under mismatch) never reaches it, into an npn13G2 pair with 200 ohm rppd degeneration. Its hv pmos mirrors source the outputs XP and XN three to one, lv nmos sinks return the current, and a CMFB of two lv pmos pairs holds X at the reference VREF (about 0.5 V, from an hv pmos source into an rppd). While INT is high the window switches join X to OUTP and OUTN, straight with POL low and crossed with POL high, and each output carries a 0.1 pF C_h (cap_cmim) to VSS. While INT is low, thick-oxide reset switches, whose gate swings to VDD, hold X at VREF, and DUMP ties both outputs to VREF. The window gates are logic supplied from INT itself, so that no gate leaves the 1.2 V class. Every value comes from `designs/correlator/sizing.py`, and the Sizing page in doc/ gives the operating point and stage 2 at every corner.

| Port | Direction | Notes |
| --- | --- | --- |
| RFP, RFN | input | AC coupled, 2 mVpp differential nominal, up to 20 mVpp |
| TP, TN | input | AC coupled, 700 mVpp differential nominal, up to 800 mVpp |
| DUMP | input | 1.2 V CMOS; high clears C_h; never high together with INT |
| INT | input | 1.2 V CMOS; high opens a window |
| POL | input | 1.2 V CMOS; high crosses the window switches; changes only while INT is low |
| OUTP, OUTN | output | Held correlation, about 0.5 V common mode; positive OUTP - OUTN for a correlated pulse |
| IBIAS | input | 50 uA into the pin |
| VDD, VSS | supply | 2.5 V +-5 %; VSS is also the substrate |

A reading is DUMP for 1 ns, window 1 (INT high, POL low), 1 ns with INT low, window 2 (INT high, POL high) and the hold. Each window is 1.4 ns, opens 0.25 ns before its pulse and closes 0.5 ns after the pulse ends. A reading that another follows holds 0.5 ns before the next DUMP. The numbers live in `designs/correlator/benches/sequence.py`, and `designs/correlator/benches/decks.py` writes the reading benches from them. `designs/correlator/monopulse.py` writes the 22-29 GHz monopulse into tests/cases/.

The benches in `designs/correlator/benches/` drive every input from 50 ohm a side, load each output with 50 fF and start from the operating point with INT, DUMP and POL low. Each deck writes its waveforms with `wrdata`, and `figures.py` turns them into the printed figures.

| Bench | Figures | What it runs |
| --- | --- | --- |
| gain | gain_22g_db, gain_25g_db, gain_29g_db, delta_22g_db, delta_29g_db | 5 ns at each frequency, RF in phase and in antiphase with the template; the DC of MIDP - MIDN over the last 40 periods, taken in the polarity of a correct multiplier and floored at -120 dB |
| iso | isolation_db | Template alone; the 25 GHz amplitude at TP, TN over that at RFP, RFN |
| two_tone | spur_rejection_db | Both inputs 25 GHz at 40 mVpp; the DC bin over the larger of the 25 and 75 GHz bins |
| pulse | pulse_over_self_db, window_over_self_db | One reading with the monopulse and the template, then the template alone; the held output at the end of the reading (and of window 1 alone), signed |
| hold | hold_ratio, dump_residue_pct | Reading A inverted, reading B, then a fresh run with reading A at zero; the smallest signed output over 2.3 ns from the moment INT falls over the fresh value just before it falls, and the output 0.5 ns after DUMP rises again |
| carry | carry_over_pct | Reading A at 20 mVpp before a nominal reading B, against reading B after a reading A at zero |
| current | idd_ma | VDD and IBIAS together: the larger of the operating point and the average over one reading |
| stress | vce_max_v, lv_vmax_v | 800 mVpp template and 20 mVpp RF at 25 GHz with INT high for 10 ns, then three readings with the largest pulses |
| psrr | psrr_db | AC at the INT-low operating point; the differential 100 MHz current out of XP (X shorted at AC), integrated over both windows with POL's signs at the worst ripple phase |

Every transient bench also prints vce_max_v, the largest V_CE of any npn13G2, and lv_vmax_v, the largest voltage across any thin-oxide MOS terminal pair. On the schematic the circuit is exactly symmetric, so the isolation figure and the template-alone reading only show that no common-mode leak turns differential. They mean something after extraction or under mismatch, and the pulse_mismatch, hold_mismatch and psrr_100m rows run 30 fixed-seed samples. The Stage 2 page in doc/ gives the results and what limits the chopping.
