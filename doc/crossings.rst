Crossings
=========

The locked corners pair each process corner with one temperature and one supply, but the ranges of the specification (-40 to 125 C, 2.5 V +-5 %) allow other crossings. Two of them matter most for stage 1. At slow process cold (mos_ss, hbt_wcs, res_wcs, cap_wcs, -40 C, 2.375 V) V_BE is largest while the supply is lowest, so the template bias stack has the least headroom (DR13). At the lowest-gain crossing (mos_tt, hbt_wcs, res_bcs, cap_typ, 125 C, 2.375 V) the RF pair has its least G_m and the loads their least resistance. signoff/crossings.toml defines both as corners named slow_cold and lowest_gain. They run outside CI.

Runs
----

You run the three stage 1 benches at both crossings with ``make crossings``. It calls ``signoff sim signoff/crossings.toml gain iso two_tone --corner NAME --schematic`` for each, with its own output folder under build/signoff, and keeps what signoff prints in build/crossings. The stage 1 operating point at both crossings is on the Sizing page, made by ``make sizing``.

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
     - 14.65
     - +0.43
     - -0.64
     - 170.6
     - 75.9
     - 1.18
   * - slow
     - 11.98
     - +0.56
     - -0.80
     - 170.5
     - 77.4
     - 1.09
   * - fast
     - 16.94
     - +0.29
     - -0.47
     - 170.6
     - 74.1
     - 1.23
   * - fast_hot
     - 12.94
     - +0.31
     - -0.46
     - 170.6
     - 74.0
     - 1.27
   * - slow_cold
     - 15.42
     - +0.59
     - -0.88
     - 170.6
     - 77.9
     - 1.26
   * - lowest_gain
     - 10.38
     - +0.54
     - -0.79
     - 170.5
     - 74.5
     - 1.07

Every stage 1 row is met at both crossings. The smallest conversion gain is 10.4 dB at lowest_gain, 10.4 dB above the row's limit before extraction. The isolation figure is above 170 dB everywhere because the schematic is exactly symmetric, so it says nothing yet about a real part.

Operating point at the crossings
--------------------------------

At slow_cold the replica source keeps 240 mV across it against a vdss of 201 mV, so it stays saturated, and the template bias stack fits the 2.375 V supply. The quad base-collector junction is forward-biased by 331 mV at the template peak, the most of any corner, which at -40 C is still well below conduction (V_BE is about 0.88 V there), and the gain is the second highest of the six corners. The follower V_CE is largest at this crossing, because it equals R_L I_T / 2 plus a cold V_BE. Before the followers got their shared 500 ohm collector resistor, a run of the gain bench at this crossing read 1.42 V, above the 1.4 V lower bound of BV_CEO in the SG13G2 Process Specification (Section 3.1), and with it the largest V_CE of any HBT is 1.26 V.

At lowest_gain the foot of the replica stack, an rppd at res_bcs, gives the tail only 257 mV of V_DS against a vdss of 285 mV, so the tail sits at the edge of saturation and carries 1.94 mA instead of 2.0 mA. The gain rows still hold there with the margin above. The tail's output resistance at this crossing matters for the common-mode rejection that the PSRR bench of stage 2 will see, so that bench must be run at this crossing too.

What was not run
----------------

Only the three stage 1 benches and the operating point ran at the crossings. The other crossings of the plan (fast process hot at low supply, and the passives against the transistors at 27 C), were not run. Nothing of stage 2 exists yet, and no run used mismatch or an extracted netlist.
