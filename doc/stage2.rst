Stage 2 and the reading
=======================

Stage 2 turns the stage 1 output into a held voltage. The followers drive a degenerated npn13G2 pair through 2 pF coupling capacitors, so that the stage 1 offset never reaches it (DR22), and the pair's hv pmos mirrors source the two nodes X three to one against lv nmos sinks. A CMFB of two lv pmos pairs holds X at VREF, 0.48 to 0.54 V at the operating point over the corners. Two hold pairs of cap_cmim C_h (about 0.1 pF a node), H1 and H2, are alike. While INT is high and POL low the window switches join X straight to H1, and while INT and POL are high they join X crossed to H2. SHARE then joins H1P and H2P to OUTP and H1N and H2N to OUTN, so that the output is C_h (V1 + V2) / (2 C_h + C_L) for a pin load C_L. DUMP ties each of the six nodes to VREF through its own switch.

While INT is low, thick-oxide reset switches hold X at VREF. Their gate is driven by an hv inverter that runs from a rail two diode-connected hv nmos above VSS (1.90 to 2.17 V over the corners, fed with 200 uA and held by 2 pF), so that it carries no supply ripple. 0.1 ns after INT falls the gate stands at 1.14 to 1.47 V over the corners, where the step 3 driver took 0.85 ns to reach 1.2 V (DR35). An hv pmos switch, gated by INT, ties the two stage 2 bases together while INT is low. The coupling capacitors and the 10 kohm base resistors hold each template burst's tail for 20 ns, and without the switch window 2 opened on a differential input that window 1 had left. In sample 5 of ``signoff sim signoff/correlator.toml mismatch --schematic --samples 6`` on the circuit before the switch, that input was 0.25 mV and the two windows differed by about 4 % of one window (attempts 2 and 3 below). The window gates are CMOS gates supplied from INT, so that every gate of the switches stays inside the 1.2 V class.

Reading
-------

.. list-table::
   :header-rows: 1

   * - Phase
     - Controls
     - Length
   * - Dump
     - DUMP high
     - 1 ns, then 0.1 ns low before window 1
   * - Window 1
     - INT high, POL low
     - 1.4 ns, opening 0.25 ns before the pulse and closing 0.5 ns after it ends
   * - Gap
     - all low; POL rises 0.2 ns after INT falls
     - 1 ns
   * - Window 2
     - INT high, POL high
     - 1.4 ns; INT falls at t_c
   * - Share
     - SHARE high from t_c + 0.1 ns
     - the output is valid at t_v = t_c + 0.3 ns
   * - Hold
     - SHARE high
     - 2.3 ns from t_v; SHARE falls 0.1 ns before the next DUMP rises

No two of DUMP, INT and SHARE are high together, and every control starts low. Where another reading follows (the hold, carry, stress and mismatch benches), its DUMP rises 0.5 ns after t_c. The sequence is kept in designs/correlator/benches/sequence.py, and tests/test_decks.py holds every reading bench to it.

Rows at the corners
-------------------

These figures are from ``signoff run signoff/correlator.toml -j 3 --out build/signoff/lead.full1p`` on the schematic of step 5, at the 1 ps step, before the correlator had a layout and before its matched devices were split into the units that the layout draws. Every row was met at the four corners. The figures after extraction are under After extraction below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - fast_hot
     - Limit
   * - hold.hold_ratio
     - 0.999
     - 0.977
     - 1.011
     - 1.000
     - at least 0.9
   * - hold.dump_residue_pct (stretch)
     - 0.92
     - 3.75
     - 0.16
     - 0.22
     - at most 5 %
   * - carry.carry_over_pct
     - 2.7
     - 6.9
     - 5.0
     - 2.1
     - at most 10 %
   * - pulse.pulse_mv (shared output at t_v)
     - 10.4
     - 5.7
     - 15.1
     - 8.0
     - 5 mV (design target)
   * - pulse.window_pulse_mv (pair 1 before SHARE)
     - 13.6
     - 7.3
     - 20.3
     - 10.6
     -
   * - pulse.pulse_over_self_db
     - 58.4
     - 76.0
     - 54.1
     - 58.3
     - at least 20 dB
   * - current.idd_ma
     - 4.57
     - 4.38
     - 4.83
     - 4.82
     - at most 8 mA
   * - hold.vce_max_v
     - 1.16
     - 1.07
     - 1.22
     - 1.22
     - at most 1.5 V
   * - stress.vce_max_v
     - 1.22
     - 1.13
     - 1.27
     - 1.25
     - at most 1.5 V
   * - stress.lv_vmax_v
     - 1.26
     - 1.27
     - 1.26
     - 1.28
     - at most 1.32 V

On the schematic the template alone leaves only the charge that the base switch injects, so pulse_over_self reads 54 to 76 dB at the corners. That row and the chopping mean something only under mismatch.

Pair 1 holds 13.6 mV at tt and pair 2 15.7 mV. The two differ because the base switch injects a differential step as it opens, which is added in window 1 and, crossed, subtracted in window 2, so it cancels in the shared output. tests/test_sizing.py holds the shared output (10.44 mV at tt) against C_h (V1 + V2) / (2 C_h + C_L) with C_h = 97 fF and C_L = 50 fF, which gives 11.68 mV. The junction and overlap capacitance of the window, share and dump switches on each node takes 6 to 11 % off, and the test accepts 0.85 to 1.05 times the hand value.

Mismatch
--------

The figures of this section come from the run named under Rows at the corners unless a paragraph names another. The rows hold_mismatch and pulse_mismatch run one deck (the mismatch bench): a reading with the template alone, then a reading with the monopulse and its 2.3 ns hold from t_v, in one transient of each of 30 fixed-seed samples at tt. hold_ratio there divides by the same reading's value at t_v. The locked psrr_100m runs the psrr bench over the same 30 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Median
     - Best
     - Samples that miss
     - Limit
   * - pulse_mismatch (mismatch.pulse_over_self_db)
     - 7.6 dB
     - 20.7 dB
     - 44.8 dB
     - 12
     - at least 20 dB
   * - hold_mismatch (mismatch.hold_ratio)
     - 0.989
     - 0.999
     - 1.000
     - 0
     - at least 0.9
   * - psrr_100m (psrr.psrr_db)
     - 16.3 dB
     - 25.6 dB
     - 36.7 dB
     - 26
     - at least 35 dB

The pulse reading is 6.3 to 11.6 mV (median 10.1 mV). One window with the template alone holds a median of 67 mV and up to 308 mV on its pair, mostly the burst that the template draws from the quad's offset while it switches the quad. The shared template-alone reading keeps a median of 1.4 % of one window's value (0.1 to 17 %), 0.93 mV median and 2.8 mV worst, which is what fails pulse_mismatch. hold_mismatch is met with room, because the template-alone reading no longer sets the sign of the reading.

X at the opening of each window (the pulse bench's x_step_self_mv and x_step_pulse_mv) agrees within 1.6 mV with the template alone (median 0.50 mV) and within 0.87 mV with the pulse. Four samples exceed the 1 mV of DR35 with the template alone. With the gap lengthened to 1.5 ns (a copy of the mismatch deck, ``signoff sim`` over the same 30 samples), the worst X difference fell to 1.29 mV with two samples over 1 mV, and pulse_mismatch read 7.8 dB worst with 10 samples under 20 dB. The X difference is therefore not what limits the reading, and the gap stays 1 ns.

The pin load was moved 10 fF each way with ``make load-study`` (the pulse bench at 40 and 60 fF, 30 samples). pulse_over_self read 5.9 dB worst and 20.9 dB median at 40 fF, and 6.0 dB worst and 20.8 dB median at 60 fF, with 13 samples under 20 dB in each case, against 7.6 dB and 20.7 dB at 50 fF. The pin load scales both windows alike, as DR36 requires.

Attempts on pulse_mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below was run with ``signoff sim signoff/correlator.toml mismatch --schematic`` (or a scratch configuration with a changed netlist) over the samples named. None reaches 20 dB in every sample.

1. Two hold pairs with SHARE, the rest of stage 2 as in step 3 (6 samples): 10.9 to 26.9 dB, against -120 to 17.6 dB with one C_h. X at the openings differed by up to 4.2 mV.
2. The template bias resistors cut from 400 to 100 ohm, dump switches from 6 to 2 um, the reference capacitor doubled to 2 pF and the reset switches doubled (6 samples): 14.7 to 29.2 dB. The 400 ohm bias held the quad's template bias off its rest value for about 1 ns after each burst.
3. The base switch, as one 20 um device between the bases (30 samples): 6.1 to 42.2 dB, 10 samples missing. As two 40 um devices to VB2: -3.8 to 41.2 dB, 15 missing.
4. Share switches of 12 um instead of 4 um and 200 uA into the reset driver's rail (30 samples): 6.2 to 39.6 dB, 12 missing. With 4 um switches the two pairs, which differ by up to 600 mV, had not settled at t_v.
5. Sinks auto-zeroed while DUMP is high: each sink split into a CMFB part and a trim part whose gate is stored on 0.1 pF, with the reset gate held low during DUMP (a scratch netlist, 30 samples). The operating point had no defined trim gate, so X and VREF started near 0.8 V, and pulse_mismatch read -65.9 to 28.7 dB. The auto-zero is not in the circuit. Without it the differential X rests within 28 mV of zero and a pair holds at most 0.31 V differential in every sample, inside the thin-oxide limits (lv_vmax_v 1.26 V worst), but the offset adds to the pair voltages that the chopping must cancel.
6. The tail reference held by a gate capacitor (the PSRR mend below, 30 samples, the committed circuit): 7.6 to 44.8 dB, 12 missing.

What remains is 1 to 3 % of a window whose template burst reaches 300 mV in the worst samples. A reading with 20 dB in every sample needs the template-alone window kept near 100 mV, by a quad whose offset at rest is smaller (more units), or a chopping accurate to 0.3 %.

Supply rejection
----------------

The psrr bench runs two AC analyses at the operating point: one with INT, DUMP, POL and SHARE low, where the reset switches hold X, and one with a window open onto pair 1. A 1 F capacitor in series with a 0 V source shorts XP to XN at 100 MHz only. The post script puts the current onto each pair with POL's signs, shares both pairs onto the outputs and takes the worst ripple phase, and psrr_db is the worse of the two states. The base switch is closed while INT is low, so the held state alone would miss what the ripple drives through stage 1 while a window integrates.

``make psrr-attribution`` runs the bench over the 30 samples with the kit's mismatch on for one device group at a time. It patches a copy of the kit's model files so that every device draws its random numbers whether its mismatch is on or not, which keeps each device's draw equal to the full run. Each group is simulated at its own operating point, so the group currents do not add exactly. The table gives the current that a 1 V ripple drives into X with X held, before and after the mend.

.. list-table::
   :header-rows: 1

   * - Group
     - Median, before (uA/V)
     - Worst, before
     - Median share, before
     - Median, after (uA/V)
     - Worst, after
     - Median share, after
   * - all devices
     - 11.14
     - 33.63
     - 100 %
     - 3.27
     - 10.09
     - 100 %
   * - stage 1 HBTs
     - 8.54
     - 30.27
     - 91 %
     - 1.94
     - 5.13
     - 53 %
   * - stage 2 pair and degeneration
     - 2.97
     - 12.59
     - 26 %
     - 1.88
     - 6.68
     - 54 %
   * - mirrors
     - 0.82
     - 4.27
     - 10 %
     - 0.94
     - 4.25
     - 21 %
   * - followers and their sinks
     - 0.82
     - 1.50
     - 4 %
     - 0.65
     - 2.73
     - 20 %
   * - stage 1 loads
     - 0.43
     - 1.93
     - 5 %
     - 0.12
     - 0.33
     - 2 %
   * - output sinks
     - 0.33
     - 1.05
     - 3 %
     - 0.31
     - 0.88
     - 10 %
   * - switches and logic
     - 0.21
     - 0.55
     - 1 %
     - 0.22
     - 0.52
     - 5 %
   * - CMFB, reference, stage 1 input bias
     - about 0.17
     - 0.19
     - 0.1 % each
     - about 0.06
     - 0.06
     - 0.3 % each

Before the mend the quad carried about 90 % of the current. The tail reference NGATE is set by an hv pmos from VDD, whose output resistance lets the ripple move I_T, and with it the quad's offset at rest, which is tens of millivolts at MID under mismatch. In the worst sample (10), copies of the study's deck for that sample (build/psrr_attribution/sample10/kit) with the netlist changed and run with ngspice showed where the current comes from. An ideal 1 uF capacitor on NGATE took the held-state current from 33.6 to 3.2 uA/V, a longer hv pmos (2 um instead of 0.5 um) only to 22 uA/V, and capacitors of 5 and 10 pF to 12.4 and 8.4 uA/V. The circuit now has an lv nmos gate capacitor of 100 um x 10 um (about 8 pF) on NGATE, which gave 7.8 uA/V in that sample. Over the 30 samples the median current fell from 11.1 to 3.3 uA/V and psrr_100m from -1.1 to 16.3 dB worst. What remains comes from the stage 2 pair and the quad about equally, through the supply's common mode at MID and the stage 2 bases. 35 dB needs about 1.6 uA/V in every sample, so the row stays missed with three recorded attempts: the gate clamp of the reset driver (DR25, step 3), the NGATE capacitor (this step), and the cascoded mirror and longer stage 2 tail of step 3, which did not move it.

The check in tests/test_reading_checks.py compares the held-state AC figure with a transient of one reading with a 25 mV, 100 MHz ripple at four phases, with a bench resistor that unbalances stage 2 at tt. It reads 43.7 dB from the AC and 49.8 dB from the transient, 6.2 dB apart against its 6 dB bound, so it stays a listed miss.

After extraction
----------------

The correlator is signed off on its extracted netlist (the Correlator layout page). The extracted figures below are from ``signoff run signoff/correlator.toml -j 7 --out build/signoff/lead.c5`` on the layout as committed with this page. The schematic figures at the corners are from ``signoff sim signoff/correlator.toml gain iso two_tone pulse hold carry current stress core --schematic --samples 0 -j 2`` on the same circuit. The schematic was not run again over the mismatch samples after the matched devices were split into drawn units, so the mismatch rows give the step 5 schematic figures of the section above.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Schematic tt / slow / fast / fast_hot
     - Extracted tt / slow / fast / fast_hot
   * - conv_gain_25g (dB)
     - 15.2 / 12.2 / 17.6 / 13.1
     - 7.67 / 1.68 / 12 / 4.63
   * - gain_22g (dB)
     - 0.294 / 0.48 / 0.198 / 0.256
     - 1.62 / 2.21 / 1.25 / 1.74
   * - gain_29g (dB)
     - -0.448 / -0.721 / -0.305 / -0.394
     - -2.18 / -3.03 / -1.69 / -2.36
   * - isolation_25g (dB)
     - 156 / 153 / 157 / 158
     - 35.6 / 35.7 / 35.5 / 35.5
   * - two_tone_rejection (dB)
     - 81.2 / 82.3 / 79.4 / 79
     - 40.5 / 35.3 / 44.7 / 36.3
   * - hold
     - 0.996 / 0.971 / 1.01 / 0.998
     - 0.891 / 0.852 / 0.874 / -1
   * - dump_residue (stretch) (%)
     - 1.05 / 4.08 / 0.19 / 0.241
     - 10.4 / 48.7 / 0.984 / 1000
   * - carry_over (%)
     - 2.62 / 7.94 / 4.68 / 2.06
     - 9.55 / 21.4 / 4.78 / 1000
   * - pulse_over_self (dB)
     - 64.3 / 69.2 / 58.3 / 68.5
     - 6.67 / 10.9 / 3.49 / -120
   * - pulse reading (pulse_mv) (mV)
     - 10.7 / 5.5 / 16.1 / 8
     - 1.61 / 1.05 / 3.07 / -0.167
   * - template-alone reading (self_mv) (mV)
     - -0.00653 / 0.00191 / -0.0197 / -0.00301
     - -0.748 / 0.3 / -2.05 / -1.8
   * - supply_current (mA)
     - 4.72 / 4.49 / 5 / 4.92
     - 4.69 / 4.46 / 4.97 / 4.87
   * - vce_hold (V)
     - 1.18 / 1.08 / 1.27 / 1.2
     - 1.13 / 1.03 / 1.21 / 1.16
   * - vce_stress (V)
     - 1.24 / 1.14 / 1.32 / 1.23
     - 1.18 / 1.08 / 1.25 / 1.17
   * - lv_stress (V)
     - 1.26 / 1.27 / 1.26 / 1.28
     - 1.28 / 1.29 / 1.27 / 1.29
   * - core_template_offset (uV)
     - 0 / 0 / 0 / 0
     - 6.24 / 8.84 / 4.8 / 9.1
   * - core_rf_offset (uV)
     - 0 / 0 / 0 / 0
     - 60.6 / 80.9 / 48 / 88.9
   * - hold_mismatch
     - worst 0.989, median 0.999 (step 5 schematic)
     - worst -0.0415, median 0.973, best 1 (30 samples)
   * - pulse_mismatch
     - worst 7.6, median 20.7 (step 5 schematic)
     - worst -21.6, median 5.11, best 27.7 (30 samples)
   * - psrr_100m
     - worst 16.3, median 25.6 (step 5 schematic)
     - worst 8.08, median 12.7, best 19.6 (30 samples)

Every figure of the table except the supply current and the largest voltages moves by more than 3 dB or 20 %. The causes, each seen in the waveforms of the pulse bench at tt or in the extracted netlist:

- conv_gain_25g falls by 5 to 10 dB, and gain_29g reaches -3.03 dB at slow. The routes from the input capacitors to the core add 8 to 18 ohm to each base and Magic's capacitance to every input net, and at 25 GHz the base of four units is about 40 ohm.
- isolation_25g and two_tone_rejection fall from above 150 and 80 dB, where the schematic is exactly symmetric, to 35 dB. The drawn P and N paths differ: the wiring resistance of RBN and TBN is 15 to 18 ohm against 8 to 14 ohm for RBP and TBP, because the N routes take more via landings.
- The pulse reading falls from 5.5 to 16 mV to 1.0 to 3.1 mV. Stage 1 loses its gain as above, and X and the hold nodes carry 60 to 120 fF of wiring capacitance beside a C_h of 97 fF (H1P has 61 fF, 36 fF of it to the other hold nodes; XP has 120 fF, 35 fF of it to XN).
- The template-alone reading grows from microvolts to 0.3 to 2.1 mV. The layout's asymmetry acts like a mismatch sample: each window holds 4 to 29 mV of template self-mixing, and the two windows differ by a few millivolts. Control lines routed beside OUTP and OUTN step the outputs by about 5 mV differentially when INT rises.
- pulse_over_self, hold, carry_over and dump_residue follow from the two entries above, because the held pulse is now no larger than what the switches and the template leave. At fast_hot the reading is inverted, so those rows print their failure values.
- The core's offset rows read 5 to 89 uV on the extracted netlist and 0 on the symmetric schematic, as on the Routing and wiring resistance page.

Attempts after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran the whole ``signoff run signoff/correlator.toml`` on its layout, except where a paragraph names a run at tt.

1. Blocks in bands, the input capacitors two bands above the core (``--out build/signoff/lead.c2``, with Magic's resistance on the supplies left out and on the bias nets kept): conv_gain_25g -1.4 dB tt and -10.2 dB slow, gain_29g -7.4 dB at slow, hold 0.71 to 0.93, pulse_over_self 0.1 to 1.3 dB. The base routes were over 100 um long and their hub sat on the bias resistors, so the RF current ran through the bias branch.
2. The mirror-symmetric floorplan of the Correlator layout page, stars from the input capacitors, and widened signal branches (``--out build/signoff/lead.c3``): conv_gain_25g 1.6 dB worst, gain_22g and gain_29g met, isolation_25g 33 dB, pulse_over_self -3.6 to 6.5 dB, hold 0.11 to 0.59 and carry_over 13 to 35 % at three corners, and an inverted reading at fast_hot.
3. Base buses and branches sized for three-cut landings instead of one 9 ohm cut, the stage 2 bases for two, and the stage 2 tail back at its sized fingers (the committed layout, ``--out build/signoff/lead.c5``): the figures of the table. pulse_over_self reached 28 dB at tt in a run of the pulse bench at tt before the tail was restored (``signoff sim signoff/correlator.toml gain pulse hold --corner tt``), and 6.7 dB in the committed run.

A mend at the cause needs stage 2 drawn for its high-impedance nodes: X, the hold nodes and the outputs kept short and shielded from each other and from the control lines, and the P and N routes drawn as mirror images with equal landings. The schematic's sizing of g_m2 / C_h also has to take the wiring capacitance into account. Neither is done in this step.

Step
----

``make step-check`` ran every transient bench at tt and at slow, and the mismatch bench on its first three samples, at the 0.5 ps and at the 1 ps maximum step (382 s with -j 3). Every figure agreed within the plan's tolerances except three. two_tone's spur_rejection_db moved by 0.14 dB at slow and 0.11 dB at tt (about 81 dB against a 30 dB limit), so two_tone stays at 0.5 ps. pulse_over_self_db of the pulse and mismatch benches at slow moved from 80.2 to 76.0 dB, a ratio over a template-alone value of 1 uV on the symmetric schematic, and the held values under it agreed within 0.05 mV, as they did on the three mismatch samples. Every other bench runs at 1 ps. The run's table is in build/step_check/report.md.

Runs and time
-------------

The whole ``signoff run signoff/correlator.toml`` took 367 s of spec check with -j 3 here, while other simulation jobs ran. The mismatch deck is 13.1 ns a sample against the 28.6 ns of the hold and pulse decks that it replaces, and the 1 ps step halves the points of every bench but two_tone. The Simulation rate page gives the time of CI.
