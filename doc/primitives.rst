Primitives
==========

The primitive cells are signed off on their own in ``signoff/primitives.toml``: the HBT quad and pair rows, six current mirrors, three rppd arrays and three cap_cmim arrays, each with its generated schematic. The README lists the cells and their patterns. This page gives what the ratio benches read after extraction, the random errors that set their limits, and the hand calculations that each figure is held to.

Ratio errors after extraction
-----------------------------

Each bench instantiates every size of its primitive and prints the worst ratio error over all of them. The mirrors and rppd arrays are extracted with wiring resistance and capacitance (``parasitics = "rc"``), the cmim arrays with capacitance only. The figures below come from ``signoff run signoff/primitives.toml -j 5`` on the committed design, which ended in SIGNOFF PASS.

.. list-table:: Systematic ratio error after extraction (%)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - fast_hot
     - Worst cell
   * - mirror_ratio
     - 0.5
     - 0.109
     - 0.086
     - 0.132
     - 0.098
     - mirror_n_x9
   * - rppd_ratio
     - 0.25
     - 0
     - 0
     - 0
     - 0
     - every cell
   * - cmim_ratio
     - 0.1
     - 0.00072
     - 0.00067
     - 0.00078
     - 0.00078
     - cmim_x8

Every mirror but mirror_n_x9 reads under 0.01 %. In mirror_n_x9 the two reference fingers sit at the ends of a 76 um row, and the curvature of the source rail's potential along the row gives each output 0.13 % less current at fast. A larger ratio or current will need a wider rail, or the reference fingers spread through the row.

The two resistors of an rppd array read exactly alike after extraction, because B's wiring is A's turned half a turn about the centre. With two Via2 cuts removed from one of A's joins in a copy of the GDS, ``signoff sim`` of the rppd bench at tt on that copy's extraction read 0.51 % and missed the row, so the bench does see an unbalanced layout. Extraction adds about 38 ohm to each 400 ohm load of rppd_array (437.2 ohm at tt against 399.2 ohm on the schematic), most of it in the via cuts that the 1 mA current needs. The correlator's loads will read that much high after extraction, and the sizing carries that wiring into its figures (the Sizing page, After extraction).

The two groups of a cmim array differ by less than 0.001 %. A first version without the crossover of the A and B lines read 0.75 % in ``signoff sim`` of the cmim bench at tt on its extraction, with 17 fF of coupling between the groups. In ``signoff run signoff/primitives.toml`` each group of cmim_hold reads 114.6 fF at tt against 98.6 fF on the schematic: the wiring to the Metal4 pins, and 6.3 fF between A and B in the extracted netlist. As C_h, that coupling is extra differential capacitance between OUTP and OUTN.

Random ratio errors and the limits
----------------------------------

A systematic error from the layout must stay under the random error that the kit's mismatch models give the same devices, so that the layout adds less than the mismatch that the design already carries. Each limit sits under the smallest one-sigma random ratio error of its primitive. The one-sigma figures come from 30 fixed-seed mismatch samples of each bench on the schematics at tt (``signoff sim CONFIG BENCH --schematic --corner tt --samples 30``, with a configuration that lists the same cells and benches), taken as the standard deviation of the signed ratio error.

.. list-table:: One-sigma random ratio error at tt, 30 samples (%)
   :header-rows: 1

   * - Primitive
     - Cells
     - Smallest
     - Limit
   * - mirror
     - mirror_p_x3 0.70, mirror_p_x4 1.1, mirror_n_x9 1.3, mirror_p 1.5, mirror_n_x3 1.6, mirror_n 2.0
     - 0.70
     - 0.5
   * - rppd
     - rppd_array_x6 0.47, rppd_array 0.57, rppd_array_x8 1.2
     - 0.47
     - 0.25
   * - cmim
     - cmim_x2 0.15, cmim_hold 0.15, cmim_x8 0.16
     - 0.15
     - 0.1

Hand calculations
-----------------

Each ratio figure is compared at one point with a hand calculation on the schematic at tt, in the tests of each generator:

- mirror_n_x3 gives a ratio of 3 and 150 uA out for 50 uA in, within 5 %, because every finger sees the same V_GS and V_DS (tests/test_mirror.py).
- Resistor A of rppd_array reads 399.2 ohm in ngspice against 400.2 ohm from four segments of 1.27/4 squares at the kit's 260 ohm sheet resistance plus two ends of 35e-6 ohm m over the width each, and A over B is 1 (tests/test_rppd_array.py).
- Group A of cmim_hold reads 98.6 fF in ngspice against 98.6 fF from four 4u x 4u units at 1.5 fF/um2 and 40 aF/um of perimeter (SG13G2 Process Specification, Section 2.12; tests/test_cmim_array.py).

Via arrays
----------

A pair of eight units a device at 6 mA a device failed the kit's DRC with Via1 and Via2 cuts 0.185 um wide (V1.a and V2.a). Its 1.125 um strap is an odd number of grid steps, so the via pad was centred half a grid step off the grid and each cut edge was snapped on its own. Cuts are now placed from the pad's own snapped edges at their rule size, a pad keeps its whole size when its centre is off the grid, and an array of more than 3 x 3 cuts takes the wider space of V1.b1 and Vn.b1. The same pair is now the cell hbt_pair_x8, clean in DRC and LVS, and tests/test_draw.py draws via stacks over straps of odd and even grid counts, centred on and off the grid, and checks the size, grid, enclosure and space of every cut.
