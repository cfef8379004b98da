Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and reviewed a second time by reading the plan against the specification. Each finding below names its failing case, its severity, the fix taken into the design, and the test or run that covers it. Rows 12 and 13 come from the second reading.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With K_m = 8/7 the numerator drifts by 240 to 390 ppm/C at tt with nominal devices, because the first-order condition left out the model's TNF (every V_BE scales by 150 ppm/K) and the falling share of R''.
     - serious
     - K_m near 1.19 (R'/R'' = 3/16 first), the final ratio set from a three-temperature run aimed at -4 ppm/C nominal.
     - rows tc and tc_nominal (bench tc); the three-temperature sweep in doc/failures.rst
   * - 2
     - R_ks of 7.9 kOhm with a 293.5 Ohm unit puts the ladder centre at 1.026 V, the step at 1.501 mV, and code 0 at only 0.979 V.
     - serious
     - R_ks sized from the ladder centre, (R_main + 31.5 R_seg) x numerator / 1.000 V, to a quarter unit.
     - rows trim_step, trim_down, trim_up (bench trim), function_tt and level (bench level)
   * - 3
     - The self-biased loop has an unstable equilibrium at 23 to 33% of the running current. An early release lets the loop fall back to zero, an NMOS threshold detector misses at one corner or the other, and an operating point can land on the unstable point and give a wrong trim code.
     - serious
     - A non-latching detector on a mirror copy of I_op against V_BE/R_th, released at 1.6 times the unstable point, fully off when running. Every bench prints I_op, and a row holds it within 20 uA +-20%.
     - bench startup (I_op at release); rows iop_level, iop_tc_low, iop_tc_high, iop_noise, iop_psrr, iop_stability, iop_startup, iop_trim_low, iop_trim_high
   * - 4
     - At 3.6 V the trim inverters see a gate-source voltage of 3.6 V for life, above the 3.3 V rating, and the model reports nothing.
     - serious
     - Trim pins enter through clamps into inverters on an internal rail vlog of at most 3.0 V. Every sg13_hv device has L of at least 0.6 um (NMOS) or 0.5 um (PMOS).
     - row startup_vgs (largest gate-source voltage of every sg13_hv device in both ramps)
   * - 5
     - The filter's time constant left out the tap's source resistance and the tree, so settling to 1% at slow_cold takes 44 us and misses the start-up row.
     - serious
     - R_f about 180 kOhm and C_f about 20 pF, tau about 5 us at tt, the tree at most 15 kOhm.
     - rows startup and noise
   * - 6
     - The temperature budget had no HBT corner term, which shifts the slope by +18 ppm/C at slow_cold and -8 ppm/C at fast_hot.
     - minor
     - Corner term added to the budget, nominal slope aimed at -4 ppm/C, more Q_D instances as the first lever.
     - row tc with 30 samples at every corner
   * - 7
     - The beta drift limit of 0.2 mV for I_B,D R' is broken by the plan's own bias.
     - minor
     - Limit restated as 0.5 mV and 5 ppm/C.
     - row tc_nominal at every corner
   * - 8
     - Taking code 32 as the ladder centre leaves 31 steps upward, so the upward span falls short at slow_cold.
     - minor
     - The trim bench takes the centre as the mean of codes 31 and 32.
     - rows trim_down and trim_up
   * - 9
     - R' and R'' on a unit of their own would give the R'' share another temperature coefficient than R_ks.
     - minor
     - R', R'', R_ks, R_main and the ladder all use the one 2 x 2 um unit.
     - row tc_nominal at every corner
   * - 10
     - A clamp across Q_C built from a base-emitter junction cannot hold in the cold and sits reversed in normal operation.
     - minor
     - A clamp that is no base-emitter junction, and a reverse V_BE limit of 0.8 V.
     - row startup_vbe (most negative V_BE of every HBT in both ramps)
   * - 11
     - A 1 ms ramp simulated with a tstep under about 5 ns would cap ngspice's step and blow the CI time.
     - minor
     - tstep of 50 ns for both ramps.
     - CI wall time, printed by .ci/run
   * - 12
     - The start-up row measured against the end of its own transient would pass a circuit that settles on the wrong equilibrium (I_op near 5 uA, vout near 0.25 V).
     - serious
     - The start-up bench takes the final value from the running operating point at the same corner and code, and the I_op window holds at the end of each transient.
     - rows startup and iop_startup
   * - 13
     - Rows that the specification states on the extracted layout (tc, noise, psrr) can pass on the schematic if no bench uses the extracted netlists.
     - serious
     - Not built yet. When the three cells are drawn, these benches build okeref with the extracted netlists of okeref_cgen, okeref_comp and okeref_rref, fail if one is missing, and label their figures as extracted. Until then the figures are schematic, and the item stays on the pending list.
     - pending row layout
