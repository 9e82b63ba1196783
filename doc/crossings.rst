Crossings
=========

The locked corners pair each process corner with one temperature and one supply, but the ranges of the specification (-40 to 125 C, 2.5 V +-5 %) allow other crossings. Two of them matter most for stage 1. At slow process cold (mos_ss, hbt_wcs, res_wcs, cap_wcs, -40 C, 2.375 V) V_BE is largest while the supply is lowest, so the template bias stack has the least headroom (DR13). At the lowest-gain crossing (mos_tt, hbt_wcs, res_bcs, cap_typ, 125 C, 2.375 V) the RF pair has its least G_m and the loads their least resistance. signoff/crossings.toml defines both as corners named slow_cold and lowest_gain. They run outside CI.

Runs
----

You run every correlator bench at both crossings with ``make crossings``. It calls ``signoff sim signoff/crossings.toml gain iso two_tone pulse hold carry current stress psrr --corner NAME --schematic --samples 0`` for each, with its own output folder under build/signoff, and keeps what signoff prints in build/crossings. The stage 1 operating point at both crossings is on the Sizing page, made by ``make sizing``.

The figures below are those of one ``make crossings`` run on the schematic as committed with this page, beside the locked corners from ``signoff run signoff/correlator.toml`` on the same schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_25g_db
     - delta_22g_db
     - delta_29g_db
     - isolation_db
     - spur_rejection_db
     - vce_max_v (gain bench)
   * - tt
     - 14.72
     - +0.41
     - -0.62
     - 170.0
     - 79.6
     - 1.20
   * - slow
     - 11.97
     - +0.56
     - -0.80
     - 169.9
     - 80.4
     - 1.11
   * - fast
     - 17.03
     - +0.27
     - -0.43
     - 170.0
     - 78.3
     - 1.25
   * - fast_hot
     - 12.94
     - +0.31
     - -0.47
     - 169.9
     - 78.2
     - 1.24
   * - slow_cold (crossing)
     - 15.58
     - +0.55
     - -0.85
     - 170.0
     - 80.7
     - 1.28
   * - lowest_gain (crossing)
     - 10.35
     - +0.55
     - -0.80
     - 169.8
     - 78.4
     - 1.05

Every stage 1 row is met at both crossings. The smallest conversion gain is 10.35 dB at lowest_gain, 10.35 dB above the row's limit before extraction. The isolation figure is above 170 dB everywhere because the schematic is exactly symmetric, so it says nothing yet about a real part.

The reading benches ran at the same two crossings, beside the locked corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - window_pulse_mv
     - pulse_mv
     - hold_ratio
     - dump_residue_pct
     - carry_over_pct
     - idd_ma
     - vce_max_v (stress)
     - lv_vmax_v (stress)
   * - tt
     - 12.67
     - 18.10
     - 1.010
     - 0.21
     - 2.87
     - 4.43
     - 1.22
     - 1.260
   * - slow
     - 6.75
     - 9.79
     - 0.993
     - 2.10
     - 6.91
     - 4.26
     - 1.13
     - 1.274
   * - fast
     - 19.53
     - 27.17
     - 1.016
     - 0.01
     - 3.02
     - 4.68
     - 1.29
     - 1.256
   * - fast_hot
     - 10.10
     - 14.27
     - 1.009
     - 0.01
     - 5.26
     - 4.67
     - 1.28
     - 1.275
   * - slow_cold (crossing)
     - 12.64
     - 17.54
     - 0.967
     - 4.18
     - 5.09
     - 4.14
     - 1.31
     - 1.255
   * - lowest_gain (crossing)
     - 6.65
     - 9.51
     - 1.014
     - 0.02
     - 4.61
     - 4.31
     - 1.08
     - 1.273

Every reading row is met at both crossings on the schematic. hold_ratio is least at slow_cold (0.967), where the dump residue also comes closest to its stretch limit. The psrr bench reads 71.5 dB at slow_cold and 58.9 dB at lowest_gain without mismatch. Under mismatch it is missed at tt (Stage 2 page), and the crossings were not run with samples.

Operating point at the crossings
--------------------------------

At slow_cold the replica source keeps 240 mV across it against a vdss of 201 mV, so it stays saturated, and the template bias stack fits the 2.375 V supply. The quad base-collector junction is forward-biased by 334 mV at the template peak, the most of any corner, which at -40 C is still well below conduction (V_BE is about 0.88 V there), and the gain is the second highest of the six corners. The follower V_CE is largest at this crossing, because it equals R_L I_T / 2 plus a cold V_BE. Before the followers got their shared 500 ohm collector resistor, a run of the gain bench at this crossing read 1.42 V, above the 1.4 V lower bound of BV_CEO in the SG13G2 Process Specification (Section 3.1), and with it the largest V_CE of any HBT is 1.26 V.

At lowest_gain the foot of the replica stack, an rppd at res_bcs, gives the tail only 257 mV of V_DS against a vdss of 285 mV, so the tail sits at the edge of saturation and carries 1.94 mA instead of 2.0 mA. The gain rows still hold there with the margin above. The psrr bench ran at this crossing too, without mismatch.

What was not run
----------------

The other crossings of the plan (fast process hot at low supply, and the passives against the transistors at 27 C) were not run. No crossing run used mismatch or an extracted netlist.
