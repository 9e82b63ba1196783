Simulation rate
===============

The benches of the correlator run long transients at a 0.5 ps maximum step, so the CI budget rests on how many time points ngspice computes each second. This page records that rate for the first extracted cell, multiplier_core, and for the stage 1 schematic of the correlator, so that each later step can check its benches against 60 minutes on 2 cores before it adds them.

Run
---

``make rate`` builds the layouts and netlists, extracts multiplier_core with ``signoff extract signoff/correlator.toml multiplier_core``, and runs ``scripts/simulation_rate.py`` on each of the two netlists. The script writes a deck into build/rate with the kit's ``.spiceinit`` beside it and runs ``ngspice -b`` on one thread. For multiplier_core the deck loads the typical HBT and resistor corners at 27 C and drives the core as the correlator will at tt: 250 ohm loads from 2.5 V, a 2 mA tail, a 700 mVpp template at 2.22 V and a 2 mVpp RF sine at 1.2 V, both at 25 GHz. The transient runs 5 ns with a 0.5 ps maximum step. The script prints the wall time of the whole ngspice process, model loading included, beside ngspice's own transient analysis time and point count from ``rusage``, and it fails if the two point counts differ. For the correlator the deck loads the typical corner of every device and drives the schematic exactly as the gain bench does at 25 GHz in phase (IBIAS, 50 ohm sources, template 700 mVpp, RF 2 mVpp, INT, DUMP and POL low).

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

   * - correlator, stage 1 schematic: 24 npn13G2, 9 rppd, 5 cap_cmim, 7 MOS
     - 355
     - 10,008
     - 8.2 to 12.2 s
     - 820 to 1,230 points per second

   * - correlator, whole schematic: 29 npn13G2, 15 rppd, 10 cap_cmim, 43 MOS
     - 620
     - 10,008
     - 21.9 s
     - 456 points per second

The multiplier_core figures are those printed by five runs of ``make rate``'s script on this project's development machine, one core in use by each run and one other job running. ngspice's own analysis time was within 2 % of the wall time in every run. The correlator figures are those of three runs of ``python3 scripts/simulation_rate.py correlator`` on the same machine while two other simulation jobs were running, which explains the spread. One later run of ``make rate`` with nothing else running gave 6.4 s (1,560 points per second) for the correlator and 3.3 s (3,060 points per second) for multiplier_core, so the table's figures are the slower, loaded ones. The step stayed at its 0.5 ps limit for the whole run in both cases, so a transient of T ns costs about 2,000 T points.

Budget
------

Stage 1 has three benches. Gain runs 22, 25 and 29 GHz, each in phase and in antiphase, for 5 ns (30 ns), and isolation and two-tone run 5 ns each, so each corner costs 40 ns, or 80,000 time points. At 1,000 points per second that is 80 s a corner and about 5.5 minutes of one core for the four corners. ``signoff run signoff/correlator.toml`` spreads the corners over the cores, and on this 8-core machine one such run took 83 s of wall time and 398 s of processor time (the spec check 81 s of it), so on the 2 cores of CI it takes about 3.5 minutes. The sizing tests add one run of the gain bench at tt (about one minute) and a few dozen operating points. A run of ``.ci/run`` on a fresh clone with an empty HOME, held to 2 cores of this machine with ``taskset -c 0,1``, took 5 minutes 58 s in all: 10 s to install, 102 s of pytest, about 30 s for signoff/primitives.toml and about 210 s for signoff/correlator.toml, whose spec check took 207 s of it.

The plan's later benches (hold, carry-over, pulse and stress, about 86 ns a corner, and the mismatch rows, about 1,000 ns at tt) add about 700,000 points at four corners and 1.8 million under mismatch. At the stage 1 rate that is about 12 and 30 minutes of one core, so the whole set fits 60 minutes on 2 cores only if the whole correlator runs no slower than about 1,000 points per second. Stage 2 adds devices, so its rate must be measured in step 3 before those benches are added, and the noise bench moves out of CI first if the total does not fit.

Whole correlator
----------------

With stage 2 the correlator has 620 circuit equations, and one run of ``python3 scripts/simulation_rate.py correlator`` on one core of this machine, while ``.ci/run`` held two others, gave 456 points per second, about half the stage 1 rate. The benches now cost 120 ns a corner (gain 30, iso 5, two-tone 5, pulse 10.2, hold 18.4, carry 15.6, current 7.3 and stress 28.2 ns) and 28.6 ns a mismatch sample (hold and pulse), so the locked corners and the 30 samples of the two mismatch rows come to about 1,340 ns, or 2.7 million points. The psrr bench is an AC analysis, and its 30 samples cost seconds. The mismatch samples are about 64 % of the points.

A run of ``.ci/run`` on a fresh clone of commit dbea424, with an empty HOME, a copy of the shared folder beside the clone and ``taskset -c 0,1``, took 56 min 17 s: 9 s to install, 298 s of pytest, 19 s for signoff/primitives.toml and 3,046 s for signoff/correlator.toml. That run had the longer bench forms, with a full 2.3 ns hold after every reading, 82 ns more than the forms above. A reading that another follows now holds 0.5 ns, which makes the carry and hold benches stricter, not looser, because the next reading starts sooner. The closing note of step 3 gives the time of the final run. The noise bench of step 7 does not fit beside these benches in 60 minutes on 2 cores unless the rate rises, so it has to run outside CI, as the plan allows.

With the primitives of step 4, ``signoff/primitives.toml`` holds 17 cells and three ratio benches, and ``make test`` also runs the ring check. pytest now starts the signoff sim runs of the gain and pulse benches that the sizing tests read as soon as it has collected them, so they run on the second core beside the other tests. A run of ``.ci/run`` on a fresh clone of commit bf270e9, under the same conditions, took 57 min 15 s: 10 s to install, 217 s of pytest, 51 s for signoff/primitives.toml and 3,150 s for signoff/correlator.toml. A second run, on a fresh clone of commit 5f9d231, which differs from bf270e9 only in this page, took 59 min 15 s: 11 s to install, 221 s of pytest, 52 s for signoff/primitives.toml and 3,265 s for signoff/correlator.toml. With no change to the correlator, its configuration took 2,711 s at commit fca21e4, 2,979 s at commit 1e15d76, 3,150 s at bf270e9 and 3,265 s at 5f9d231, so its time varies by about 20 % from run to run on this machine, and the last run ended 45 s inside 60 minutes.

Step 5 cut the correlator's benches by the levers of the plan's budget. The sizing tests read the figures of the signoff run instead of starting their own, one mismatch deck of 13.1 ns a sample replaces the hold and pulse decks (28.6 ns), and every transient but two_tone runs at a 1 ps maximum step, where ``make step-check`` found every held value and every other figure that a row reads unchanged within the plan's tolerances (Stage 2 page). A run of ``.ci/run`` on a fresh clone of commit 6fc0fb9, with an empty HOME, a copy of the shared folder beside the clone and ``taskset -c 0,1``, took 718 s in all while other simulation jobs ran on the machine: 16 s to install, 3 s for the ring check, 29 s for signoff/primitives.toml, 575 s for signoff/correlator.toml, 91 s of pytest, and the rest to build the layouts and netlists. That leaves about 33 minutes of the 45-minute plan for the extracted correlator.
