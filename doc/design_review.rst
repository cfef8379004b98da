Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, and reviewed a second time by reading the plan against the specification. Each finding below names its failing case, its severity, the fix taken into the design, and the test or run that covers it. Rows 12 and 13 come from the second reading. Rows 14 to 24 come from a second review, of the layout and model plan together with the first cut, whose findings 12 to 22 they are in that order. Rows 25 to 29 come from a third review, of the row band, standby and the 0.6 V output together with the built circuit, whose findings 23, 24, 29, 30 and 31 they are in that order. Rows 30 to 35 come from a fourth review, of the row band as built and of CI's cost on a slower host, whose findings 32 to 35, 37 and 38 they are in that order. Rows 36 to 40 take the third review's findings 25 to 28 and the fourth review's finding 40, which concern standby. The fourth review's findings 36 and 39 concern CI's cost with the modes and the 0.6 V output, and signoff/pending lists them.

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
     - tstep of 50 ns for the 10 us ramp and 500 ns for the 1 ms ramp, which the cold start needs no finer once the loop starts early (row 19).
     - CI wall and processor time, printed by .ci/run; rows startup and startup_fast_cold
   * - 12
     - The start-up row measured against the end of its own transient would pass a circuit that settles on the wrong equilibrium (I_op near 5 uA, vout near 0.25 V).
     - serious
     - The start-up bench takes the final value from the running operating point at the same corner and code, and the I_op window holds at the end of each transient.
     - rows startup and iop_startup
   * - 13
     - Rows that the specification states on the extracted layout (tc, noise, psrr) can pass on the schematic if no bench uses the extracted netlists.
     - serious
     - The three cells are drawn. signoff/okeref.toml gives each a layout and an extracted netlist, so every bench of the whole reference, tc, noise and psrr among them, builds okeref with them and fails if one is missing.
     - every bench of signoff/okeref.toml; the lvs and pex checks of the three analog configurations
   * - 14
     - Extraction is capacitance only, so the metal and via links between resistor units never reach a simulation. R_ks's 34 units spread among the generator's would carry about 7.4% of links, and the rows would still pass.
     - serious
     - Consecutive units of one resistor are adjacent and joined head to head on Metal1. Each layout script computes every chain's link resistance from its own geometry and the kit's sheet and via resistances, and writes it beside the GDS.
     - tests/test_layout.py, test_chain_links_stay_under_a_thousandth
   * - 15
     - LVS merges series units within 1%, so one R'' or R_main unit strapped across matches, and the rows still pass.
     - serious
     - Each layout script counts the units of every chain on its own drawn nets and fails unless the counts equal the schematic's. The layout fault straps one R_main unit.
     - the layout scripts in make layout; fault main_unit_strapped of signoff/okeref_rref.toml
   * - 16
     - The npn13G2 PCell's outer p+ ring has no contact, so a rule check that takes any p+ as a tie passes LU.b with the array's centre 22 to 30 um from a contacted tie.
     - serious
     - Every HBT ring is contacted to Metal1 on avss, and the project's own LU.b measurement counts only contacted p+ on the avss net.
     - tests/test_rules.py (among its cases an HBT ring left bare), run on the three drawn cells
   * - 17
     - The kit's mismatch has no position term, so no row sees a placement that is not common-centroid.
     - serious
     - Each layout script writes every device's centre, group and array position. A test holds Q_D with the m-group, Q_S with Q_C, and R', R'' and R_ks each to one centroid within 0.1 um, with a device or dummy on all four sides of every active one.
     - tests/test_layout.py, test_matched_sets_share_one_centroid and test_every_matched_device_is_surrounded
   * - 18
     - A noise current fed into the model's output impedance would be shaped by it and integrate to 200 to 300 uVrms, while model_agreement passes.
     - serious
     - The model's noise is a voltage source ahead of R_out and L_out, with a row on its integrated noise.
     - row model_noise (model bench, the model's integrated noise within 10% of the whole circuit's .noise at every corner)
   * - 19
     - The 1 ms start-up ramp stopped with "timestep too small" at Q_D near 1.05 V of supply at ff, -40 C and 3.6 V with bcs passives, and at ss MOS with bcs passives at -40 C and 3.0 V.
     - serious
     - The loop started late in the cold, near 2.4 V of a 3.0 V ramp, and snapped on faster than the solver could follow at currents far below its 1 pA abstol. The start-up pull-up is four times stronger, so the loop starts by 1.8 V, and abstol is 10 fA. Both cold cases are kept in the configuration.
     - row startup_fast_cold and the corner slow_cold_fast_passives of signoff/okeref.toml; doc/crossings.rst
   * - 20
     - Extraction renumbers MOS devices, so I_op probes and hazard watches that name devices inside the drawn cells void their runs.
     - minor
     - Every bench reads I_op in the mirror's input branch, which stays schematic. The start-up bench watches every HBT's base-emitter and every sg13_hv device's gate-source voltage as node voltages, whose names extraction keeps.
     - every bench on the extracted core; tests/test_generated.py for benches/hazards.inc
   * - 21
     - The planted ladder fault patches okeref_rref's schematic, which no longer drives a simulation once the cell is drawn, and it reruns the longest bench.
     - minor
     - The circuit fault now shrinks the buffer's Miller capacitor to a tenth, a lost digit in a block that stays schematic, and is caught by the short stability bench.
     - fault miller_capacitor_digit_lost of signoff/okeref.toml
   * - 22
     - model_agreement sees the supply term only away from 3.3 V, and a model that follows the trim formula lands every sample within half a step.
     - minor
     - The comparison covers 3.0, 3.3 and 3.6 V and codes 0, the trimmed code and 63, with the code map from the transistor taps.
     - rows model_agreement and model_yield (model bench, which also prints the ladder fit's largest tap residual, tap_residual_uv, and the samples refused or escaping the trim)
   * - 23
     - During a 10 us ramp at tt the output follows the supply to 1.65 V before the buffer is biased, then falls and rises again.
     - serious
     - The buffer holds its output device's gate at avdd until its bias current is there, and the start-up bench prints the peak output.
     - row startup_peak (at most 5% above the final value, both ramps, every corner)
   * - 24
     - The first cut's CI took about 230 core-minutes, past the 120-minute limit on a 2-core machine.
     - serious
     - Operating points start with gmin stepping on a 1 TOhm shunt with no retries, the trim bench steps its codes in one DC sweep, the DC decks use the KLU solver, and the first circuit fault aims at the short stability bench.
     - the core-minutes of the whole .ci/run, from its own log, in the README
   * - 25
     - reltol=1e-4 let a DC solution stop up to about 80 uV from the true one. The tc sweep had slope jumps of 20 uV/C at temperatures that moved from run to run, inside trim_step's margin of 37 uV and model_agreement's 67 to 108 uV.
     - serious
     - Every analysis solves at reltol=1e-6, and only the start-up and kick transients keep 1e-4 in their own decks. The tc bench prints the largest distance of a sweep point from the line through its neighbours (okeref/tckink.py, with tests/test_tckink.py).
     - row tc_kink (tc.kink_uv at most 10 uV, every corner and sample); the figures before and after in doc/failures.rst
   * - 26
     - Row banding. The reference rejected 37 dB of avdd at 10 kHz and 21 dB at 100 kHz. The buffer input already carried -47 and -40 dB, because vlog was 0.8 of avdd and the tree coupled it into the taps, and the buffer's output device let avdd through its V_SG above the dominant pole.
     - serious
     - vlog is one mirror unit into rppd strips to avss, and the mirror's gate lines are routed over avdd. The buffer's Miller capacitor feeds the source of a first-stage cascode, so the output device's gate stays referred to avdd. The psrr bench prints inp beside vout from one sweep.
     - rows psrr_10k and psrr_100k (at least 40 dB, every corner), figures inp_10k_db and inp_100k_db of the psrr bench
   * - 27
     - The 1 ms ramp at ss, 85 C, 3.0 V with wcs passives and HBTs stopped with "timestep too small" at a supply near 1.57 V in an m-group HBT of the extracted okeref_cgen, where the loop snaps on in about 0.15 us.
     - serious
     - The start-up transient solves with KLU at reltol=1e-4, which passes the snap. The snap stays in the circuit (doc/failures.rst).
     - row startup_slow_hot (slow_cold moved to 85 C, 1 ms ramp); doc/crossings.rst
   * - 28
     - The tc bench at sf and 3.0 V failed the first point of its sweep at 85 C in gmin, true gmin and source stepping. Solving from zero there fails at about a quarter of the codes at 25 and 85 C, while every code solves from zero at -40 C.
     - serious
     - A temperature sweep that fails at its first point at 85 C runs once more from -40 C, where every code solves from nothing, and the bench prints aid_cold_start. The cause, operating points from nothing at sf that fail at a quarter of the codes in the heat, is not mended, and the crossing at sf, 85 C and 3.6 V stays open.
     - row tc_sf at the corner sf_cold (sf, -40 C, 3.0 V) of signoff/okeref.toml; doc/crossings.rst; signoff/pending
   * - 29
     - A column ADC's sampling kick on vout, a small capacitor emptied between lines and connected once a line, stopped a transient with "timestep too small" in the start-up detector in the cold, and no bench applied a transient load.
     - serious
     - A kick bench with a 2 pF capacitor through an sg13_hv transmission gate at 20 and 50 pF. The detector stays saturated through every kick and the injector off, so the circuit does not fail there. The kick bench stopped in the detector at ff, -40 C and 3.6 V into 50 pF with the default solver and passed with KLU and with a 5 ns step alike, so the solver fails there. The kick transient solves with KLU at reltol=1e-4.
     - row kick_settle (within 0.1% 2 us after each connection, every corner), figure kick.dip_mv
   * - 30
     - CI's cost depended on the host. The clean clone that took 127.3 core-minutes on one host took 291.8 on an Intel Xeon at 2.00 GHz, about 1550 yardsticks, and two cores of that host would have needed about 150 minutes against CI's 120. The trim bench alone took 11.6 minutes a corner there.
     - serious
     - The trim bench steps its codes by continuation with a hold on vlog between codes, the tc bench trims from its reading at code 32 without solving the verify again, the AC and transient decks read I_op from their own analysis's operating point, the AC decks solve with KLU, and both circuit faults aim at rows of one corner. signoff runs on half the host's cores, at least two, and .ci/run prints the host's processor and cores beside its core-seconds. The whole run still costs about 1230 yardsticks against the 700 asked, and signoff/pending lists it.
     - the cost table of the last whole clean-clone run in the README, in core-minutes and yardsticks, with the yardstick's figure and the host
   * - 31
     - The vlog rail fault was caught only by model_agreement, so it reran the model bench at five corners, and the Miller capacitor fault reran fifteen stability sweeps.
     - serious
     - The vlog rail fault fails model_agreement_tt, the model's comparison with the whole circuit at the typical corner, and the Miller capacitor fault fails phase_margin_heavy_load, the stability bench into 50 pF at the typical corner.
     - signoff's faults check on signoff/okeref.toml, and its cost in the README
   * - 32
     - The start-up detector HBT sat in deep saturation while running, with V_CE of 7 mV and V_BC of 0.80 to 0.92 V. Its base took part of the sense current, and every cold transient that stopped, stopped in it.
     - serious
     - The sense current passes an NMOS diode before R_th, two diode HBTs take the current above V_BE/R_th, and the detector HBT copies half of it under an NMOS cascode whose gate sits on sense, so its collector stays at or above its base. The 1 ms ramp solves at reltol 1e-5, where KLU at 1e-4 stopped at the loop's snap at one corner.
     - row startup_detector_vbc (start-up bench, every corner, both ramps); the open crossings retried in doc/crossings.rst
   * - 33
     - The row band runs to 250 kHz, and the rows stopped at 100 kHz, where vout's rejection falls about 35 dB a decade. It is 40.0 dB at 250 kHz at ss, 85 C and 3.0 V with wcs passives.
     - serious
     - The psrr bench prints psrr_250k_db and inp_250k_db from its one sweep.
     - row psrr_250k (at least 40 dB, every corner); doc/crossings.rst at every crossing
   * - 34
     - The specification asks that one circuit fault move a figure of the model. Aiming the vlog rail fault at another row would leave no fault that the model's comparison catches.
     - serious
     - The vlog rail fault stays on the model's comparison with the whole circuit, through a row that runs it at one corner.
     - row model_agreement_tt and the fault vlog_rail_on_bot of signoff/okeref.toml
   * - 35
     - A detector out of saturation leaves its collector at V_BE - 0.3 V, which would hold the injector near threshold at ff and 85 C if it still drove the injector's gate, and a pull-up cut on awake would pass nothing before I_op exists.
     - serious
     - The detector's current reaches the injector's gate through a PMOS and an NMOS mirror that pull start down with about 50 uA of capability, so the release rests on that sink alone and not on the pull-up's current or on start's high level. The pull-up's gate moved from sense to the detector's base. The second source of vlog comes with standby.
     - row startup_supply_half_iop (the supply at which I_op passes half its final value in the 1 ms ramp, at most 2.2 V, every corner); the standby rows once standby is built
   * - 36
     - Standby as first planned leaves sg13_hv gates across the whole supply at fast_hot: the start-up pull-up, xmhold_gate and xmhold at 3.60 V from gate to source, and the mirror's cascodes at about 3.5 V from gate to drain with the gate lines floating near avdd. The hazard watch read gate-source only.
     - serious
     - The pull-up is an rppd resistor through an NMOS cut on awake under an NMOS clamp on vlog. xrhold_sense hangs from vlog, and the hold's pull-down leg sits under a clamp on vlog with a diode floor, so xmhold's gate stays near 0.6 V above avss. A copy of the vlog divider's current holds the mirror's gate lines near 3.2 V at fast_hot, lifted by a plate from avdd while the supply ramps. The output device's drain stays 0.4 V above vout through a PMOS switch and a 2 MOhm pull-up. The watch reads gate-drain beside gate-source in every standby case and both ramps.
     - rows standby_vgs and standby_vgd (standby deck, both sequences, every corner), startup_vgd (both ramps, every corner)
   * - 37
     - A series cut must conduct while running, so it needs a gate that is high while running. A local inverter from avdd puts 3.6 V on its own gates, and shunts alone leave 8.35 uA at fast_hot against the 2 uA row.
     - serious
     - okeref_standby turns stby into sleep and awake at vlog level, and two late phases about 0.7 us behind them. Every series cut is an NMOS on awake under a clamp on vlog, and every shunt an NMOS on sleep. vlog in standby comes from a 3 and 9 MOhm rhigh divider, 0.3 uA at 3.6 V, and the strip joins it only once the start-up detector releases. The output switch is a PMOS whose gate is the hold's missing line, since its source must stay a threshold above vout.
     - row standby_current (standby deck, the ramp with stby high, every corner) and standby_current_entry (entry from the running state); the fault startup_cut_on_sleep
   * - 38
     - The standby bench as planned holds about 625 us a corner at the start-up deck's 50 ns step, 16 to 25 core-minutes over four corners, and as much again for a fault that reruns it.
     - serious
     - The standby deck caps its step at 0.5 us and lets the stby edges and breakpoints force the fine steps, in two runs a corner, and the fault reruns the shorter one alone.
     - the cost of each bench in the README, from the last whole clean-clone run
   * - 39
     - The plan said both buffer hold resistors draw 1.7 uA in standby. Only xrhold_gate draws then, and xrhold_sense draws while running.
     - minor
     - Both are rhigh strips, xrhold_sense of 10 MOhm from vlog and xrhold_gate of 20 MOhm into the hold's floor, which draws about 0.15 uA in standby.
     - row standby_current
   * - 40
     - The standby deck's step of 0.5 to 1 us is the one that failed at the loop's snap in the 1 ms ramp at sf, -40 C and 3.6 V, and each wake repeats the snap.
     - serious
     - Breakpoints every 10 ns for 2 us and every 25 ns for 10 us after each wake, and every 25 ns for 5 us after each entry. 50 ns after the wakes alone stopped at an entry at sf_cold, and 25 ns stopped at the wake after the 2 us pulse.
     - the standby rows at every corner; the crossings in doc/crossings.rst
   * - 41
     - The start-up bench runs code 32 into 20 pF alone. At slow_cold, code 31 into 5 pF overshoots past 5%.
     - serious
     - Start-up figures are stated at code 32 and 20 pF. The overshoot is not mended.
     - no row
