# Okeref

Okeref is a 1.000 V reference macro for the column ADCs of an image sensor on IHP SG13G2. It runs from 3.0 to 3.6 V over -40 to 85 C, is trimmed once, at 27 C and 3.3 V, through six static code pins, and has a standby mode on its stby pin for the sensor's idle frames.

The reference is current-mode. A compensated npn13G2 current generator makes a current I_op of about 20 uA whose drift cancels that of the rppd unit, a cascoded PMOS mirror copies it into a string of identical rppd units (R_ref), a 64:1 tree of transmission gates picks one tap of the string, and a two-stage Miller buffer with cascode compensation drives the output through a compensator diode that cancels the drift of the diode under R_ref. The level is a ratio of resistors times a compensated base-emitter voltage, and the buffer adds no gain, so its offset and noise reach the output once.

```
 avdd ──┬───────────────┬──────────────┬───────────────┬──────────────┬─────────────┬────────────
    [startup]──►iop──[mirror, cascoded and degenerated PMOS, units of 10 uA, gate lines over avdd]
        │ sense         │ 2 units     │ 6 units       │ 2 units      │ 2 units     │ 1 unit     1 + 1 unit
        └───────────  [cgen]       node k          tap63 ┐         fb            vlog        [bias] [buffer]
                      m-group      Q_D, R'/R''     ladder│ 64 taps  Q_C (comp)    9 strips
                      R_ks, cascode                R_main│                        to the foot cut
                                                   Q_S   │
                                    trim0..trim5 ──►[tree on vlog]──►[filter]──►[buffer]──► vout
                                                                                  ▲   │
                                                                            fb ───┘   Q_C
 stby ──►[standby]──► sleep, awake, their late phases at vlog level, to the mirror, bias, start-up and buffer
          vlog's own source in standby, the strip's foot cut, the hold of the mirror's gate lines
```

## Supply rejection across the row band

A column ADC turns anything that moves the reference once a row into row banding, and the supply carries the ADCs' own switching at the line rate, 10 to 250 kHz. Two paths used to carry avdd to vout in that band, and the design now closes both.

The tree's rail vlog feeds its level inputs and holds its PMOS wells. It is one more 10 uA unit of the mirror into nine rppd strips of 25 kOhm with a 1 pF cap_cmim on it, so it sits near 2.2 V at every corner, at least 0.33 V above tap63, and the unit's cascode holds avdd off it. The strips and the capacitor return on the tree's own port rail_return, which the standby block's foot cut joins to avss once the loop runs. Without I_op, in standby or early in a ramp, a 3 and 9 MOhm divider of rhigh holds vlog at three quarters of avdd. The mirror's gate line and cascode gate line run over an avdd plate, so they follow avdd and every copy of I_op stays steady in the band. Their wire loads go to avdd for that reason, and the mirror's layout must keep the plate.

The buffer's Miller capacitor feeds the source of an NMOS cascode over the output-side input device. The output device's gate then sees only the mirror load and its own source, both on avdd, and its V_SG stays steady when avdd moves. A 16 kOhm and 6.1 pF branch from that gate to avdd damps the inner loop through the capacitor and the cascode, which rang near 7 MHz after a sampling kick without it.

| Supply rejection (psrr bench, extracted core) | 1 kHz | 10 kHz | 100 kHz | 250 kHz |
|---|---|---|---|---|
| rejection at vout, worst of five corners | 80.1 dB | 60.9 dB | 51.3 dB | 41.5 dB |
| ripple at the buffer input inp, worst of five corners | -81.7 dB | -62.9 dB | -51.8 dB | -52.4 dB |
| rejection at vout before this design, tt | 57.0 dB | 37.3 dB | 20.9 dB | not taken |
| ripple at inp before this design, tt | -66.4 dB | -46.9 dB | -40.1 dB | not taken |

The figures come from the last whole CI run, and the two rows before this design from the psrr bench at tt on the circuit with vlog at 0.8 of avdd and the Miller capacitor on the output device's gate. The psrr bench prints inp beside vout from its one sweep, and the rows psrr_10k, psrr_100k and psrr_250k hold vout to at least 40 dB at every corner up to the top of the row band. Above 100 kHz the rejection at vout falls about 35 dB a decade while inp stays near -52 to -55 dB, so the buffer's loop sets it there. The standby circuits took 1.5 to 3 dB off the worst figures from 1 to 100 kHz and nothing at 250 kHz. A 9 MOhm standby source for vlog in place of the 3 MOhm one gave back about 1.4 dB at 1 and 10 kHz at slow_cold in a scratch run and cost 0.2 dB at 250 kHz, so it is not taken. It is least at slow_cold (41.5 dB), and at the crossing ss, 85 C, 3.0 V with wcs passives it is 40.04 dB (doc/crossings.rst).

The kick bench stands for the column ADCs' sampling. A 2 pF capacitor, emptied to avss between lines, connects to vout through an sg13_hv transmission gate for 1 us every 5 us, with 3 ns edges, at 20 and 50 pF. In the last whole CI run (extracted core, the buffer schematic), from the fourth line on, vout is back within 0.00018% (1.8 uV) of its running value 2 us after each connection, against the 0.1% of the row kick_settle, after a dip of 76.0 to 77.0 mV into 20 pF and 35.1 to 35.4 mV into 50 pF.

## Start-up detector

The start-up injects into the mirror's input until a copy of I_op, the sense current, passes V_BE/R_th, and then lets go with no latch. The sense current reaches R_th and two diode-connected npn13G2 through an NMOS diode, so the diodes take the current above V_BE/R_th and no base is driven by a current. The detector npn13G2 copies half of that excess under an NMOS cascode whose gate sits on sense, one V_GS above the detector's base, so its collector stays at or above its base and the detector never saturates. A PMOS and an NMOS mirror turn its current into a pull-down on start, the injector's gate, able to sink about 50 uA, so the release rests on that sink alone and not on the pull-up's current or on start's high level. The pull-up is a 1 MOhm rppd strip from avdd through an NMOS clamp on vlog and an NMOS cut on awake, so it draws nothing in standby and no device of it sees the whole supply. Until the loop runs vlog comes from its divider at three quarters of avdd, so awake opens the cut early in a ramp. In the last whole CI run the detector's collector-base junction stays reversed by 16 to 55 mV while running (row startup_detector_vbc, at most 0.3 V of forward bias), and the loop passes half its current at 1.49 to 1.86 V of supply in the 1 ms ramp (row startup_supply_half_iop, at most 2.2 V). An operating point of the whole circuit at fast_hot, outside CI, put the injector at 12 pA. The macro draws 5.5 to 6.5 uA more than with the saturated detector (model bench, figure idd, at 27 C and 3.3 V against the run before).

## Standby

stby high puts the macro in standby for the sensor's idle frames. okeref_standby clamps the pin to vlog and turns it into sleep, high in standby, and awake, its inverse, both at vlog level, and into their late phases, which follow about 0.7 us behind through an RC of 1 MOhm and 1 pF. Every series cut is an NMOS on awake under an NMOS clamp whose gate is on vlog, so no cut sees the whole supply from gate to drain, and every shunt is an NMOS on sleep.

| Step | Entry (stby rises) | Wake (stby falls) |
|---|---|---|
| at once | missing rises through a PMOS on awake, the buffer's hold pulls xmout's gate to avdd, vout is pulled to avss, the current sinks and the injector are shunted, the start-up's pull-up cut opens | the shunts release, the pull-up cut closes and the injector starts the loop as after a ramp |
| about 0.7 us later | sleep_late pulls vcn to avss, so I_op and every mirror output fall to zero, and awake_late opens the buffer's bias line, which rises towards avdd | vcn and the bias line return, the hold lets go once the bias is there, and vout follows the filter up |

The order matters. A buffer still running as I_op falls follows vout = inp - V_BE(Q_C) up towards inp, since Q_C's current falls with I_op, and the first version drove vout to 1.6 to 1.9 V for 0.2 us at each entry. In standby three currents remain. vlog comes from its divider, 0.3 uA at 3.6 V, since the strip's foot cut follows the start-up detector and opens once the loop has stopped. A quarter of the divider's current, copied into the mirror's input, holds its gate lines about 0.4 V below avdd at fast_hot, where they would float to within 0.15 V of it and put 3.45 V from gate to drain on every cascode whose drain falls to avss. A 2 pF plate from avdd lifts that copy while the supply ramps. The buffer's hold draws about 0.15 uA through a 20 MOhm strip into a diode floor, which keeps xmhold's gate a threshold above avss and within 3.3 V of avdd. The output device's drain sits behind a PMOS switch on missing, and a 2 MOhm pull-up keeps it about 0.4 V above vout whenever the device is off, at a wake or after a ramp, where the first stage holds its gate at avdd while vout starts from avss.

The standby bench (benches/standby.sp) runs two sequences a corner, both from zero supply with a 10 us ramp. Sequence 1 runs, enters standby at 150 us, wakes at 350 us and takes a 2 us standby pulse at 460 us. Sequence 2 holds stby high through the ramp and wakes at 115 us. stby moves with 20 ns edges through 10 kOhm. The step is capped at 0.5 us, with breakpoints every 25 ns for 5 us after each entry and 10 us after each wake and every 10 ns for the first 2 us of a wake, where the loop snaps on. The running value comes from the transient itself, before the entry in sequence 1 and 200 us after the wake in sequence 2. The watch of every HBT's base-emitter voltage and every sg13_hv device's gate-source and gate-drain voltage (benches/hazards.inc) runs through both sequences and both start-up ramps. The planted fault drives the start-up's cut from sleep instead of awake and fails standby_current on sequence 2.

## Results

Every figure below comes from a whole run of `.ci/run` on a clean clone (`signoff run` on the four configurations in signoff/, 35.8 minutes on 8 cores with signoff on four of them), where all four ended in SIGNOFF PASS. Its figures are those of the run before it to the printed digits, since only the benches' way of solving changed. The last whole run, after a change to the documents alone, also ended in SIGNOFF PASS on all four, wrote the same plots byte for byte, and gave the same figures in the level, start-up and gate-drain rows that were compared with these. okeref_cgen, okeref_comp and okeref_rref are drawn, and every bench of the whole reference simulates their extracted netlists (capacitance only), while the mirror, bias, start-up, tree, filter, buffer and standby block stay schematic with estimated wire loads. signoff prints such rows as "met on the schematic", because seven blocks have no layout. The level and tc rows draw 30 fixed-seed mismatch samples at each of tt, slow_cold and fast_hot, and every other row runs at those three corners and at two corners of the project's own, slow_cold_fast_passives (ss transistors with bcs passives, -40 C, 3.0 V) and sf_cold (sf transistors, -40 C, 3.0 V). The model rows compare the fitted Verilog-A model with the whole transistor circuit at each corner.

| Row | Limit | Worst | Where | Range over corners and samples |
|---|---|---|---|---|
| function_tt, trimmed level, nominal devices | 1.000 V +-2 mV | 0.99967 V | tt | |
| function, trimmed level, nominal devices | 1.000 V +-2 mV | 0.99955 V | slow_cold | 0.99955 to 1.0003 V |
| level, every mismatch sample | 1.000 V +-2 mV | 0.99933 V | slow_cold, sample 12 | 0.99933 to 1.0007 V |
| tc, box method after trim, every sample (extracted) | at most 100 ppm/C | 65.5 ppm/C | slow_cold, sample 27 | 3.0 to 65.5 ppm/C |
| tc_nominal, nominal devices (stretch, extracted) | at most 25 ppm/C | 16.8 ppm/C | slow_cold | 4.7 to 16.8 ppm/C |
| noise, 10 Hz to 100 kHz into 20 pF (extracted) | at most 60 uVrms | 37.3 uVrms | fast_hot | 29.0 to 37.3 uVrms |
| psrr at 1 kHz (extracted) | at least 45 dB | 80.1 dB | fast_hot | 80.1 to 81.7 dB |
| phase_margin, 5 to 50 pF | at least 50 deg | 65.2 deg | fast_hot, 50 pF | 65.2 to 86.2 deg |
| startup, 10 us and 1 ms ramps, code 32, 20 pF | within 1% after 50 us | 0.113% | slow_cold, 10 us | 0 to 0.113% |
| supply_current | at most 300 uA | 215.7 uA | tt | |
| trim_step | at most 1.5 mV | 1.462 mV | slow_cold | 1.449 to 1.462 mV |
| trim_down | at least 45 mV | 45.64 mV | fast_hot | 45.64 to 46.06 mV |
| trim_up | at least 45 mV | 45.64 mV | fast_hot | 45.64 to 46.07 mV |
| model_agreement, model against the whole circuit from -40 to 85 C | at most 1 mV | 0.018 mV | slow_cold | 0.016 to 0.018 mV |
| model_yield, 1000 model samples through the trim (stretch) | at least 99% | 100% | every corner | |

The project's own rows add these.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| psrr_10k, supply rejection at 10 kHz (extracted) | at least 40 dB | 60.9 dB | slow_cold | 60.9 to 62.2 dB |
| psrr_100k, supply rejection at 100 kHz (extracted) | at least 40 dB | 51.3 dB | fast_hot | 51.3 to 52.9 dB |
| psrr_250k, supply rejection at 250 kHz (extracted) | at least 40 dB | 41.5 dB | slow_cold | 41.5 to 48.5 dB |
| kick_settle, 2 us after each sampling kick, 20 and 50 pF | within 0.1% | 0.00018% | fast_hot, 50 pF | 0.00004 to 0.00018% |
| tc_kink, largest distance of a sweep point from the line through its neighbours (extracted) | at most 10 uV | 4.89 uV | fast_hot, sample 15 | 4.53 to 4.89 uV |
| tc_sf, box method at sf transistors and 3.0 V, nominal devices | at most 100 ppm/C | 4.7 ppm/C | sf_cold | |
| startup_slow_hot, 1 ms ramp at ss, 85 C, 3.0 V, wcs | within 1% after 50 us | 0.0002% | slow_cold at 85 C | |
| startup_fast_cold, 1 ms ramp at ff, -40 C, 3.6 V, bcs | within 1% after 50 us | 0.00006% | fast_hot at -40 C | |
| startup_sf_cold_high, 1 ms ramp at sf, -40 C, 3.6 V | within 1% after 50 us | 0.00013% | sf_cold at 3.6 V | |
| startup_detector_vbc, the detector's forward V_BC while running, both ramps | at most 0.3 V | -0.016 V | fast_hot | -0.055 to -0.016 V |
| startup_supply_half_iop, supply at half I_op in the 1 ms ramp | at most 2.2 V | 1.82 V | slow_cold_fast_passives | 1.35 to 1.82 V |
| model_agreement_tt, the model's comparison at the typical corner | at most 1 mV | 0.017 mV | tt | |
| phase_margin_heavy_load, buffer loop into 50 pF at the typical corner | at least 50 deg | 69.6 deg | tt | |
| model_noise, model's integrated noise against the whole circuit's | within 10% | 1.71% | slow_cold_fast_passives | 1.25 to 1.71% |
| model_impedance, model's impedance at 1 kHz and 100 kHz against the whole circuit's | within 20% | 1.97% | fast_hot | 1.58 to 1.97% |
| level_untrimmed_sigma, output at code 32 before trim, 30 samples | at most 15 mV | 7.41 mV | slow_cold | 7.33 to 7.41 mV |
| standby_current, 100 us into standby after a ramp with stby high | at most 2 uA | 1.49 uA | fast_hot | 0.56 to 1.49 uA |
| standby_current_entry, 100 us after entry from the running state | at most 2 uA | 1.49 uA | fast_hot | 0.42 to 1.49 uA |
| standby_outputs, vout over the last 50 us of standby | at most 50 mV | 0.52 mV | slow_cold_fast_passives, sequence 2 | |
| wake_settle, 100 us after each wake | within 0.1% | 0.0001% | slow_cold, sequence 2 | 0 to 0.0001% |
| wake_peak, within 100 us of each wake, above the running value | at most 1% | 0.00009% | tt, sequence 1 | -0.0001 to 0.00009% |
| iop_wake, I_op 100 us after each wake | 20 uA +-20% | 18.3 uA | slow_cold | 18.3 to 21.7 uA |
| standby_vbe, most negative V_BE through both sequences | at least -0.8 V | -0.018 V | slow_cold | |
| standby_vgs, largest sg13_hv V_GS through both sequences | at most 3.3 V | 3.14 V | fast_hot | 2.77 to 3.14 V |
| standby_vgd, largest sg13_hv V_GD through both sequences | at most 3.3 V | 3.295 V | tt, sequence 2 | 2.93 to 3.295 V |
| startup_vgd, largest sg13_hv V_GD during both ramps | at most 3.3 V | 3.22 V | fast_hot, 10 us | 2.16 to 3.22 V |
| model_standby, the model's idle current at 3.3 V against the whole circuit's | within 20% | 0.56% | slow_cold | 0.10 to 0.56% |

The model's own sigma of the untrimmed level, from its 1000 samples, is 7.04 to 7.08 mV at the five corners, against the transistors' 7.33 to 7.41 mV over the 30 samples of the level row. That row read 7.08 to 7.14 mV before standby. The new devices of the mirror, start-up and buffer come before okeref_rref, okeref_comp, the tree and the buffer's pair in the netlist, so each sample's mismatch draw of those blocks changed, and the tc row's worst sample moved with it from 59.8 to 65.5 ppm/C. The other project rows hold I_op within 20 uA +-20% wherever a figure is taken (17.8 to 21.8 uA seen), so no figure comes from the zero or the unstable equilibrium of the self-biased loop. At code 32 into 20 pF the output never rises more than 5% above its final value during either ramp (worst 0.058% above, slow_cold, 1 ms). Codes with more trim pins high than code 32 start later in the 10 us ramp at slow_cold, so they settle less far by 50 us, and at code 31 into 5 pF the output overshoots by more than the 5% of the row startup_peak, which fails. Every HBT's base-emitter voltage stays above -0.8 V (worst -0.018 V) and every sg13_hv gate-source voltage below 3.3 V (worst 3.14 V in standby at fast_hot), and the trim bench proves that every code lands on its own tap. The largest gate-drain voltage, watched since standby, is 3.295 V at tt in the ramp with stby high, 5 mV under its limit, and it passes 3.3 V at five crossings at 3.6 V (doc/crossings.rst, signoff/pending). The level, tc and model benches start every operating point and temperature sweep of the whole circuit from a held start (benches/held.inc, doc/failures.rst). Eight nodes of the loop, the buffer and vlog are tied through 10 Ohm to their running levels at tt, and a DC sweep drops the ties over eleven decades, so its last point, where no tie carries current, is the circuit's own. The benches print the aid each point needed. In that run every held start converged, so no point fell back on a start from nothing, no retry at another gmin factor was needed and no sweep ran from the cold end (aid_held, aid_unheld, aid_retry, aid_cold_start). No other analysis is repeated.

Every DC analysis solves at reltol 1e-6 with dynamic gmin stepping by a factor of 3, the kick transient, the standby sequences and the 10 us ramp at 1e-4 with KLU, and the 1 ms ramp at 1e-5 with KLU, where 1e-4 stopped at the loop's snap at one corner (doc/failures.rst). tc_kink shows what that buys. At 1e-4 the temperature sweep carried steps of about 50 uV between neighbouring points, whose place moved from run to run, and at 1e-6 the largest distance is the curve's own curvature near 85 C, below 5 uV.

doc/datasheet.md gives the macro's characteristics for integration, with the curves of that run.

## Drawn cells

Each drawn cell has a configuration of kind analog with its locked limits, which runs the kit's DRC deck, Magic's extraction and Netgen's match against the schematic, and one row on the block alone. All three passed in the same run (SIGNOFF PASS). The block rows simulate Magic's netlist as it is, with self-heating on.

| Cell | Area (lvs figure) | Layout | Block row | Worst |
|---|---|---|---|---|
| okeref_cgen | 9663 um2 (90 x 107 um) | 9 x 9 HBT array with Q_D's 8 around a centre dummy and the m-group's 40 around them, 30 x 9 rppd array with a dummy ring, I_op cascode among dummy NMOS | cgen_tc, at most 100 ppm/C, 30 samples | 62.1 ppm/C (slow_cold, sample 27) |
| okeref_comp | 1835 um2 (74 x 25 um) | one row A B B A A B B A of Q_S and Q_C between dummies, dummy rows above and below, the clamp beside it | comp_tc, at most 100 ppm/C, 30 samples | 19.9 ppm/C (fast_hot, sample 5) |
| okeref_rref | 6549 um2 (61 x 107 um) | 20 x 26 array of the 2 x 2 um unit, R_main around three bands of ladder segments, a dummy ring, every tap on Metal2 at the east edge | rref_step, at most 1.5 mV | 1.4631 mV (every corner) |

Each layout script checks what a capacitance-only extraction can't show and writes it beside the GDS in build/gds/CELL.json. It counts the units of every chain on its own drawn nets and stops unless the counts equal the schematic's, and tests/test_layout.py holds every chain's links under 0.1% of the chain and every matched set to one centroid with a neighbour on all four sides of each active device. layout/rules.py measures LU.b and the wide-metal spacing rules on the three cells (no violation), counting only contacted p+ on avss as a tie, and tests/test_rules.py shows it on small layouts that break and keep each rule. doc/okeref_cgen.png, doc/okeref_comp.png and doc/okeref_rref.png are written from the GDS by `make pictures`.

| Chain | Units | Links | Share of the chain |
|---|---|---|---|
| R' (okeref_cgen) | 24 + 4 in parallel | 3.61 Ohm | 0.051% |
| R'' (okeref_cgen) | 126 | 10.72 Ohm | 0.029% |
| R_ks (okeref_cgen) | 34 | 6.41 Ohm | 0.064% |
| R_main (okeref_rref) | 163 | 24.07 Ohm | 0.050% |
| ladder (okeref_rref) | 63 x 4 | 3.30 Ohm | 0.071% |

Q_D and the m-group, R', R'' and R_ks, and Q_S and Q_C each share one centroid exactly. R_main's centroid lies 0.64 um from the ladder's, which no ratio needs. The whole-reference benches simulate okeref_cgen and okeref_comp from Magic's netlist with the schematic's selft=0 added to every npn13G2 (`make extracted`, layout/selfheating.py), because the HBT thermal nodes stalled the operating points (doc/failures.rst).

Four planted faults were caught in that run. A Miller capacitor a tenth of its size in the buffer fails phase_margin_heavy_load, the stability bench into 50 pF at tt (25.3 deg), the vlog rail's strip returned to bot instead of its foot cut to avss fails model_agreement_tt, the model's comparison with the whole circuit at tt (12.73 mV), the start-up's cut driven from sleep instead of awake fails standby_current on the ramp with stby high at every corner (3.64 to 5.51 uA), and one R_main unit strapped across in layout/rref.py stops that script's count, which LVS can't see. Each circuit fault reruns one run of its bench at a corner, five for the standby fault.

## Crossings

The shortest benches of the buffer and the tree (psrr, stability, both start-up ramps, trim, kick) and tc ran once outside CI at the crossings of the specification's ranges, from benches/crossings.toml, on the circuit of the last whole CI run. doc/crossings.rst gives the table with the command of each line. Earlier failing cases were mended and kept in signoff/okeref.toml, as the corners slow_cold_fast_passives and sf_cold and the rows startup_fast_cold, startup_slow_hot, startup_sf_cold_high and tc_sf. psrr_250k holds at every crossing that solves, least at ss, 85 C and 3.0 V with wcs passives (40.04 dB). One crossing fails and stays open on signoff/pending. At sf, 85 C and 3.6 V the operating point from nothing of the psrr and stability decks fails at reltol 1e-6, so they give no figure there, while the trim bench, the temperature sweep and both ramps solve. The 1 ms ramp at sf, -40 C and 3.6 V, open before, passes with the detector out of saturation.

## Model

models/okeref.va is a Verilog-A model of the whole macro for chip-level decks, one module `okeref` with the macro's pins in the macro's order, avdd avss trim0..trim5 stby vout. With t = T - 27 C and c the code read from the trim pins against half the supply, it gives V_out = V_N(t) (1 + gain_shift + slope_shift t) (n_0 + c) / (n_0 + 32) (1 + s_dd (V_DD - 3.3 V)) + V_off(t) + offset_shift, where V_N(t) = vn_0 + vn_1 t + vn_2 t^2 + vn_3 t^3 and V_off(t) = voff_0 + voff_1 t + voff_2 t^2. The level drives vout through r_out in series with l_out, and r_high across l_out stands for the output device's own resistance above the buffer loop's bandwidth, which damps a capacitive load as the transistors do. A noise source filtered by one pole sits in series with the level, ahead of the output impedance. The supply draws idd, and the output falls smoothly to zero below vdd_on. A state between 1, running, and 0, in standby, follows stby with the time constant tau_fall on entry and tau_rise on a wake, scales the level and moves the supply current between idd and the standby current i_standby (1 + s_standby (V_DD - 3.3 V)). The model is continuous-time only, so OpenVAF compiles it correctly and ngspice runs it in DC, AC, noise and transient analyses.

| Parameters | Units | Meaning |
|---|---|---|
| vn_0, vn_1, vn_2, vn_3 | V, V/K, V/K^2, V/K^3 | level at code 32 less V_off, V_N(t) |
| voff_0, voff_1, voff_2 | V, V/K, V/K^2 | V_BE(Q_S) - V_BE(Q_C) and the buffer's offset, V_off(t) |
| n_0 | segments | R_main in ladder segments |
| s_dd | 1/V | line sensitivity about 3.3 V |
| r_out, l_out, r_high | Ohm, H, Ohm | output impedance, r_out in series with l_out, r_high across l_out |
| noise_white, noise_flicker, noise_pole | V/sqrt(Hz), V/sqrt(Hz) at 1 Hz, Hz | noise densities and the pole they pass through |
| idd, vdd_on | A, V | supply current, and the supply at which the output reaches half its level |
| i_standby, s_standby | A, 1/V | current in standby at 3.3 V and its slope with the supply |
| tau_fall, tau_rise | s | time constants of the output's fall on entry into standby and its rise on a wake |
| gain_shift, slope_shift, offset_shift | 1, 1/K, V | mismatch draws of gain, slope and offset, instance parameters |
| bit_width | V | width of each trim pin's and the stby pin's threshold |

No fitted values are committed. The model bench (benches/model.py, bench model of signoff/okeref.toml) fits them at each corner from block runs through signoff's header and netlist, writes them as a `.model okeref_fit` card in its run folder, and compiles the model there with OpenVAF. A chip-level deck compiles the model with `openvaf models/okeref.va -o build/okeref.osdi`, loads it from a .control block ahead of the circuit holding `pre_osdi build/okeref.osdi`, includes such a card, and places it as `N1 avdd 0 t0 t1 t2 t3 t4 t5 stby vout okeref_fit`. The command `osdi` in the same place runs only after the circuit is parsed and leaves the model unknown. tests/test_model.py holds the compiled model to these equations.

| Block run | What it gives |
|---|---|
| core (generator, mirror, bias, start-up, R_ref, compensator) with vout held at 1.0 V, -40 to 85 C in 5 C steps at 3.0, 3.3 and 3.6 V | V_N(t) from tap32 less bot, s_dd, V_BE(Q_S) - V_BE(Q_C) |
| the same core at 27 C and 3.3 V | all 64 taps, n_0 by a straight-line fit and its largest residual |
| the core with each device group moved by one sigma, at 85 C and -40 C | the group's change of the level at 27 C and of its slope |
| buffer with its compensator diode, fed by the core's I_op, with the core's tap32 at its input | its offset against temperature and supply, r_out, l_out and r_high from 10 Hz to 1 MHz, and its four input and load devices' effect |
| whole circuit at code 32 into 20 pF | .noise from 10 Hz to 100 kHz for the noise parameters, and the impedance at 1 kHz and 100 kHz |
| whole circuit in standby transients at 3.0, 3.3 and 3.6 V, since the standby state involves every block | the standby current as a line in the supply from 3.0 and 3.6 V, and tau_fall and tau_rise from the entry and the wake at 3.3 V |

The bench then runs the whole circuit with the extracted core at codes 0, the production trim's code and 63, at 3.0, 3.3 and 3.6 V, from -40 to 85 C in 5 C steps, and the model at the same points. model.error_mv is the largest difference of all of them, held to 1 mV by model_agreement. Its own rows hold the model's integrated noise within 10% of the whole circuit's .noise (model_noise) and its impedance at 1 kHz and 100 kHz within 20% of the whole circuit's (model_impedance). The model's standby current at 3.3 V, which the fit never saw, lies within 20% of the whole circuit's transient (model_standby).

For model_yield the groups are Q_D, the m-group, Q_S, Q_C, R', R'', R_ks, R_main, the ladder, the degeneration strips and the main devices of each mirror branch, and the buffer's input, feedback, load and mirror devices. Each is moved by one sigma of its group's sum from the kit's mismatch figures (10% of area for each npn13G2 instance, r3_cmc's sheet, width and length figures for each rppd, PSP's threshold figure for each MOS), after Table 1 of the paper "Sensitivity of the output voltage of a bandgap voltage reference to its element parameters" (in Russian). 1000 seeded draws of these effects become the model's gain_shift, slope_shift and offset_shift. The code-to-level map is the model's n_0 from the transistor taps with V_off, not the trim formula's 652 with no offset. Each sample goes through the production trim (okeref.trim) at 27 C and 3.3 V with a reading error of 0.3 mV at one sigma on each of its two readings, which stands for a tester's DC meter. model.yield_pct is the share that the procedure accepts whose output then lies within 1.000 V +-2 mV. The bench prints the model's sigma of the untrimmed level next to each group's share, and the row level_untrimmed_sigma gives the transistors' sigma over the 30 samples of the level row.

The second planted circuit fault returns the foot of the vlog rail's strips to bot, the foot of the ladder, instead of avss (tests/faults/vlog_rail_on_bot.patch, applied to cells/okeref.spice). The rail's 10 uA then flows through Q_S and lifts every tap by about 10.7 mV, which no block run sees and the trim takes out, so only the comparison with the whole circuit catches it.

## Ports

| Pin | Direction | Level |
|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V |
| trim0..trim5 | input, static | CMOS at avdd levels, trim0 is the LSB, code 63 gives the highest output |
| stby | input, static between frames | CMOS at avdd levels, high for standby, may change at any time, during the supply ramp too |
| vout | output | 1.000 V after trim, load 5 to 50 pF, no DC load, within 50 mV of avss in standby |

The blocks follow the plan with these changes of port. The mirror biases its own cascodes from a resistor in its input branch, so it has no vcp port and okeref_bias only makes the NMOS cascode gate. The injector pulls on the mirror input iop, which is also the mirror's gate line, so the mirror has no separate inj port. The mirror and R_ref carry avss for the rppd substrate terminal, and the mirror has more ports: sense, that feeds the start-up detector, vlog, the unit that feeds the tree's rail, and hold, the bias of its gate-line hold in standby. The tree takes vlog from the mirror and returns the rail's strips on rail_return, and it has no avdd port. okeref_standby holds vlog's own source and the strip's foot cut but not the strips, which stay in the tree, and it sends two late phases beside sleep and awake. The start-up takes sleep, awake and vlog and gives running, the detector's release, which closes the strip's foot cut. okeref_bias takes the late phase of sleep, and the buffer takes awake_late for its bias line's cut.

| Cell | Ports | Netlist |
|---|---|---|
| okeref | avdd avss trim0..trim5 stby vout | hand-written, wiring only |
| okeref_cgen | k iop vcn avss | generated by cells/cgen.py, drawn by layout/cgen.py |
| okeref_mirror | avdd avss iop k rtop comp bias buf sense vlog sleep hold | hand-written |
| okeref_bias | vcn sleep avss | hand-written |
| okeref_startup | avdd avss sense inj sleep awake vlog running | hand-written |
| okeref_rref | tap0..tap63 bot avss | generated by cells/rref.py, drawn by layout/rref.py |
| okeref_comp | bot fb vout avss | hand-written, drawn by layout/comp.py |
| okeref_tree | tap0..tap63 trim0..trim5 sel vlog rail_return avss | generated by cells/tree.py |
| okeref_filter | sel inp avss | hand-written |
| okeref_buffer | inp fb vout bias sleep awake awake_late vlog avdd avss | hand-written |
| okeref_standby | stby vlog sleep awake sleep_late awake_late rail_foot rail_return running hold avdd avss | hand-written |

## Trim

The production procedure (okeref/trim.py) measures the output at code 32, computes c = round((652 + 32) (1.000 - V_off) / (V_32 - V_off) - 652), applies it and measures again. It refuses a missing, garbled or out-of-range reading and never returns a code outside 0 to 63. The level and tc benches run that same code against ngspice, one process per run so that the mismatch draw stays fixed between the two readings.

A tester runs it at the insertion in two calls of `python3 -m okeref.trim` and applies the code between them. A reading is a voltage given as the argument, with or without a trailing V, or `-` to take it from standard input, such as a meter's `+1.01000000E+00`. Each call prints `name = value` lines on standard output.

| Call | Prints |
|---|---|
| `python3 -m okeref.trim code V_32 [--offset V_off]` | `code = c`, then `trim0 = b` to `trim5 = b` with trim0 the LSB, 1 for avdd and 0 for avss |
| `python3 -m okeref.trim verify c V` | `code = c`, `vout = V`, and `result = pass` or `result = fail` against 1.000 V +-2 mV |

V_off defaults to 0, as in the benches. With it, a reading at code 32 above 0.95598 V and up to 1.04988 V gives a code from 63 down to 0.

| Exit | Meaning |
|---|---|
| 0 | the code is printed, or the part passes |
| 3 | refused, for a missing, garbled or out-of-reach reading, an unusable offset, or a code outside 0 to 63, with nothing on standard output |
| 4 | the part fails the verify |

Exits 3 and 4 each print one line on standard error. Python keeps 1 for a crash and 2 for a malformed command line, so neither reads as a result.

## Set-up

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) with its KLayout PCells, KLayout, Magic and Netgen, Python 3 with pytest and the klayout module, GNU make, and `signoff`, the project's sign-off tool, which is required. It runs every bench at the corners, draws the mismatch samples, runs DRC, LVS and extraction on the drawn cells and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the last whole run all four configurations ended in SIGNOFF PASS. signoff/pending holds no failing row of signoff, only the parts not built yet (the 0.6 V output, the layout of the other blocks), the open crossings, the crossings not yet run again on the standby circuits and CI's cost above its budget, and CI prints it.

```
make            # the drawn cells, their extracted netlists, then the trimmed level at tt with nominal devices
make layout     # build/gds/CELL.gds and CELL.json of the three drawn cells
make extracted  # Magic's netlists of the drawn cells with HBTs, with selft=0
make pictures   # doc/CELL.png from the GDS
make plots      # doc/plot_*.png from the run folders of the last signoff run of signoff/okeref.toml
make test       # layout, extraction, pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the tests use (matplotlib too, for the plots), runs `make` once as a new user would, calls `make test`, and prints its wall time and the processor time of everything it ran, the package installs included, with the host's processor and core count. `make` alone took about 25 s on an idle machine, 12 s for the layouts and their extraction and 11 s for the level.

CI's cost is counted in yardsticks, its core-seconds divided by the CPU seconds of a fixed SG13G2 workload (the yardstick, the least of three runs of a deck of inverters, an npn13G2 mirror and an rppd string) on the same host, idle, because hosts differ in speed by more than two to one. The last whole run on a clean clone took 80.1 minutes on an 8-core AMD EPYC host and 292.4 core-minutes (17544 core-seconds) by its own line, with signoff on four cores at a time and nothing else running. The yardstick read 8.60 to 10.22 s on that host right after it, and the least is taken, so the run cost about 2040 yardsticks. The run before it, of the same circuit, took 35.8 minutes and 126.0 core-minutes (7562 core-seconds) on a host whose yardstick read 5.00 and 5.21 s, about 1512 yardsticks, so the count still moves by about a third from host to host. The run before the held start cost 161.4 core-minutes, about 1777 yardsticks at 5.45 s, and the run before standby 80.3 core-minutes, about 1230 yardsticks at 3.91 s. The plan asks for at most 1000 yardsticks with the modes, which both runs miss, so signoff/pending lists it. In the run of 1512 yardsticks the benches of signoff/okeref.toml took, in core-minutes of run time summed over their runs from the times of each run folder's files, and in yardsticks at 5.00 s:

| Bench | Runs | Core-minutes | Yardsticks |
|---|---|---|---|
| tc | 95 | 25.9 | 311 |
| start-up | 14 | 14.6 | 175 |
| level | 95 | 14.5 | 174 |
| standby | 10 | 13.7 | 164 |
| model | 5 | 12.5 | 150 |
| model_standby | 5 | 8.7 | 105 |
| kick | 10 | 7.3 | 88 |
| stability | 15 | 5.0 | 60 |
| noise | 5 | 3.6 | 43 |
| trim | 5, of 64 codes each | 3.2 | 38 |
| psrr | 5 | 0.9 | 11 |
| the three circuit faults | 7 | 10.2 | 123 |

An operating point of the whole circuit from nothing takes about 2000 Newton iterations of gmin stepping, about 5 s alone, whatever the gmin factor (doc/failures.rst), and the held start takes about 500 to 800. Alone at tt a level run took 4.4 s against 14.2 s before it and a tc run 6.8 s against 12.8 s, with every figure the same, and the model bench's whole-circuit runs now sweep each supply on its own from a held start, since a nested sweep starts each outer step from nothing. The tc bench's 25 temperature steps cost about 0.1 s each for the models' temperature update, and its sweep starts one step above 85 C with ties that follow the temperature. The transient and AC decks still solve their running points from nothing, and the standby bench's two sequences, the start-up ramps and the standby fault's five runs of the shorter sequence now cost about as much as the level and tc benches together. The trim bench steps its codes by continuation with a hold on vlog between codes. Each circuit fault reruns one run of its bench at one corner, five for the standby fault. The AC and transient decks read I_op from their own analysis's operating point, the AC and transient decks solve with KLU, and the noise deck without it, since KLU breaks .noise. signoff runs every ngspice run on one thread through its own start-up file, and on half the host's cores, at least two (Makefile), since eight runs side by side took about a fifth more processor time each than two did.

## Documents

doc/datasheet.md is the macro's datasheet, with its pins, operating conditions, characteristics, curves, trim procedure and area. doc/design_review.rst keeps the review's findings with the run that covers each, doc/failures.rst keeps every design failure met so far with its cause and fix, and doc/crossings.rst the runs at the crossings of the specification's ranges. The plots doc/plot_*.png were written by doc/plots.py (`make plots`) from the run folders of the last whole CI run, and doc/area.py prints the area estimate of the blocks that stay schematic.
