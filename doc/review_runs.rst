Review runs
===========

The correlator's multiplier core is an npn13G2 Gilbert quad over an npn13G2 RF pair. Each quad device has two Nx = 1 units and carries 0.5 mA, and each RF device has four units and carries 1 mA. Two cases of the second design review rest on simulation of these devices, and this page gives those runs. Case 2 measures V_BE at -40, 27 and 125 C to check the template bias stack against a 2.375 V supply. Case 5 measures the differential G_m of the RF pair with and without series resistance in the emitter and base wiring.

Both tables were printed by ``make review-runs``. It writes every deck into build/study/review, copies the kit's ``.spiceinit`` beside them and runs ``ngspice -b`` on each in turn, on one thread and with the models of the kit named by ``PDK_ROOT``. It stops with an error if the kit or ngspice is missing, if ngspice fails, or if any result is missing.

Setup
-----

Every device is built from npn13G2 Nx = 1 subcircuit instances in parallel, with the bulk on ground and the model's default self-heating on. The models are those of the kit's HBT corner library. Neither case uses a MOS device or a kit resistor, so the MOS and resistor libraries are not loaded, and the series resistors of case 5 are ideal.

For case 2, each deck holds the collectors at 0.9 V and sweeps the base from 0.60 V to 1.15 V in 0.1 mV steps. It records the base voltage at which the quad device reaches 0.5 mA and the RF device reaches 1 mA. The template bias is V_TB = 2 V_BE + V_DS,tail + 0.15 V, with the quad device's V_BE over the RF device's and the plan's tail V_DS of 0.40 V. The headroom is 2.375 V less V_TB.

For case 5, two RF devices share an ideal 2 mA tail, with their collectors held at 1.35 V by voltage sources. The bases sit at 1.2 V and are driven in antiphase by ideal sources. G_m is the difference of the collector currents over the difference of the base voltages, at hbt_typ and 27 C. A probe deck reads the model's operating-point g_m of one unit at the same bias.

Case 2, bias stack at -40 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - V_BE quad device, 0.5 mA (V)
     - V_BE RF device, 1 mA (V)
     - V_TB (V)
     - Headroom at 2.375 V (mV)
   * - hbt_wcs
     - -40
     - 0.8850
     - 0.8850
     - 2.320
     - +55
   * - hbt_typ
     - -40
     - 0.8767
     - 0.8767
     - 2.303
     - +72
   * - hbt_bcs
     - -40
     - 0.8698
     - 0.8698
     - 2.290
     - +85
   * - hbt_wcs
     - 27
     - 0.8288
     - 0.8288
     - 2.208
     - +167
   * - hbt_typ
     - 27
     - 0.8188
     - 0.8188
     - 2.188
     - +187
   * - hbt_bcs
     - 27
     - 0.8107
     - 0.8107
     - 2.171
     - +204
   * - hbt_typ
     - 125
     - 0.7265
     - 0.7265
     - 2.003
     - +372

The two devices give the same V_BE because both run at 0.25 mA a unit and the model scales exactly with the number of units. The rows at 27 C and 125 C apply the same formula for comparison. As a hand check at hbt_typ and 27 C, the model's saturation current of 1.20e-17 A a unit (4.81e-17 A times Nx/4) and its emission coefficient of 1.018 give 0.807 V across the junction at 0.25 mA, and the 28.5 ohm emitter resistance of a unit adds 7 mV, for 0.815 V against the 0.819 V simulated. At 125 C the model reports once that its temperature limit received NaN, and ngspice converges by gmin stepping.

The plan said the stack needs 155 mV more than a 2.375 V supply at -40 C, from a V_BE of 0.99 V. The kit's models give a lower cold V_BE, at most 0.885 V in hbt_wcs, so the stack fits in every HBT corner, but only by 55 mV. A tail V_DS 55 mV above the plan's 0.40 V would use that up. The tail V_DS at -40 C in the slow MOS corner was not simulated here, so the crossing must be run with the real bias network in step 2.

Case 5, RF pair G_m with wiring resistance
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Series resistance
     - I_C a device (mA)
     - V_tail (V)
     - G_m 1 GHz (mS)
     - Loss 1 GHz (dB)
     - G_m 25 GHz (mS)
     - Loss 25 GHz (dB)
     - Phase 25 GHz (deg)
     - Hand, I_C/V_T (mS)
     - Hand, model g_m (mS)
   * - None
     - 0.9987
     - 0.3814
     - 27.61
     - reference
     - 27.60
     - reference
     - -8.3
     - 30.28
     - 27.62
   * - 10 ohm emitter
     - 0.9987
     - 0.3714
     - 21.63
     - 2.12
     - 21.66
     - 2.11
     - -9.2
     - 23.24
     - 21.64
   * - 10 ohm emitter and base
     - 0.9987
     - 0.3714
     - 21.62
     - 2.12
     - 21.59
     - 2.13
     - -11.1
     - n/a
     - n/a

The hand figure is g_m / (1 + g_m r_E), with r_E = 7.13 ohm for four units, the model's emitter resistance, and the series resistance added to it. It has no base term, so the last row has none. With g_m = I_C/V_T = 38.61 mS a device, the hand figure is about 9 % above the runs (8.8 % with no series resistance and 6.9 % with 10 ohm). The difference is the model's g_m. The probe deck reads 8.599 mS a unit, or 34.39 mS a device, which is I_C/(29.0 mV) rather than I_C/V_T. With that g_m the formula agrees with the runs within 0.1 %, and it gives a loss of 2.12 dB against 2.30 dB with I_C/V_T.

Ten ohms of emitter wiring cost about 2.1 dB of G_m at both 1 GHz and 25 GHz. No extracted bench sees this loss, because Magic extracts no wire resistance on HBT nets. Ten ohms in each base lead add only a few hundredths of a dB and 1.9 degrees of phase at 25 GHz, since the bases are driven from ideal sources and the device's input impedance is large next to 10 ohm.

What was not run
----------------

The tail V_DS of 0.40 V is the plan's figure. No MOS device was simulated, and no run includes the real bias network, the supply or the replica. Case 2 measures V_BE only, and its headroom is arithmetic. Case 5 runs at hbt_typ and 27 C only, with ideal tail, ideal series resistors and base sources with no impedance. No run uses mismatch or an extracted netlist, and no run puts resistance in the collector wiring.
