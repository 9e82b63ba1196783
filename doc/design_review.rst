Design review
=============

Before any design work, the correlator plan went to reviewers who had only the requirements and the plan. Each finding below is a case that fails under the plan as first written, with the fix now in the plan and the test or run that covers it. A finding whose covering work belongs to a later step of the build order says so. No limit was eased for any of them.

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
     - A 1 ns dump leaves part of window A in stage 1 (tau1 is 0.63 ns), and a reference taken at the burst end hides droop; hold_ratio read 0.28 to 0.89 at slow with an ideal switch.
     - Blocks the hold row
     - DUMP high for at least 3.5 ns (5 tau1 at slow); the ratio is taken from t_s against a fresh run of window B alone.
     - Not covered yet: step 2 (hold bench).
   * - DR2
     - The gain average ran past the end of the short transient, so the measure failed and voided the run at every corner.
     - Blocks three gain rows
     - 5 ns a frequency in one deck, averaged over the last 40 periods before the stop.
     - Not covered yet: step 2 (gain bench).
   * - DR3
     - A crossed template pair gives a DC of no defined sign, so a logarithm printed "failed"; a layout fault made benches probe nets that had no label.
     - Blocks the faults check
     - Gains are printed as 20 log10(max(v / v_rf, 1e-6)); every net of the circuit description is labelled in the top cell; the dump-gate fault has two entries.
     - Labels: every net of multiplier_core (EA and EB too) is labelled in its top cell, and LVS passes in ``signoff run signoff/correlator.toml``. Gain printing: step 2. Fault entries: step 7.
   * - DR4
     - The follower sinks were thin-oxide devices at 1.5 to 1.8 V.
     - Device overstress
     - sg13_hv_nmos sinks, and the lv_stress row over the stress sequence.
     - Not covered yet: step 2 (circuit and stress bench).
   * - DR5
     - The quad V_CE reached 1.49 to 1.51 V hot at high supply, a point that no corner held.
     - Blocks the V_CE rows
     - The fast_hot corner is locked with the others; an rppd drop in the template replica and a 250 ohm load.
     - The corner: both configurations include the locked limits with fast_hot, and the pair and quad benches run there. The V_CE rows: step 2.
   * - DR6
     - The cmim PCell draws no pins or labels, and MOS gates sit only on GatPoly, so a finder of Metal1 and Metal2 pins found no capacitor terminal and no gate.
     - Blocks the layout
     - A terminal table for each PCell in gusset/device.py; cmim plates brought to Metal4 pins by cmim_array.
     - The table: tests/test_device.py places every PCell that gusset uses in KLayout and requires each terminal. cmim_array: step 3.
   * - DR7
     - The noise row, judged on one trnoise draw, failed 7 to 21 % of the time and changed between landings.
     - Flaky gate
     - Eight windows in one transient, SNR as mean over spread; the row is stretch.
     - Not covered yet: step 6.
   * - DR8
     - The gain plan left out r_E (28.5 ohm per npn13G2 unit), which cost about 6 dB.
     - Costs gain margin
     - Four units a RF device and R_L of 250 ohm; sizing.py includes r_E at every corner.
     - Four units a RF device: designs/correlator/circuit.py and netlists/multiplier_core.spice. sizing.py: step 2.
   * - DR9
     - The CI budget assumed runs too short for their measures, with no measured simulation rate.
     - Blocks CI
     - 0.5 ps maximum step, stated stop times, and a measured rate for the extracted core.
     - The rate: the Simulation rate page, made by ``make rate``. The budget check before each new bench: steps 2 to 6.
   * - DR10
     - The template bias lifts the quad bases 0.31 V above their collectors at -40 C.
     - Costs margin
     - sizing.py reports the base-collector bias at every corner, and the replica drop may grow with temperature.
     - Not covered yet: step 2.
   * - DR11
     - Magic extracts no wire resistance on nets that touch an npn13G2, and none at all in an HBT-only cell.
     - Weakens the extracted benches
     - HBT-only cells use parasitics = "c"; the router reports each net's wiring resistance and holds matched nets within 1 %.
     - parasitics = "c" in signoff/primitives.toml and signoff/correlator.toml, and the README says what is not extracted. The router report: step 4.

Second review
-------------

These cases were found by reading the plan and the specification. Each line says what was run or reasoned for it and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - Stage 2 keeps integrating its own input offset while it holds (2 mV per ns per mV of offset against a held value of 0.7 to 1.2 mV), and the hold and pulse rows are judged only at mismatch-free corners, so both pass while a real part loses its result.
     - Blocks the hold row on silicon
     - Offset cancellation in stage 2 while DUMP is high, and hold and pulse_over_self judged over fixed-seed mismatch samples too.
     - Holds by the plan's own arithmetic; no simulation, since stage 2 is not built. Listed in signoff/pending under hold and pulse_over_self.
   * - 2
     - At -40 C and 2.375 V the template bias stack needs more than the supply, so the replica current collapses and stage 2 loses its tail headroom.
     - Blocks the bias at a crossing that the ranges allow
     - Rebudget both stages at that crossing in step 2, and run the crossing then.
     - Does not hold as stated. The V_BE runs of the Review runs page give at most 0.885 V at -40 C (hbt_wcs), not 0.99 V, so the stack fits, but by 55 mV only. The tail V_DS at that crossing is not simulated yet, so the crossing stays listed in signoff/pending for step 2.
   * - 3
     - The hold bench starts 3.5 ns after the burst, although the requirement asks for 90 % during the 2.3 ns after the window closes, when stage 2 may hold only half of its final value.
     - The row measures the wrong interval
     - Measure hold from the end of the burst against the final held value, and make tau1 a small fraction of a nanosecond.
     - Holds by reading the bench against the requirement. Not built yet. Listed in signoff/pending under hold.
   * - 4
     - The PSRR AC analysis uses a DC point at which stage 2 has integrated its offset for ever, so a badly mismatched sample sits limited and reports a good PSRR.
     - The worst sample can pass wrongly
     - Measure the 100 MHz ripple around the state just after a dump.
     - Holds by reasoning; not built yet. Listed in signoff/pending under psrr_100m.
   * - 5
     - No wiring resistance on HBT nets enters any simulated row, so emitter and base wiring that costs gain is invisible.
     - A layout that misses the gain rows can be signed off
     - Insert the router's reported resistances as series elements on the HBT nets of the extracted netlist, and hold the gain rows on that netlist in a project check.
     - Holds. The pair runs of the Review runs page show that 10 ohm in each RF emitter costs 2.1 dB of G_m, and no extracted bench sees it. Still open, since the router and its resistance report come in step 4. Listed in signoff/pending under the gain rows.
