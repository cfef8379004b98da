Crossings
=========

The CI corners put slow transistors in the cold at 3.0 V and fast ones in the heat at 3.6 V, with passives that follow the transistors, and the project adds two corners of its own, ss transistors with bcs passives at -40 C and 3.0 V (slow_cold_fast_passives) and sf transistors at -40 C and 3.0 V (sf_cold). The runs below put the other ends of the specification's ranges against each other, once and outside CI. Each ran the shortest benches of the buffer and the tree on the extracted core: psrr for the supply rejection of vout and of the buffer input, stability for the buffer's loop, both start-up ramps for the start-up and the cold loop, trim for the tree, kick for the buffer under a sampling load, and tc for the trimmed level over temperature, all with nominal devices. Corners without passives named use typical ones. The corners of the crossings are in benches/crossings.toml, which includes signoff/okeref.toml, and every command below was run from the project's root after ``make layout extracted``. The five CI corners are in the README's results, from the last whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 7 13 7 11 12 20

   * - Crossing
     - psrr at 1, 10 and 100 kHz (dB)
     - PM at 50 pF (deg)
     - Start-up settled, 10 us / 1 ms (%)
     - Trim step (mV)
     - tc (ppm/C) / kink (uV)
     - Kick settled, 20 / 50 pF (%)
     - Result
   * - ff, -40 C, 3.6 V, bcs
     - 86.1 / 66.9 / 54.6
     - 68.0
     - 0.0003 / 0.00002
     - 1.452
     - 14.75 / 4.70
     - 0.00005 / 0.00006
     - pass, the 1 ms ramp also a CI row (startup_fast_cold)
   * - ff, 85 C, 3.0 V, bcs
     - 83.9 / 65.6 / 53.4
     - 65.7
     - 0.0005 / 0.0001
     - 1.449
     - 14.84 / 4.67
     - 0.00007 / 0.00012
     - pass
   * - ss, 85 C, 3.0 V, wcs
     - 81.8 / 63.0 / 51.4
     - 72.2
     - 0.023 / 0.0003
     - 1.465
     - 16.76 / 4.73
     - 0.0001 / 0.0001
     - pass, the 1 ms ramp also a CI row (startup_slow_hot)
   * - sf, 85 C, 3.6 V
     - no figure
     - no figure
     - 0.003 / 0.0001
     - no figure
     - 4.64 / 4.73
     - 0.00002 / 0.00005
     - open, the operating point fails at reltol 1e-6 (signoff/pending)
   * - fs, -40 C, 3.0 V
     - 85.0 / 65.8 / 54.1
     - 71.0
     - 0.003 / 0.0001
     - 1.456
     - 4.72 / 4.65
     - 0.00005 / 0.00004
     - pass
   * - fs, 85 C, 3.6 V
     - 83.5 / 65.4 / 53.6
     - 68.9
     - 0.003 / 0.00005
     - 1.455
     - 4.68 / 4.68
     - 0.00003 / 0.00005
     - pass
   * - ff, 85 C, 3.6 V, wcs
     - 82.6 / 64.6 / 53.1
     - 71.7
     - 0.016 / 0.0004
     - 1.465
     - 16.96 / 4.92
     - 0.0 / 0.0001
     - pass

The buffer input carried -56.9 to -58.8 dB of the supply at 100 kHz and -66.2 to -69.7 dB at 10 kHz at every crossing that solved. The same runs took the 1 ms ramp at -40 C and at 85 C on the corners of each command, because the rows startup_fast_cold and startup_slow_hot name those temperatures. It settled within 0.0004% everywhere but at sf, -40 C and 3.6 V, where it stopped with "timestep too small" at the loop's snap in an m-group HBT of the extracted okeref_cgen. With the step capped at a five-thousandth of the ramp instead of a two-thousandth the same case settled within 0.00008%, in a copy of the start-up deck. The largest sg13_hv gate-source voltage in any ramp was 2.80 V.

Two crossings failed and stay open on signoff/pending, with their analysis in doc/failures.rst. At sf, 85 C and 3.6 V the operating point from nothing fails at reltol 1e-6 in gmin, source and transient stepping, so the psrr, stability and trim benches give no figure there, while the temperature sweep, which started at -40 C in that run, and both ramps pass. The same operating point converges at reltol 1e-4, and with gmin at 1e-10, which moves the level by 160 uV. The 1 ms ramp at sf, -40 C and 3.6 V is the second. The kick bench first stopped 3 ns after its second connection at ff, -40 C and 3.6 V into 50 pF with the default solver, in the start-up detector. It passed there with KLU and with a 5 ns step with the same figures, so its deck now solves with KLU, as the start-up deck does, and the kick column above comes from runs with KLU.

The commands:

- ff, -40 C, 3.6 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner fast_hot --at temp=-40``
- ff, 85 C, 3.0 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner fast_hot --at vdd=3.0``
- ss, 85 C, 3.0 V: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner slow_cold --at temp=85``
- the other four: ``signoff sim benches/crossings.toml psrr stability startup trim kick tc --samples 0 --corner sf_hot,fs_cold,fs_hot,ff_wcs_hot``
- the kick column: the same commands with ``startup kick`` as the benches, run once the kick deck solved with KLU
