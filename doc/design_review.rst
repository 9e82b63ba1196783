Design review
=============

Before any design work, the correlator plan went to reviewers who had only the requirements and the plan. Two more reviews followed once the first step of the build order had landed, so there were three in all. The first two worked by reading the plan. The third worked concrete cases from ngspice operating points on the kit's models and a numpy model of the quad driven by the band-passed monopulse. After the third review the loop that nulled the stage 2 offsets between windows was dropped, and a reading is now chopped by the transmitted polarity instead. Each finding below is a case that fails under the plan as it stood at its review, with the fix now in the plan and the test or run that covers it. A finding whose covering work belongs to a later step of the build order gives that step. No limit was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 1 ns dump leaves part of window A in stage 1 (tau1 is 0.63 ns), and a reference taken at the burst end hides droop. hold_ratio read 0.28 to 0.89 at slow with an ideal switch.
     - Blocks the hold row
     - Stage 1 now settles within 0.5 ns of the pulse (DR14), and the ratio is taken against a fresh run of reading B alone, read just before INT falls.
     - The hold bench (designs/correlator/benches/hold.sp, written by decks.py) in ``signoff run signoff/correlator.toml``, and tests/test_correlator_readings.py, where a dump that does not clear fails.
   * - DR2
     - The gain average ran past the end of the short transient, so the measure failed and voided the run at every corner.
     - Blocks three gain rows
     - 5 ns a frequency in one deck, averaged over the last 40 periods before the stop.
     - The gain bench (designs/correlator/benches/gain.sp).
   * - DR3
     - A crossed template pair gives a DC of no defined sign, so a logarithm printed "failed". A layout fault made benches probe nets that had no label.
     - Blocks the faults check
     - Gains are printed as 20 log10(max(v / v_rf, 1e-6)) in the polarity of a correct multiplier. Every net of the circuit description is labelled in the top cell, and the dump-gate fault has two entries.
     - Labels: every net of multiplier_core (EA and EB too) is labelled in its top cell, and LVS passes in ``signoff run signoff/correlator.toml``. Gain printing: the gain bench (designs/correlator/benches/gain.sp). The fault entries are not covered yet: step 8.
   * - DR4
     - The follower sinks were thin-oxide devices at 1.5 to 1.8 V.
     - Device overstress
     - sg13_hv_nmos sinks, and the lv_stress row over the stress sequence.
     - The sinks: designs/correlator/circuit.py. The stress bench and the lv_stress row in ``signoff run signoff/correlator.toml``, over every thin-oxide device of the circuit description.
   * - DR5
     - The quad V_CE reached 1.49 to 1.51 V hot at high supply, a point that no corner held.
     - Blocks the V_CE rows
     - The fast_hot corner is locked with the others. The replica stack's rppd drops and the load drop (400 ohm at 2 mA) set the quad V_CE, which reaches 1.27 V there in the gain bench on the schematic (``signoff run signoff/correlator.toml``).
     - The corner: both configurations include the locked limits with fast_hot, and the pair and quad benches run there. The vce_hold and vce_stress rows in ``signoff run signoff/correlator.toml``.
   * - DR6
     - The cmim PCell draws no pins or labels, and MOS gates sit only on GatPoly, so a finder of Metal1 and Metal2 pins found no capacitor terminal and no gate.
     - Blocks the layout
     - A terminal table for each PCell in gusset/device.py. cmim_array brings the cmim plates to Metal4 pins.
     - The table: tests/test_device.py places every PCell that gusset uses in KLayout and requires each terminal. cmim_array is not covered yet: step 4.
   * - DR7
     - The noise row, judged on one trnoise draw, failed 7 to 21 % of the time and changed between landings.
     - Flaky gate
     - Eight windows in one transient, with the SNR as mean over spread. The row is stretch.
     - Not covered yet: step 7.
   * - DR8
     - The gain plan left out r_E (28.5 ohm per npn13G2 unit), which cost about 6 dB.
     - Costs gain margin
     - Four units a RF device and R_L of 400 ohm. sizing.py includes r_E and checks f_T at every corner.
     - Four units a RF device: designs/correlator/circuit.py and netlists/multiplier_core.spice. r_E, g_m and f_T at every corner: designs/correlator/sizing.py and its tests. The gain that remains: the gain bench (designs/correlator/benches/gain.sp).
   * - DR9
     - The CI budget assumed runs too short for their measures, with no measured simulation rate.
     - Blocks CI
     - 0.5 ps maximum step, stated stop times, and a measured rate for the extracted core.
     - The rate: the Simulation rate page, made by ``make rate``. The budget check before each new bench: steps 2 to 7.
   * - DR10
     - The template bias lifts the quad bases 0.31 V above their collectors at -40 C.
     - Costs margin
     - sizing.py reports the base-collector bias at every corner, and the replica drop may grow with temperature.
     - designs/correlator/sizing.py and its tests.
   * - DR11
     - Magic extracts no wire resistance on nets that touch an npn13G2, and none at all in an HBT-only cell.
     - Weakens the extracted benches
     - HBT-only cells use parasitics = "c". The wiring resistance of HBT nets enters the extracted netlist as in DR16, and matched nets must agree within 1 %.
     - parasitics = "c" in signoff/magic_extract.toml, and the annotated netlists of DR16. The 1 % agreement of matched devices is missed in every drawn cell (3 to 43 %, 0.13 to 0.60 ohm on the emitters) and listed in tests/test_wiring.py; the Routing and wiring resistance page gives the figures.

Second review
-------------

The second review read the plan again against the specification and found five more cases, which older notes and the Review runs page number 1 to 5 in the order of DR12 to DR16.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Nothing disconnected stage 2 in hold, so its input offset kept charging C_h at g_m2 / C_h. With 1 mV of offset the output moved 4.6 mV in 2.3 ns, against a held value of 0.7 to 1.2 mV. A pair of four-unit npn13G2 devices has 1.9 mV of input offset in the kit's mismatch model (standard deviation over 30 fixed seeds, worst 4.8 mV), but hold and pulse_over_self were judged without mismatch, so both passed.
     - Blocks hold and pulse_over_self on real parts
     - INT opens the window, and stage 2 reaches C_h only through the window switches, so C_h is isolated in hold. A reading is a pair of windows chopped by the transmitted polarity (POL), which cancels every offset on C_h. The hold_mismatch and pulse_mismatch rows judge both figures over 30 fixed-seed samples.
     - The hold_mismatch and pulse_mismatch rows in ``signoff run signoff/correlator.toml``. Both are missed (DR24), and the Stage 2 page gives the figures.
   * - DR13
     - The plan took V_BE as 0.99 V at -40 C, where the only cold corner runs at 2.625 V. The ranges also allow 2.375 V at -40 C, where the plan's template bias stack came out 155 mV above VDD, and that crossing was left to the last step.
     - Costs headroom, found late
     - sizing.py takes every V_BE from the model at each corner, and step 2 runs the cold low-supply crossing (-40 C, 2.375 V) with the bias network.
     - The cold V_BE: the Review runs page (case 2), made by ``make review-runs``, gives at most 0.885 V (hbt_wcs), so the stack fits by 55 mV before the tail V_DS is known. The headroom at the crossing: designs/correlator/sizing.py and its tests, and ``make crossings``, which runs the stage 1 operating point and the gain bench there. Stage 2 at the crossing: ``make crossings`` runs every reading bench there too (Crossings page).
   * - DR14
     - The requirement holds the output for 2.3 ns after the window closes, but the bench checked 3.5 to 5.8 ns after it. With tau1 of 0.7 ns at slow the output stood at about half its final value 0.5 ns after a short burst, so a part read within the required 2.3 ns could give half the correlation while the row passed.
     - The hold row passes a part that reads half the correlation
     - tau1 is at most 0.1 ns at slow, and the window closes 0.5 ns after the pulse. hold_ratio is taken from the moment INT falls, against the value just before it falls.
     - The hold bench and tests/test_correlator_readings.py. tests/test_decks.py holds every window to 0.25 ns before and 0.5 ns after its pulse, and tests/test_reading_checks.py holds the hold figure against exp(-2.3 ns / RC) of an ideal RC.
   * - DR15
     - The PSRR analysis solved the DC point with stage 2 integrating, as if it had integrated its offset for ever. With a stage 2 DC gain of 44 to 200, a 5 mV offset rests at up to 1 V differential, where stage 2 is limited, so the worst-matched samples can report the best PSRR.
     - The worst of 30 samples can pass wrongly
     - The AC analysis runs at the operating point with INT and DUMP low, where the reset switches hold X, and gives the 100 MHz current into X. The post script integrates that current over both windows of a reading with the signs that POL gives, at the worst ripple phase. A transient of one reading at four ripple phases checks the figure at one point.
     - The psrr bench and the psrr_100m row over 30 samples in ``signoff run signoff/correlator.toml``, which is missed. tests/test_reading_checks.py compares the figure with a transient of one reading at four ripple phases and lists a miss (DR25).
   * - DR16
     - Magic extracts no wire resistance on nets that touch an npn13G2, and the router's resistance report never entered a simulation. 10 ohm of emitter wiring on each RF device costs 2.1 dB of G_m out of a 3 to 6 dB margin, and no row would see it.
     - A layout that misses the gain rows can be signed off
     - The wiring resistance of every HBT net is extracted from the drawn geometry with klayout.pex and written into Magic's netlist, each HBT terminal on its own node and the net's reduced resistor network between them, which a series resistor a terminal would underestimate on a shared trunk. That annotated netlist is the cell's extracted netlist, and every row runs on it.
     - The 2.1 dB of G_m: the Review runs page (case 5), made by ``make review-runs``. The annotated netlists of the five HBT primitives and multiplier_core (``make annotated``), their rows in ``signoff run signoff/primitives.toml`` and ``signoff/correlator.toml``, and tests/test_wiring.py. The correlator's own extracted netlist comes with its layout.

Third review
------------

The third review hunted faults at limits, errors and mode changes in the plan that answered the second review, in which a loop stored the stage 2 offset between windows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The loop nulled with the template at rest, where the quad is balanced and most sensitive, so 1 mV between the two quad pairs' offsets gave 4.9 mV at MID and was stored as a correction. Once the template switches the quad in the window, that term largely goes away and the correction overshoots by 5.2 fC per mV, against about 3.2 fC of correlated charge. With two-unit quad devices the difference has a standard deviation of 3.8 mV, and the template alone held about six times what the pulse did (45 mV at MID, worst of 30).
     - Blocks pulse_over_self and pulse_mismatch
     - A reading is a pair of windows in which the transmitted pulse has opposite polarity, and POL crosses the window switches for the inverted one. Every term that does not follow the echo cancels on C_h, including the quad's offset at rest and while switching. Chopping by the template's polarity was rejected because the RF pair's offset current times the template's sign is odd in the template and survives it.
     - The pulse bench and the pulse_mismatch row over 30 samples in ``signoff run signoff/correlator.toml``. The row is missed because stage 2 does not chop faithfully (DR24).
   * - DR18
     - The storage switches put the nulling pair's inputs at X, near 0.5 V. There an npn13G2 unit carries 2 nA (hbt_typ, 27 C), and an sg13_lv_nmos of 10/0.13 um with 0.35 V of gate drive carries 39 nA (mos_ss, -40 C), so the loop had no gain.
     - The offset loop has no gain
     - The nulling loop is gone with the fix of DR17.
     - Stage 2 in designs/correlator/circuit.py has no nulling loop.
   * - DR19
     - Every sequence began with DUMP, so the storage capacitors held no correction when the first window opened, and a 1.9 mV stage 2 offset integrated to 24 mV against a 5 mV pulse.
     - pulse_mismatch fails for a reason the chip does not have
     - The nulling loop is gone. Every windowed bench starts from the operating point with INT, DUMP and POL low, where the reset switches hold X.
     - tests/test_decks.py requires every reading bench to start with INT, DUMP and POL low.
   * - DR20
     - With memory m and dump residue r the hold bench read 1 + m - r, so a part with r = 0.15 and m = 0.10 passed, and memory alone passed at any size. A previous reading at the 20 mVpp that the ports allow is ten times a nominal one.
     - Carry-over passes at any size
     - The carry_over row runs a reading at 20 mVpp before a nominal one and holds the nominal reading within 10 % of a fresh run.
     - The carry bench and the carry_over row at the four corners in ``signoff run signoff/correlator.toml``.
   * - DR21
     - hold_ratio took the smallest V_out over the hold. A held value of -5 mV that droops to -2 mV is smallest at the start, so the ratio read 1.0 and a stage 2 wired with the opposite sign passed hold at any droop. pulse_over_self passed too, because both held values changed sign.
     - An inverted correlator passes every row
     - Every figure that a held value enters is taken in the sign that a correct correlator gives for the pulse's polarity. hold_ratio divides the smallest signed value over the hold by the signed fresh value, and pulse_over_self takes the signed pulse reading over the magnitude of the template-alone reading.
     - The hold and pulse figures in designs/correlator/benches/readings.py, and tests/test_correlator_readings.py, where an inverted held value fails hold and reads -120 dB in pulse_over_self.

Step 3 findings
---------------

Stage 2 changed the plan in three places, and the runs of step 3 found the cases below. Each was found by simulation of the schematic, the first four with the benches of this step and DR24 with 30 fixed-seed mismatch samples of the pulse bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - With R_L of 400 ohm the quad's offset at rest puts tens of millivolts on MIDP - MIDN under mismatch (60 mV in sample 9 of the pulse bench in ``signoff run signoff/correlator.toml``). A DC-coupled stage 2 integrates that for a whole 1.4 ns window, which at about 10 per ns is some 0.6 V on the outputs, beyond stage 2's range.
     - Stage 2 leaves its linear range
     - 2 pF cap_cmim capacitors couple the followers to stage 2, whose bases sit at their own bias VB2 through 10 kohm rppd resistors (20 ns). Only what changes within a reading reaches stage 2.
     - The stage 2 deck of designs/correlator/sizing.py (Sizing page) and the pulse bench.
   * - DR23
     - The X reset gate fell within 0.5 ns when INT rose, so the reset switches still held X at VREF while window 2 opened, and 36 % of window 1 drained away (a run of the pulse deck at tt on the first sizing, where window 2 added 1.7 mV to 3.6 mV).
     - Halves the chopped reading
     - A 10 um thick-oxide nmos pulls the reset gate down within about 30 ps.
     - The pulse bench at the four corners, where the chopped reading exceeds the window 1 reading.
   * - DR24
     - Under mismatch one window integrates 100 to 350 mV of offset (stage 2's own and the template's change of the quad offset), against about 8 mV of pulse. The chopped reading keeps a median of 74 % of one window's offset (Mismatch samples page), because window 1's charge leaks through the output resistance (R C of about 2 ns) while window 2 integrates, and X, reset to VREF between the windows, takes part of it when window 2 opens. hold_ratio and pulse_over_self then follow the sign of the residual.
     - Blocks hold_mismatch, pulse_mismatch and psrr_100m
     - None yet. Auto-zeroed sinks, in a variant netlist run outside the repository, cut the offset of one window about tenfold in two samples, but the template's term needs a chopping residual under 1 %. One hold capacitor for each window would cancel the leak and the sharing, and it changes what the held value at the moment INT falls means, so it needs a review of the plan.
     - The pulse_mismatch and hold_mismatch rows, missed and pending. The Sizing page's chopping budget and the Stage 2 page give the terms.
   * - DR25
     - The reset gate was pulled to VDD in hold, so VDD ripple modulated the reset switches that carry stage 2's offset current. The AC figure of the psrr bench then saw a current that does not flow while a window is open, and read about 17 dB below a transient of one reading with the ripple.
     - The psrr row reads the wrong state
     - Two thick-oxide diodes clamp the reset gate near 1.7 V, below VDD.
     - tests/test_reading_checks.py compares the AC figure with the transient at four ripple phases. With the clamp the two are 6.8 dB apart (32.5 against 39.4 dB), just past the test's 6 dB bound, and the test stays a listed miss.
   * - DR26
     - Transients stopped with a time step too small at the last point of a monopulse file (the stress bench at fast_hot, and the pulse bench in several mismatch samples).
     - Voids runs
     - Each file ends with a point at 1 us that holds 0 V.
     - tests/test_monopulse.py, which holds the committed files to a fresh generation.
   * - DR27
     - With 1 um hv pmos mirrors the mirror pole kept part of a 20 mVpp reading into the next one, so carry_over read 12.9 % at slow and 11.5 % at fast_hot (``signoff sim`` of the carry bench on that netlist), and the slow pole also took half of the nominal pulse.
     - Blocks carry_over
     - 0.5 um mirror devices.
     - The carry_over row at the four corners (2.9 to 6.9 % in ``signoff run signoff/correlator.toml``).

Step 4 findings
---------------

The primitives of step 4 found the cases below, the first in the kit's DRC deck on the HBT pair, the others in the extracted ratio benches of ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28
     - A pair of eight units a device at 6 mA a device had Via1 and Via2 cuts 0.185 um wide (V1.a, V2.a). The 1.125 um strap put the via pad half a grid step off the grid, and each cut edge was snapped on its own. Arrays of more than 3 x 3 cuts also took the 0.22 um space where V1.b1 and Vn.b1 want 0.29 um.
     - DRC
     - Cuts are placed from the pad's own snapped edges at their rule size, pads keep their size off the grid, and arrays over 3 x 3 take the wider space.
     - tests/test_draw.py, and the cell hbt_pair_x8 (6 mA a device) in ``signoff run signoff/primitives.toml``.
   * - DR29
     - Extraction adds about 38 ohm to each 400 ohm load of rppd_array (437.2 ohm at tt against 399.2 ohm on the schematic), most of it in the 9 ohm via cuts that 1 mA needs.
     - Moves the stage 1 gain and levels
     - Carried into the sizing, open in the layout. The correlator's layout must size the loads for their wiring, or join them in fewer via levels.
     - The After extraction section of the Sizing page, which adds the wiring of rppd_array from the rppd bench of ``signoff run signoff/primitives.toml`` to R_L, and tests/test_sizing.py. With it tau1 at slow reads 103.3 ps against its 100 ps limit, a listed miss in the tests. Step 7 runs the extracted rows of the correlator's layout.
   * - DR30
     - Built from four 4u units with its wiring to Metal4, a hold capacitor (cmim_hold) reads 114.6 fF at tt after extraction against 98.6 fF on the schematic, and its extracted netlist holds 6.3 fF between its two groups.
     - Moves the held pulse and the hold time constant
     - Carried into the sizing, open in the layout. The hold capacitors of the correlator's layout must be sized with their wiring.
     - The After extraction section of the Sizing page, which adds the wiring and the coupling of cmim_hold from the cmim bench and the extracted netlist of ``signoff run signoff/primitives.toml`` to C_h, and tests/test_sizing.py. The held pulse still meets its 5 mV target at every corner. Step 7 runs the extracted rows of the correlator's layout.
   * - DR31
     - In mirror_n_x9 the reference fingers sit at the ends of a 76 um row, and the curvature of the source rail's potential gives each output 0.13 % less current at fast.
     - Within the mirror_ratio row (0.5 %)
     - A 2 um rail in Metal1 and Metal2. A larger ratio or current needs a wider rail or the reference spread through the row.
     - The mirror_ratio row in ``signoff run signoff/primitives.toml``.

Review of plan v5
-----------------

The review of plan v5 (Design review of the architecture, DR32 to DR39) changed stage 2 before step 5 was built. The table names what covers each case in this project.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Case
     - Covered by
   * - DR32
     - One C_h could not hold window 1 while window 2 integrated.
     - Two hold pairs and SHARE in designs/correlator/circuit.py, tests/test_circuit.py (pairs, share and dump switches), and the hold_mismatch and pulse_mismatch rows of ``signoff run signoff/correlator.toml``. hold_mismatch is met; pulse_mismatch is missed (Stage 2 page).
   * - DR33
     - The supply reaches X under mismatch.
     - ``make psrr-attribution`` and its table on the Stage 2 page, the NGATE gate capacitor, and the psrr_100m row over 30 samples (missed, 16.3 dB worst in the run named on the Stage 2 page).
   * - DR34
     - CI could not take the extracted correlator.
     - The sizing tests read the signoff run (tests/test_sizing.py), the mismatch deck, the 1 ps step from ``make step-check``, and the CI times on the Simulation rate page.
   * - DR35
     - X was not at its reset level when window 2 opened.
     - The reset driver from the clamped rail, the x_step_self_mv and x_step_pulse_mv figures of the pulse and mismatch benches, and tests/test_correlator_readings.py. In the run named on the Stage 2 page four of 30 samples differ by more than 1 mV (1.6 mV worst), and a 1.5 ns gap (1.29 mV worst) did not change pulse_mismatch.
   * - DR36
     - The two hold pairs were not alike.
     - Both pairs internal and alike in the circuit (tests/test_circuit.py), and ``make load-study`` with the pin load at 40 and 60 fF over 30 samples (Stage 2 page).
   * - DR37
     - SHARE high during DUMP would hide the opened dump-switch gate.
     - The deck rules in tests/test_decks.py (no two of DUMP, INT and SHARE high together, SHARE falls 0.1 ns before DUMP rises) and one dump switch a node in tests/test_circuit.py. The planted fault itself comes with the faults step.
   * - DR38
     - An auto-zero in the gap between windows adds uncorrelated noise.
     - No auto-zero is in the circuit. The one tried while DUMP is high failed at its operating point (Stage 2 page, attempt 5).
   * - DR39
     - The step comparison could not pass on the pulse figure.
     - ``make step-check`` (scripts/step_check.py, tests/test_step_check.py), which compares held values in mV and ran on three mismatch samples.


After the layout
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - ID
     - Case
     - Covered by
   * - DR40
     - A 100 ns supply ramp overstresses the quad, buffered 1.14 V controls invert the slow reading, conv_gain_25g fails at one extracted crossing, and the output common mode was misstated.
     - No bench; stated in the README and the pending list.
