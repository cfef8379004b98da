Crossings
=========

The CI corners put slow transistors in the cold at 3.0 V and fast ones in the heat at 3.6 V, with passives that follow the transistors, and the project adds two corners of its own, ss transistors with bcs passives at -40 C and 3.0 V (slow_cold_fast_passives) and sf transistors at -40 C and 3.0 V (sf_cold). The runs below put the other ends of the specification's ranges against each other, once and outside CI. Each ran the shortest benches of the buffer and the tree on the extracted core: psrr for the supply rejection of vout and of the buffer input, stability for the buffer's loop, both start-up ramps for the start-up and the cold loop, trim for the tree, kick for the buffer under a sampling load, and tc for the trimmed level over temperature, all with nominal devices. The figures of the first table come from the circuit with the start-up detector out of saturation, before standby, and were not run again on the standby circuits (signoff/pending). The second table is the standby deck's, on the circuit of the last whole CI run. Corners without passives named use typical ones. The corners of the crossings are in benches/crossings.toml, which includes signoff/okeref.toml, and every command below was run from the project's root after ``make layout extracted``. The five CI corners are in the README's results, from the last whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 14 16 7 12 7 11 11 10 12

   * - Crossing
     - psrr at 1, 10, 100 and 250 kHz (dB)
     - PM at 50 pF (deg)
     - Start-up settled, 10 us / 1 ms (%)
     - Trim step (mV)
     - tc (ppm/C) / kink (uV)
     - Kick settled, 20 / 50 pF (%)
     - Detector V_BC (V) / supply at half I_op (V)
     - Result
   * - ff, -40 C, 3.6 V, bcs
     - 86.2 / 66.9 / 54.6 / 48.4
     - 68.0
     - 0.0003 / 0.00002
     - 1.452
     - 14.75 / 4.71
     - 0.00006 / 0.00008
     - -0.062 / 1.72
     - pass, the 1 ms ramp also a CI row (startup_fast_cold)
   * - ff, 85 C, 3.0 V, bcs
     - 84.0 / 65.6 / 53.4 / 45.8
     - 65.7
     - 0.0005 / 0.0001
     - 1.449
     - 14.84 / 4.67
     - 0.00008 / 0.00013
     - -0.011 / 1.48
     - pass
   * - ss, 85 C, 3.0 V, wcs
     - 81.9 / 63.0 / 51.4 / 40.0
     - 72.2
     - 0.023 / 0.0003
     - 1.465
     - 16.76 / 4.74
     - 0.0001 / 0.0001
     - -0.008 / 1.58
     - pass, the 1 ms ramp also a CI row (startup_slow_hot)
   * - sf, 85 C, 3.6 V
     - no figure
     - no figure
     - 0.003 / 0.0001
     - 1.455
     - 4.64 / 4.74
     - 0.00002 / 0.00005
     - -0.015 / 1.50
     - open, the operating point of the psrr and stability decks fails at reltol 1e-6 (signoff/pending)
   * - fs, -40 C, 3.0 V
     - 85.1 / 65.8 / 54.1 / 45.8
     - 71.0
     - 0.003 / 0.0001
     - 1.456
     - 4.72 / 4.65
     - 0.00005 / 0.00005
     - -0.053 / 1.80
     - pass
   * - fs, 85 C, 3.6 V
     - 83.6 / 65.4 / 53.6 / 44.3
     - 68.9
     - 0.003 / 0.00004
     - 1.455
     - 4.68 / 4.69
     - 0.00003 / 0.00006
     - -0.015 / 1.56
     - pass
   * - ff, 85 C, 3.6 V, wcs
     - 82.8 / 64.6 / 53.1 / 42.6
     - 71.7
     - 0.016 / 0.0004
     - 1.466
     - 16.96 / 4.92
     - 0.0 / 0.0001
     - -0.016 / 1.45
     - pass

The buffer input carried -56.4 to -58.8 dB of the supply at 100 and 250 kHz and -66.2 to -69.7 dB at 10 kHz at every crossing that solved. Supply rejection at 250 kHz, the top of the row band, is least at ss, 85 C and 3.0 V with wcs passives, 40.04 dB against the 40 dB that the row psrr_250k asks at the CI corners, so that crossing holds with little margin. The same runs took the 1 ms ramp at -40 C and at 85 C on the corners of each command, because the rows startup_fast_cold and startup_slow_hot name those temperatures. It settled within 0.0004% everywhere, also at sf, -40 C and 3.6 V (0.00008%, a peak of 0.059% above the final value), where it stopped at the loop's snap before the start-up detector came out of saturation. That case is now a CI row (startup_sf_cold_high, the corner sf_cold at 3.6 V). The start-up detector's collector-base junction stayed reversed by 8 to 62 mV while running at every crossing, and the loop passed half its current in the 1 ms ramp at 1.45 to 1.80 V of supply. The largest sg13_hv gate-source voltage in any ramp was 2.98 V.

One crossing still fails and stays open on signoff/pending. At sf, 85 C and 3.6 V the operating point from nothing of the psrr and stability decks fails at reltol 1e-6 in gmin, source and transient stepping, with a singular matrix at an internal node of an R_main unit, as it did before the detector changed, while the trim bench's operating point at code 32 now solves there, and so do the temperature sweep and both ramps. The kick runs above used KLU. Copies of the kick and start-up decks with the default solver passed at the four CI corners at -40 C, ff at -40 C and 3.6 V among them (doc/failures.rst).

The commands:

- ff, -40 C, 3.6 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner fast_hot --at temp=-40``
- ff, 85 C, 3.0 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner fast_hot --at vdd=3.0``
- ss, 85 C, 3.0 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner slow_cold --at temp=85``
- the other four: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner sf_hot,fs_cold,fs_hot,ff_wcs_hot``

Standby at the crossings
------------------------

The standby deck ran both its sequences once at each crossing, on the circuit with the standby circuits. Sequence 2 ramps the supply with stby high and wakes 105 us after the ramp, sequence 1 enters standby from the running state, wakes after 200 us and takes a 2 us standby pulse. The standby current, vout in standby and the gate-source voltage met their limits everywhere, and every wake settled on the running point. The largest gate-drain voltage of an sg13_hv device passed 3.3 V at five crossings at 3.6 V, most in sequence 2, where the supply ramps with stby high, while the CI corner fast_hot (ff, 85 C, 3.6 V, bcs) reads 3.28 V. In the ramp with stby high the stby input reads low until vlog, which lags the supply through its 3 and 9 MOhm divider and the tree's capacitance, passes about 1 V, so the buffer starts for a few microseconds and its NMOS cascodes see nearly the whole supply from gate to drain at the end of the ramp (3.295 V at tt, the CI figure closest to its limit). A ramp with stby low passes the rating too. The start-up bench, run once on this circuit at ff, -40 C, 3.6 V with bcs (``signoff sim benches/crossings.toml startup --samples 0 --corner fast_hot --at temp=-40``), read 3.33 V from gate to drain on xbuffer's xmcascode_inp in its 10 us ramp at code 32 into 20 pF, and met its other rows there. The case stays open on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 10 12 22 14

   * - Crossing
     - Standby current, sequence 2 / 1 (uA)
     - vout in standby (mV)
     - Wake settled (%)
     - I_op after each wake (uA)
     - Largest V_GS / V_GD in sequence 1 / V_GD in sequence 2 (V)
     - Result
   * - ff, -40 C, 3.6 V, bcs
     - 1.01 / 1.02
     - 0.07
     - 0.0001
     - 21.7 to 21.7
     - 3.19 / 3.33 / 3.54
     - open, gate-drain above 3.3 V (signoff/pending)
   * - ff, 85 C, 3.0 V, bcs
     - 1.18 / 1.18
     - 0.18
     - 0.0001
     - 21.6 to 21.6
     - 2.72 / 2.72 / 2.80
     - pass
   * - ss, 85 C, 3.0 V, wcs
     - 0.69 / 0.69
     - 0.20
     - 0.0003
     - 18.3 to 18.3
     - 2.77 / 2.91 / 3.02
     - pass
   * - sf, 85 C, 3.6 V
     - 1.12 / 1.12
     - 0.19
     - 0.0000
     - 19.8 to 19.8
     - 3.15 / 3.24 / 3.49
     - open, gate-drain above 3.3 V (signoff/pending)
   * - fs, -40 C, 3.0 V
     - 0.55 / 0.55
     - 0.41
     - 0.0001
     - 19.9 to 19.9
     - 2.84 / 2.93 / 3.03
     - pass
   * - fs, 85 C, 3.6 V
     - 1.11 / 1.12
     - 0.16
     - 0.0001
     - 19.8 to 19.8
     - 3.14 / 3.17 / 3.43
     - open, gate-drain above 3.3 V (signoff/pending)
   * - ff, 85 C, 3.6 V, wcs
     - 0.97 / 0.97
     - 0.17
     - 0.0005
     - 18.3 to 18.3
     - 3.11 / 3.26 / 3.44
     - open, gate-drain above 3.3 V (signoff/pending)
   * - sf, -40 C, 3.6 V
     - 0.75 / 0.75
     - 0.53
     - 0.0000
     - 19.9 to 19.9
     - 3.23 / 3.50 / 3.63
     - open, gate-drain above 3.3 V (signoff/pending)

The commands:

- ``signoff sim benches/crossings.toml standby --samples 0 --corner fast_hot --at temp=-40``
- ``signoff sim benches/crossings.toml standby --samples 0 --corner fast_hot --at vdd=3.0``
- ``signoff sim benches/crossings.toml standby --samples 0 --corner slow_cold --at temp=85``
- ``signoff sim benches/crossings.toml standby --samples 0 --corner sf_cold --at vdd=3.6``
- ``signoff sim benches/crossings.toml standby --samples 0 --corner sf_hot,fs_cold,fs_hot,ff_wcs_hot``

The held start at the crossings
-------------------------------

With the held start of the level and tc benches (doc/failures.rst), both ran once more at the four crossings with nominal devices (``signoff sim benches/crossings.toml tc level --samples 0 --corner sf_hot,fs_cold,fs_hot,ff_wcs_hot``, extracted core). Every held start converged, with no start from nothing, no retry and no sweep from the cold end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - level after trim (V)
     - code
     - tc (ppm/C)
     - kink (uV)
   * - sf, 85 C, 3.6 V
     - 0.99968
     - 35
     - 4.635
     - 4.768
   * - fs, -40 C, 3.0 V
     - 0.99967
     - 35
     - 4.714
     - 4.650
   * - fs, 85 C, 3.6 V
     - 0.99967
     - 35
     - 4.675
     - 4.715
   * - ff, 85 C, 3.6 V, wcs passives
     - 0.99957
     - 31
     - 16.97
     - 4.910

The psrr, stability, start-up, trim, kick and standby decks, which solve as before, did not run again there (signoff/pending, crossings_rerun).
