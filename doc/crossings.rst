Crossings
=========

The CI corners put slow transistors in the cold at 3.0 V and fast ones in the heat at 3.6 V, with passives that follow the transistors. The runs below put the other ends of the specification's ranges against each other, once and outside CI. Each ran every block's shortest bench on the extracted core: psrr for the operating point of the whole reference, stability for the buffer, both start-up ramps for the start-up and the cold loop, trim for the tree, and the drawn cells' own benches (cgen, comp, rref, nominal devices). Corners without passives named use typical ones. The corners of the crossings are in benches/crossings.toml, which includes signoff/okeref.toml, and every command below was run from the project's root after ``make layout extracted``.

The first two lines come from CI itself. Before the start-up pull-up was strengthened and abstol lowered, the 1 ms ramp stopped with "timestep too small" at several cold cases, slow_cold among them (doc/failures.rst). The failure at slow transistors with fast passives in the cold became the corner slow_cold_fast_passives of signoff/okeref.toml, and the one at ff, -40 C and 3.6 V the row startup_fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 18 9 8 14 14 10 27

   * - Crossing
     - psrr (dB)
     - PM at 50 pF (deg)
     - Start-up settled, 10 us / 1 ms (%)
     - Peak over final, 1 ms (%)
     - Trim step (mV)
     - Result
   * - ss, -40 C, 3.0 V, wcs (slow_cold)
     - 56.3
     - 91.5
     - 0.019 / 0.0004
     - 0.090
     - 1.463
     - pass, CI corner
   * - ss, -40 C, 3.0 V, bcs (slow_cold_fast_passives)
     - 58.6
     - 82.2
     - 0.0005 / 0.0001
     - 0.075
     - 1.452
     - pass, CI corner of the project's own
   * - ff, -40 C, 3.6 V, bcs
     - 58.8
     - 81.9
     - 0.0003 / 0.00007
     - 0.088
     - 1.452
     - pass, the 1 ms ramp also a CI row (startup_fast_cold)
   * - ff, 85 C, 3.0 V, bcs
     - 57.8
     - 75.6
     - 0.0004 / 0.0001
     - 0.076
     - 1.449
     - pass
   * - sf, -40 C, 3.0 V
     - 57.6
     - 87.3
     - 0.003 / 0.00004
     - 0.078
     - 1.456
     - pass
   * - sf, 85 C, 3.6 V
     - 56.2
     - 80.9
     - 0.003 / 0.0001
     - 0.101
     - 1.455
     - pass with the KLU solver (the sweep solved 56 of 64 codes with the default solver)
   * - fs, -40 C, 3.0 V
     - 57.6
     - 86.7
     - 0.003 / 0.00005
     - 0.082
     - 1.456
     - pass
   * - fs, 85 C, 3.6 V
     - 56.3
     - 80.3
     - 0.003 / 0.0001
     - 0.106
     - 1.455
     - pass
   * - ff, 85 C, 3.6 V, wcs
     - 55.3
     - 84.9
     - 0.016 / 0.0001
     - 0.111
     - 1.466
     - pass

The same runs also took the 1 ms ramp at -40 C on the corners of each command, because the row startup_fast_cold names that temperature. It settled within 0.0002% at sf, fs and ff with wcs passives at 3.6 V, and at ff with bcs passives at 3.0 V. The current generator alone gave a nominal box figure of 5.0 to 16.2 ppm/C across these corners, the ladder alone a step of 1.4631 to 1.4632 mV, and the compensator alone, whose two halves are equal without mismatch, 0.0001 ppm/C.

The commands:

- slow_cold and slow_cold_fast_passives: ``signoff run signoff/okeref.toml``, as ``.ci/run`` calls it.
- ff, -40 C, 3.6 V: ``signoff sim benches/crossings.toml psrr stability startup trim cgen comp rref --samples 0 --corner fast_hot --at temp=-40``
- ff, 85 C, 3.0 V: ``signoff sim benches/crossings.toml psrr stability startup trim cgen comp rref --samples 0 --corner fast_hot --at vdd=3.0``
- the other five: ``signoff sim benches/crossings.toml psrr stability startup trim cgen comp rref --samples 0 --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs_hot``
