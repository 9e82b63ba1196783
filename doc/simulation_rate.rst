Simulation rate
===============

The benches of the correlator run long transients at a 0.5 ps maximum step, so the CI budget rests on how many time points ngspice computes each second on the extracted netlist. This page records that rate for the first extracted cell, multiplier_core, so that each later step can check its benches against 60 minutes on 2 cores before it adds them.

Run
---

``make rate`` builds the layouts, extracts multiplier_core with ``signoff extract signoff/correlator.toml multiplier_core``, and runs ``scripts/simulation_rate.py``. The script writes a deck into build/rate with the kit's ``.spiceinit`` beside it and runs ``ngspice -b`` on one thread. The deck loads the typical HBT and resistor corners at 27 C and drives the core as the correlator will at tt: 250 ohm loads from 2.5 V, a 2 mA tail, a 700 mVpp template at 2.22 V and a 2 mVpp RF sine at 1.2 V, both at 25 GHz. The transient runs 5 ns with a 0.5 ps maximum step. The script prints the wall time of the whole ngspice process, model loading included, beside ngspice's own transient analysis time and point count from ``rusage``, and it fails if the two point counts differ.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Circuit equations
     - Time points
     - Wall time
     - Rate (wall time)
   * - multiplier_core, extracted: 20 npn13G2 units, 33 capacitors, no resistors
     - 196
     - 10,008
     - 4.2 to 4.7 s
     - 2,130 to 2,380 points per second

The figures are those printed by five runs of ``make rate``'s script on this project's development machine, one core in use by each run and one other job running. ngspice's own analysis time was within 2 % of the wall time in every run. The step stayed at its 0.5 ps limit for the whole run, so a transient of T ns costs about 2,000 T points.

Budget
------

The plan's transients add up to about 160 ns, or 320,000 points, for each corner. At the core's rate that is about 150 s a corner and 10 minutes for the four corners, before the fault copies re-run gain and hold. The whole correlator has more devices and nets than the core, so its rate will be lower and this figure is a lower bound on the cost. The rate of the whole extracted correlator is to be measured in step 5, when its layout exists, and every bench added before then is checked against this figure.
