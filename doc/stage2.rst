Stage 2 and the reading
=======================

Stage 2 turns the stage 1 output into a held voltage. The followers drive a degenerated npn13G2 pair through 2 pF coupling capacitors, so that the stage 1 offset never reaches it (DR22), and the pair's hv pmos mirrors source the two outputs X three to one against lv nmos sinks. A CMFB of two lv pmos pairs holds X at VREF. While INT is high the window switches join X to OUTP and OUTN, straight while POL is low and crossed while POL is high, and C_h (cap_cmim, about 0.1 pF) sits on each output. While INT is low the X reset switches hold X at VREF, and DUMP ties the outputs to VREF. The window gates are small CMOS gates supplied from INT, so that every gate of the switches stays inside the 1.2 V class. The reset switches are thick-oxide nmos whose gate a pull-up and two diodes take to about 1.7 V.

A reading is DUMP for 1 ns, window 1 with POL low, 1 ns with INT low, window 2 with POL high, and the hold. Each window is 1.4 ns long. It opens 0.25 ns before its pulse and closes 0.5 ns after the pulse ends, and the 0.65 ns monopulse of tests/cases sits inside it. POL changes 0.2 ns after INT falls. Where another reading follows (the hold, carry and stress benches), a reading holds 0.5 ns before the next DUMP, and the last reading of a run holds the full 2.3 ns. The sequence is kept in designs/correlator/benches/sequence.py, and tests/test_decks.py holds every reading bench to it.

Rows at the corners
-------------------

These figures are from ``signoff run signoff/correlator.toml`` on the schematic. Every row below is met at the four corners, and each still stands in signoff/pending because the correlator has no layout yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - fast_hot
     - Limit
   * - hold.hold_ratio
     - 1.010
     - 0.993
     - 1.016
     - 1.009
     - at least 0.9
   * - hold.dump_residue_pct (stretch)
     - 0.21
     - 2.10
     - 0.009
     - 0.006
     - at most 5 %
   * - carry.carry_over_pct
     - 2.9
     - 6.9
     - 3.0
     - 5.3
     - at most 10 %
   * - pulse.pulse_mv (chopped reading)
     - 18.1
     - 9.8
     - 27.2
     - 14.3
     -
   * - pulse.window_pulse_mv (window 1)
     - 12.7
     - 6.8
     - 19.5
     - 10.1
     - 5 mV a pulse (design target)
   * - current.idd_ma
     - 4.43
     - 4.26
     - 4.68
     - 4.67
     - at most 8 mA
   * - hold.vce_max_v
     - 1.18
     - 1.07
     - 1.24
     - 1.24
     - at most 1.5 V
   * - stress.vce_max_v
     - 1.22
     - 1.13
     - 1.29
     - 1.28
     - at most 1.5 V
   * - stress.lv_vmax_v
     - 1.26
     - 1.27
     - 1.26
     - 1.28
     - at most 1.32 V

On the schematic the circuit is exactly symmetric, so the template alone leaves nothing on C_h and pulse_over_self reads 140 to 149 dB at the corners. That row and the chopping mean something only under mismatch.

The held pulse of one window is held against the relation V_hold = (g_m2 / C_h) A_f R_L Q on the Sizing page (``make sizing``), which predicts 15.6 mV at tt against the 12.7 mV of the pulse bench in the run above. tests/test_sizing.py requires the bench between 0.65 and 1.1 times the relation.

Mismatch
--------

The rows hold_mismatch and pulse_mismatch, and the locked psrr_100m, run 30 fixed-seed samples at tt. The Mismatch samples page gives every sample. All three are missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 30
     - Best of 30
     - Samples that miss
     - Limit
   * - pulse_mismatch (pulse.pulse_over_self_db)
     - -120 dB
     - 17.6 dB
     - 30
     - at least 20 dB
   * - hold_mismatch (hold.hold_ratio)
     - -1
     - 1.05
     - 16
     - at least 0.9
   * - psrr_100m (psrr.psrr_db)
     - -1.1 dB
     - 29.2 dB
     - 30
     - at least 35 dB

The correlation is there in every sample: the pulse reading minus the template-alone reading is 8.6 to 19.2 mV (median 17.3 mV). What fails is the template-alone reading. One window alone holds a median of 77 mV and up to 353 mV with the template alone, the sum of stage 2's own offset and the step that each template pulse puts on the quad's offset. Chopping should cancel both, but the chopped reading keeps a median of 74 % of window 1's (least 25 %), so the residual is several times the pulse. hold_ratio fails in the samples where that residual is negative, because the fresh reading then has the wrong sign.

What limits the chopping
------------------------

The plan's budget has three terms, and the Sizing page computes each for a stage 2 input offset of 10 mV. At tt they are 0.36 mV for windows 2 ps apart in length, 0.17 mV for a 10 % difference between the charge of the straight and the crossed switches, and 3.7 mV for a 3 mV step after each template pulse that decays through the template bias network. Beside a held pulse of 15.6 mV these would leave pulse_over_self above 20 dB. Two terms that the plan did not budget are far larger, and the Sizing page lists them too:

- Window 1's charge leaks through the output resistance while window 2 integrates. The outputs see about 22 kohm between them and 96 fF, an R C of 2.1 ns at tt, against a 1.4 ns window. The budget gives 164 mV at tt for the 10 mV offset, against 250 mV in one window.
- X is reset to VREF between the windows and holds a fraction of the output capacitance (about a quarter at tt), so it takes part of window 1's value when window 2 opens. The budget gives 68 mV at tt.

With both, the chopped reading keeps most of one window's offset, as the samples show. Three changes of stage 2 were tried, and none brings pulse_mismatch near 20 dB. The first ran in ``signoff run signoff/correlator.toml`` on the netlist of its day. The other two were variants of the committed netlist, run with the pulse and psrr decks at tt with the kit's mismatch libraries and the seeds named, and they are not in the repository:

1. The sizing before DR27, with 1 um mirrors and 400 ohm degeneration, kept 40 to 60 % of window 1 in the chopped reading. Over 30 samples pulse_over_self read -120 to 11.9 dB.
2. Cascoded pmos outputs, and a stage 2 tail four and eight times longer, did not raise psrr_db consistently in samples 3, 7, 9 and 10. The pulse bench was not run with them.
3. Sinks that store their own gate voltage while INT is low (auto-zero) cut the template-alone window from 250 to 24 mV in sample 7 and from 261 to 85 mV in sample 9. The chopped residual still came to 7 and 36 mV, against a pulse of about 9 mV, because the template's own term needs a residual under 1 %.

The 0.5 um mirrors that are now in the circuit doubled the held pulse and took carry_over at slow from 12.9 % (``signoff sim`` of the carry bench with the 1 um mirrors) to 3.6 %, and to 6.9 % once a reading that another follows holds only 0.5 ns (DR27). Turning the kit's self-heating off (selft = 0) in a variant of the netlist before DR27, with seeds 3, 7, 9 and 12, changed the template-alone reading by under 2 %, so the thermal step that the plan's study named is not what limits this stage 2.

A hold capacitor for each window, joined crossed after window 2, would cancel the leak and the sharing exactly, because both windows would then start from the same state. It changes what the held value just before INT falls means, which the hold row reads, so it needs a review of the plan first (DR24).

Supply rejection
----------------

The psrr bench runs an AC analysis at the operating point with INT, DUMP and POL low. A 1 F capacitor in series with a 0 V source shorts XP to XN at 100 MHz only, and the post script integrates that current over both windows with POL's signs at the worst ripple phase. Under mismatch the ripple drives 1.4 to 45 uA per volt into X. The same deck also runs the AC analysis with a window open, where inductors hold the outputs at VREF at DC, and it reads -0.5 to 23.7 dB over the 30 samples, so the reset switches are not what sets the figure. In a hold the reset switches carry stage 2's offset current. The check in tests/test_reading_checks.py compares the AC figure with a transient of one reading with a 100 MHz ripple at four phases, with a bench resistor that unbalances stage 2 at tt. It found the AC figure 17 dB low (29.8 against 46.7 dB) before the reset gate was clamped (DR25), and 6.8 dB low (32.5 against 39.4 dB) after, just past its 6 dB bound, so that test stays a listed miss.

Runs and time
-------------

A whole ``signoff run signoff/correlator.toml -j 8`` took 13 min 54 s here, with 103 minutes of processor time. The two mismatch rows take about 64 % of its points: 30 samples of the hold deck (18.4 ns each) and of the pulse deck (10.2 ns each). The fresh runs of the hold and carry benches are reading B alone from the operating point, and a reading that another follows holds 0.5 ns, which took 40 % off the hold deck. The Simulation rate page gives the budget and the time of CI.
