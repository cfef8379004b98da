# Okeref datasheet

Okeref is a 1.000 V voltage reference macro for the column ADCs of an image sensor on IHP SG13G2. A compensated npn13G2 current generator makes a current of about 20 uA whose drift cancels that of the rppd resistor, a cascoded PMOS mirror copies it into a string of identical rppd units, a 64:1 tree of transmission gates picks one tap of that string, and a two-stage Miller buffer with cascode compensation drives the output through a compensator diode. The tree's internal rail and the buffer's output stage are referred so that supply ripple at the ADCs' line rate, 10 to 250 kHz, stays off the output. The level is a ratio of resistors times a compensated base-emitter voltage. It is trimmed once, at 27 C and 3.3 V, through six static code pins, needs no clock and no reference of its own, and has a standby mode on its stby pin for the sensor's idle frames.

Every figure below comes from one run of `.ci/run` on a clean clone of the project (`signoff run signoff/okeref.toml`, the run that wrote the plots in this folder). Each whole-circuit bench simulates the drawn core (okeref_cgen, okeref_comp, okeref_rref) from its extracted netlist, capacitance only, and the mirror, bias, start-up, tree, filter and buffer from their schematics with estimated wire loads. The column Source says which bench and row made each figure. Nominal devices run at tt, slow_cold (ss, -40 C, 3.0 V, wcs passives and HBTs), fast_hot (ff, 85 C, 3.6 V, bcs), slow_cold_fast_passives (ss, -40 C, 3.0 V, bcs) and sf_cold (sf, -40 C, 3.0 V), and 30 fixed-seed mismatch samples run at each of the first three where the row says so.

## Pins

| Pin | Direction | Level |
|---|---|---|
| avdd | supply | 3.0 to 3.6 V |
| avss | ground | 0 V |
| trim0..trim5 | input, static | avss or avdd, trim0 the LSB, code 63 gives the highest output |
| stby | input, static between frames | avss to run, avdd for standby, may change at any time, during the supply ramp too |
| vout | output | 1.000 V after trim, within 50 mV of avss in standby |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| supply avdd | 3.0 | 3.6 | V |
| temperature | -40 | 85 | C |
| load capacitance on vout | 5 | 50 | pF |
| DC load current on vout | | 0 | uA |

The trim pins are static. Tie each to avss or avdd, or drive it from a register held at those levels. The trim code stays applied through standby. The specification gives vout no DC load and no bench applies one, so vout goes to the gates or the sampling capacitors of the column ADCs.

## Electrical characteristics

Typical is tt with nominal devices at 27 C and 3.3 V unless a condition says otherwise. Min and max run over the five corners and, where stated, the 30 samples at each of tt, slow_cold and fast_hot.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| output after trim | 27 C, 3.3 V, every sample | 0.99933 | 0.99967 | 1.0007 | V | level, rows function_tt, function, level |
| output before trim, sigma | code 32, 27 C, 3.3 V, 30 samples a corner | 7.33 | | 7.41 | mV | level, row level_untrimmed_sigma |
| temperature coefficient | box method, -40 to 85 C after trim, every sample | 3.0 | | 65.5 | ppm/C | tc, row tc |
| temperature coefficient | nominal devices | 4.7 | 4.7 | 16.8 | ppm/C | tc, rows tc_nominal, tc_sf |
| output noise | 10 Hz to 100 kHz into 20 pF, code 32 | 29.0 | 33.6 | 37.3 | uVrms | noise, row noise |
| supply rejection | 1 kHz | 80.1 | 81.1 | 81.7 | dB | psrr, row psrr |
| supply rejection | 10 kHz | 60.9 | 61.7 | 62.2 | dB | psrr, row psrr_10k |
| supply rejection | 100 kHz | 51.3 | 52.8 | 52.9 | dB | psrr, row psrr_100k |
| supply rejection | 250 kHz | 41.5 | 46.1 | 48.5 | dB | psrr, row psrr_250k |
| buffer phase margin | 5, 20 and 50 pF | 65.2 | 79.0 at 20 pF | 86.2 | deg | stability, row phase_margin |
| settling after a sampling kick | 2 pF connected once every 5 us, 20 and 50 pF, 2 us after each connection | | 0.00005 | 0.00018 | % | kick, row kick_settle |
| dip at a sampling kick | 2 pF into 20 pF | 76.0 | 77.0 | 77.0 | mV | kick, figure dip_mv |
| dip at a sampling kick | 2 pF into 50 pF | 35.1 | 35.4 | 35.4 | mV | kick, figure dip_mv |
| settling after power-up | 50 us after a 10 us or 1 ms ramp from 0 V, code 32, 20 pF | | 0.009 | 0.113 | % of final | startup, row startup |
| supply at which I_op passes half its final value | 1 ms ramp from 0 V | 1.35 | 1.58 | 1.82 | V | startup, row startup_supply_half_iop |
| overshoot at power-up | during and after either ramp, code 32, 20 pF | | | 0.058 | % of final | startup, row startup_peak |
| supply current | after start-up, tt only | | 215.7 | | uA | startup, row supply_current |
| supply current | 27 C, 3.3 V, each corner's process | 199.3 | 215.7 | 235.9 | uA | model, figure idd |
| supply current in standby | 100 us into standby after a ramp with stby high, avdd and the pins together | 0.56 | 0.82 | 1.49 | uA | standby, row standby_current |
| supply current in standby | 100 us after entry from the running state | 0.42 | 0.82 | 1.49 | uA | standby, row standby_current_entry |
| vout in standby | last 50 us of standby | | 0.1 | 0.52 | mV | standby, row standby_outputs |
| vout after a wake | 100 us after stby falls, distance from the running value | | | 0.0001 | % | standby, row wake_settle |
| vout overshoot at a wake | within 100 us of stby falling | | | 0.00009 | % | standby, row wake_peak |
| vout fall on entry, time constant | from stby rising, each corner at 3.3 V | 0.027 | 0.034 | 0.041 | us | model_standby, figure tau_fall_us |
| vout rise on a wake, time constant | from stby falling, each corner at 3.3 V | 8.8 | 12.8 | 14.9 | us | model_standby, figure tau_rise_us |
| trim step | adjacent codes | 1.449 | 1.455 | 1.462 | mV | trim, row trim_step |
| trim reach below the ladder centre | code 0 | 45.64 | 45.83 | 46.06 | mV | trim, row trim_down |
| trim reach above the ladder centre | code 63 | 45.64 | 45.83 | 46.07 | mV | trim, row trim_up |
| output impedance | 1 kHz, code 32, each corner's temperature and supply | 1.20 | 1.82 | 2.02 | Ohm | model, figure zout_transistors_1k_ohm |
| output impedance | 100 kHz, code 32, each corner's temperature and supply | 113.2 | 169.7 | 169.7 | Ohm | model, figure zout_transistors_100k_ohm |

The start-up rows hold at code 32 into 20 pF. Codes with more trim pins high than code 32 start later in the 10 us ramp at slow_cold, so they settle less far by 50 us, and at code 31 into 5 pF the output overshoots by more than the 5% of the row startup_peak, which fails.

The supply rejection rows take vout against a 1 V ripple on avdd. The buffer input carries -81.7, -62.9, -51.8 and -52.4 dB of it at 1, 10, 100 and 250 kHz at worst (psrr bench, figures inp_1k_db, inp_10k_db, inp_100k_db and inp_250k_db), and the curve below shows both. Every figure above is from the transistors. The next ones are from the Verilog-A model, fitted at each corner by the model bench and compared with the whole circuit there.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| model against transistors | codes 0, trimmed and 63, 3.0, 3.3 and 3.6 V, -40 to 85 C | 0.016 | 0.017 | 0.018 | mV | model, row model_agreement |
| model's integrated noise against transistors | as the noise row | 1.25 | 1.49 | 1.71 | % | model, row model_noise |
| model's impedance against transistors | 1 kHz and 100 kHz | 1.58 | 1.70 | 1.97 | % | model, row model_impedance |
| model's standby current against transistors | 3.3 V, a supply the fit did not use | 0.10 | 0.14 | 0.56 | % | model_standby, row model_standby |
| output before trim, sigma | 1000 model samples | 7.04 | 7.06 | 7.08 | mV | model, figure sigma_untrimmed_mv |
| yield after trim | 1000 model samples within 1.000 V +-2 mV | 100 | 100 | 100 | % | model, row model_yield |

## Standby

stby high stops the reference's current loop and pulls vout to avss, and the macro then draws only the standby current from avdd and its pins. stby low wakes it, and vout returns to its running value. The sequence for an idle frame is this.

1. Hold stby low while the supply ramps, or high if the first frame is idle. Either order starts the part, and a part powered up in standby stays there at the standby current. At some crossings of process and temperature at 3.6 V outside CI's corners, either ramp takes an sg13_hv device past its 3.3 V rating from gate to drain, which stays open (doc/crossings.rst).
2. Before an idle frame, after the last conversion of the active frame, raise stby. vout falls to avss within about 1 us with no peak above its running value.
3. At least 100 us before the next active frame, lower stby. vout is within 0.1% of its running value 100 us after the wake and never more than 1% above it on the way.
4. A short standby pulse is harmless. The loop returns to its running point, not to its unstable equilibrium, after a pulse of 2 us.

The trim code needs no rewrite after standby. vout is a reference input, so the ADCs must not convert between the raise of stby and 100 us after its fall.

## Curves

Each plot names its run in its footnote.

![Output against temperature after trim](plot_tc.png)

![Output at every code](plot_trim.png)

![Output noise density](plot_noise.png)

![Supply rejection of vout and of the buffer input](plot_psrr.png)

![Buffer loop gain and phase at 5 and 50 pF](plot_stability.png)

![Start-up with a 10 us ramp](plot_startup_10u.png)

![Start-up with a 1 ms ramp](plot_startup_1m.png)

![Entry into standby, a wake after 200 us and a 2 us standby pulse at every corner](plot_wake.png)

## Trim procedure

The part is trimmed once, at 27 C and 3.3 V, with a DC voltmeter on vout and the six trim pins driven by the tester.

1. Apply code 32 (trim5 high, the others low) and read vout.
2. Run `python3 -m okeref.trim code V_32` with that reading. It prints `code = c` and the level of each pin as `trim0 = 1` lines, where 1 is avdd and 0 is avss.
3. Apply those pin levels, read vout again, and run `python3 -m okeref.trim verify c V`. It prints `result = pass` when the reading lies within 1.000 V +-2 mV.
4. Store the code in the part's trim register or fuses, which hold the pins at those levels in use.

The code is c = round((652 + 32) (1.000 - V_off) / (V_32 - V_off) - 652), with V_off = 0 unless `--offset` gives one. A reading at code 32 from 0.95598 V to 1.04988 V gives a code from 63 down to 0. The tool exits with 3 for a missing, garbled or out-of-range reading and prints nothing on standard output then, and with 4 for a part that fails the verify. Exit 0 means a code was printed or the part passed.

## Area

The three drawn cells are measured from signoff's LVS figure in the same run. The other blocks are not drawn yet, and their areas are estimates from their netlists by doc/area.py, which sums each device's drawn size with a margin and doubles the sum for wiring, wells and ties.

| Block | Area (um2) | Basis |
|---|---|---|
| okeref_cgen | 9,663 | drawn, lvs figure |
| okeref_comp | 1,835 | drawn, lvs figure |
| okeref_rref | 6,549 | drawn, lvs figure |
| okeref_mirror | 9,726 | estimate |
| okeref_bias | 42 | estimate |
| okeref_startup | 5,172 | estimate |
| okeref_tree | 8,528 | estimate |
| okeref_filter | 30,000 | estimate |
| okeref_buffer | 58,795 | estimate |
| okeref_standby | 17,602 | estimate |
| macro | about 148,000 | drawn cells and estimates |

The filter's 20 pF and the buffer's 8.4 pF Miller capacitor, 6.1 pF damping capacitor and its hold strips make more than half of the estimate, which lies well above the plan's 0.08 mm2. Standby added about 37,000 um2, most of it in the rhigh strips of 10 to 20 MOhm that keep the standby current under 2 uA (the vlog divider, the buffer's hold and sense strips) and in the 2 pF plate of the gate-line hold. The drawn cells are shown in okeref_cgen.png, okeref_comp.png and okeref_rref.png beside this file.

## Model

models/okeref.va is a Verilog-A model of the macro with the same pins, for chip-level decks. It gives the level against temperature, supply and trim code, the output impedance and the output noise, and its parameters come from the model bench at each corner. The README's Model section lists its parameters and how a deck loads it. A fitted card is left in build/signoff/okeref/spec/model/CORNER/okeref_fit.inc by each sign-off run, and none is committed.
