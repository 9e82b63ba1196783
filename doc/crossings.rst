Crossings
=========

The locked corners pair each process corner with one temperature and one supply, but the ranges of the specification (-40 to 125 C, VDD 2.5 V +-5 %) allow other crossings. Five of them are defined as corners in signoff/crossings.toml and run outside CI. They must be run once on the current schematic before the corners count as closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors
     - Capacitors
     - Temperature
     - VDD
     - Why
   * - slow_cold
     - mos_ss
     - hbt_wcs
     - res_wcs
     - cap_wcs
     - -40 C
     - 2.375 V
     - largest V_BE at the lowest supply, so the template bias stack has the least headroom (DR13)
   * - fast_hot_low
     - mos_ff
     - hbt_bcs
     - res_bcs
     - cap_bcs
     - 125 C
     - 2.375 V
     - fast process hot, at the low supply instead of the high one of fast_hot
   * - lowest_gain
     - mos_tt
     - hbt_wcs
     - res_bcs
     - cap_typ
     - 125 C
     - 2.375 V
     - least RF pair G_m into the least load resistance
   * - passives_slow_mos_fast
     - mos_ff
     - hbt_bcs
     - res_wcs
     - cap_wcs
     - 27 C
     - 2.5 V
     - passives against transistors
   * - passives_fast_mos_slow
     - mos_ss
     - hbt_wcs
     - res_bcs
     - cap_bcs
     - 27 C
     - 2.5 V
     - the same, the other way round

Running the crossings
---------------------

You run every correlator bench at every crossing with ``make crossings``. For each corner of ``CROSSINGS`` it calls

.. code-block:: sh

   signoff sim signoff/crossings.toml gain iso two_tone pulse mismatch hold carry current stress psrr \
       --corner NAME --schematic --samples 0 -j 1 --out build/signoff/crossings.NAME

and keeps what signoff prints in build/crossings/NAME.txt. The benches, decks and post scripts are those of signoff/correlator.toml, and the rows come from the same limits file. A corner that fails does not stop the others, and make ends with an error that names it. Each crossing takes about 2.5 to 3 minutes on one core. To share the work between shells, you can give each its own list, for example ``make crossings CROSSINGS="slow_cold lowest_gain"``.

The stage 1 operating point at the crossings is derived by ``make sizing``, which reads its corners from the same file (Sizing page).

Results
-------

The figures below come from ``make crossings`` on 2026-12-22, run as four lists of corners, at most three at a time, between 20:12 and 20:22 UTC on the schematic with the two hold pairs and the SHARE input, before the matched devices were split into the units that the layout draws, and for slow_cold from the run named in the next section. The locked corners come from ``signoff run signoff/correlator.toml`` on the same schematic, 2026-12-22 between 19:41 and 19:48 UTC. Note that the locked run used a 0.5 ps maximum time step in every transient bench, and the crossing run used the decks as committed with the two hold pairs (1 ps, except two_tone at 0.5 ps). ``make step-check`` compares every transient figure at the two steps.

Each value is the one that the row judges, in the row's unit. The crossings ran without mismatch, so for psrr_100m, hold_mismatch and pulse_mismatch they show the nominal figure of the bench, while the row itself is the worst of 30 mismatch samples at tt. The tt column of those three rows holds that worst sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - fast_hot
     - slow_cold
     - fast_hot_low
     - lowest_gain
     - passives_slow_mos_fast
     - passives_fast_mos_slow
   * - conv_gain_25g
     - at least 0 dB
     - 14.65
     - 11.89
     - 16.89
     - 12.73
     - 15.63
     - 12.46
     - 10.20
     - 16.80
     - 12.34
   * - gain_22g
     - -3 to 3 dB
     - +0.34
     - +0.50
     - +0.24
     - +0.27
     - +0.44
     - +0.28
     - +0.50
     - +0.26
     - +0.44
   * - gain_29g
     - -3 to 3 dB
     - -0.50
     - -0.74
     - -0.36
     - -0.41
     - -0.65
     - -0.42
     - -0.75
     - -0.38
     - -0.65
   * - isolation_25g
     - at least 25 dB
     - 154.0
     - 151.3
     - 156.1
     - 156.8
     - 152.6
     - 157.2
     - 151.5
     - 158.0
     - 149.6
   * - two_tone_rejection
     - at least 30 dB
     - 81.2
     - 82.5
     - 79.2
     - 79.0
     - 83.4
     - 79.1
     - 79.5
     - 83.6
     - 78.9
   * - supply_current
     - at most 8 mA
     - 4.57
     - 4.38
     - 4.83
     - 4.82
     - 4.26
     - 4.66
     - 4.45
     - 4.80
     - 4.35
   * - hold
     - at least 0.9
     - 0.999
     - 0.977
     - 1.011
     - 1.000
     - 0.971
     - 1.002
     - 1.005
     - 0.995
     - 1.007
   * - dump_residue
     - at most 5 %
     - 0.92
     - 3.75
     - 0.16
     - 0.22
     - 3.12
     - 0.15
     - 0.32
     - 1.17
     - 0.63
   * - pulse_over_self
     - at least 20 dB
     - 58.4
     - 80.2
     - 54.1
     - 58.4
     - 57.8
     - 47.9
     - 68.2
     - 44.9
     - 51.6
   * - carry_over
     - at most 10 %
     - 2.72
     - 6.87
     - 4.97
     - 2.14
     - 3.41
     - 2.91
     - 2.24
     - 3.25
     - 2.58
   * - vce_hold
     - at most 1.5 V
     - 1.155
     - 1.074
     - 1.222
     - 1.216
     - 1.233
     - 1.012
     - 1.012
     - 1.216
     - 1.101
   * - vce_stress
     - at most 1.5 V
     - 1.218
     - 1.132
     - 1.270
     - 1.249
     - 1.286
     - 1.068
     - 1.060
     - 1.269
     - 1.160
   * - lv_stress
     - at most 1.32 V
     - 1.261
     - 1.274
     - 1.257
     - 1.276
     - 1.256
     - 1.276
     - 1.273
     - 1.263
     - 1.261
   * - psrr_100m
     - at least 35 dB
     - 16.3 (missed)
     - not run
     - not run
     - not run
     - 59.4
     - 59.0
     - 60.6
     - 61.6
     - 57.3
   * - hold_mismatch
     - at least 0.9
     - 0.9894
     - not run
     - not run
     - not run
     - 0.9991
     - 1.0000
     - 1.0000
     - 0.9999
     - 0.9999
   * - pulse_mismatch
     - at least 20 dB
     - 7.6 (missed)
     - not run
     - not run
     - not run
     - 57.6
     - 47.9
     - 68.2
     - 44.8
     - 51.6

On the schematic every row is met at every crossing. The least conversion gain is 10.20 dB at lowest_gain. slow_cold has the least hold ratio (0.971) and the largest HBT V_CE of any corner (1.286 V, stress sequence). The nominal pulse_over_self is least at passives_slow_mos_fast (44.9 dB). psrr_100m and pulse_mismatch are missed under mismatch at tt (Stage 2 page). noise_snr has no bench yet and area is a row of the layout, so both stretch rows are left out of these schematic runs.

The solver at slow_cold
-----------------------

At slow_cold the DC solver of ngspice first diverged in the gain, iso, two_tone and psrr benches. Newton iteration, gmin stepping, source stepping and the transient op all failed after the HBT self-heating temperature limit received a NaN, at the replica HBT of the template bias. The same op converged with any one of three small changes to the circuit (without the NGATE capacitor, without the base switch, or with 50 uA into the reset driver's rail), at -30 C with 2.375 V and at -40 C with 2.5 V, and with ``.option reltol=1e-4`` or ``.option rshunt=1e12``, so the failure lay in the solver and not in a missing solution. signoff/crossings.toml therefore sets ``rshunt=1e12`` (1 Tohm from every node to ground) for every crossing. At lowest_gain it moved conv_gain_25g by under 0.01 dB, psrr_100m from 60.6 to 60.5 dB and pulse_over_self from 68.2 to 68.1 dB. The slow_cold column above comes from ``signoff sim signoff/crossings.toml`` with every bench at slow_cold and that option, on 2026-12-22 at about 21:10 UTC, and every row is met there. The other four crossings were run before the option was set, and the locked corners run without it.

On the extracted netlist
------------------------

conv_gain_25g fails on the extracted netlist where slow MOS and HBT meet fast rppd and cap_cmim at 125 C and 2.375 V (mos_ss, hbt_wcs, res_bcs, cap_bcs). That crossing is not among the five of signoff/crossings.toml. The other crossing runs on the extracted netlist, and all of them under mismatch, are not done yet.
