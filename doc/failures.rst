Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix now in it. The first entries come from the first cut, the later ones from drawing the core.

First K_m leaves the output drifting upward
-------------------------------------------

With R'/R'' = 24/128 units (K_m = 1.1875, the plan's first value) the output at code 32 rose from 1.0244 V at -40 C to 1.0293 V at 85 C, a box figure of 38 ppm/C at tt with nominal devices. I_op itself was flat to 0.2%, so the numerator tracked R_ks, and the output took on the +37 ppm/K of the 2 x 2 um rppd unit through R_ref. The numerator must instead fall with the unit's coefficient, which takes a larger K_m. A three-temperature sweep (-40, 27 and 85 C) gave 6.6 ppm/C at R'/R'' = 24.5/128 and 4.9 ppm/C at 24.25/126 (K_m = 1.1925), with a slope of about -3 ppm/C at the ends. R_ks was then resized from 32.5 to 34 units so that the ladder centre stays near 1.000 V. These sweeps ran outside the repository on the core, R_ref and Q_S/Q_C with an ideal amplifier in place of the buffer, at tt, schematic. The tc bench repeats the figure on the whole circuit.

Start-up transient stops at the turn-on of Q_D
-----------------------------------------------

The first start-up runs stopped with "timestep too small" at Q_D when the loop began to conduct, near 4.8 us into the 10 us ramp, at every time step from 50 ns down to 20 ns and with the HBT self-heating off as well. Only a 5 ns step, or the trapezoidal method at 20 ns, passed, and both cost too much for the 1 ms ramp. The node where it happened, the m-group emitter, was crossing zero at a few hundred nanovolts with every HBT still near zero current. Lowering the charge tolerance to chgtol=1e-16 (with itl4=100) in the spice options let the 10 us ramp pass at a 50 ns step. We have not traced the failure further than that.

Start-up bench began at the running point
-----------------------------------------

A source written as ``dc {vdd} pwl(0 0 ...)`` makes ngspice take the transient's initial solution at the dc value, so the first start-up deck ramped a circuit that was already running and proved nothing. The deck now takes the running point with ``op`` first, sets the source's dc value to zero with ``alter``, and only then runs the transient, so the ramp starts from a solution at zero supply. Starting with ``uic`` instead gave NaN in the first steps.

Start-up pull-up saw the whole supply
-------------------------------------

The start-up pull-up PMOS had its gate on avss, so its gate-source voltage was the full supply, 3.3 V at tt and 3.6 V at fast_hot, above the 3.3 V rating. The start-up bench showed it as a largest V_GS of 3.300 V. Its gate now sits on the sense node, which rises to about 0.86 V once the loop runs, so the device sees at most 2.7 V.

Buffer mirror load in deep strong inversion
-------------------------------------------

The first buffer had its PMOS mirror load at 1.5 V of source-gate voltage, so the mirror output sat at the edge of saturation under the output device's gate and the gain fell to 76 dB at tt and 60 dB at fast_hot. A wider load at 0.35 V of overdrive restored the gain, raised the pair's gm and placed the nulling resistor's zero where it lifts the phase at 50 pF.

Fixed nodesets lose the slow corner
-----------------------------------

The shared stimulus first carried nodesets at the typical running point (node k at 0.84 V, iop at 1.7 V and so on). At slow_cold, where iop sits at 1.32 V and vcn at 1.82 V, the operating point then failed through gmin and source stepping, fell back to a transient operating point, and the start-up deck read an output of 0.1 mV as its final value. Without nodesets the operating point converges to the running point at all three corners (psrr deck, I_op 19.8, 18.3 and 21.6 uA), because the injector keeps the zero state from being an equilibrium. The nodesets were removed, and every bench prints I_op so that a wrong solution cannot pass unseen.

Operating point fails at some mismatch samples
----------------------------------------------

At about one sample in ten at tt, the first operating point of the level and tc benches failed dynamic gmin, true gmin and source stepping, with "temperature limiting function received NaN" from the self-heating HBT model. ngspice then fell back on a transient operating point, which either failed after minutes or, on an earlier test circuit, returned 0.78 V at one sweep point without an error. The bench driver now turns that fallback off (``optran 1 1 1 0 0 0``), so a failed operating point fails at once, and retries a failed analysis with ``option rshunt=1e15`` and then ``1e14``. On two samples the 1e14 shunt moved the output by 0.6 uV against a run without it. A shunt in the deck itself only moved the failures to other samples, so it is used on the retry alone. The circuit's own convergence at those samples is still open.

Diode rail for vlog too weak
----------------------------

The first vlog rail was a stack of five diode-connected PMOS devices. Each sits below threshold at 0.6 V, so its current spread about a thousandfold over the corners and fell to 0.34 nA at ss, -40 C and 3.0 V, too little to hold the rail against the level shifters. The rail is now five equal rppd units of about 650 kOhm (vlog = 0.8 avdd at about 1 uA, 2.40 V at 3.0 V and 2.88 V at 3.6 V), with 1 pF of cap_cmim on vlog. Without that capacitor vlog reached 2.997 V at ff, -40 C and 3.6 V when the taps rose, coupled through the 126 PMOS wells. With it the peak is 2.90 V.

Tree gates too resistive
------------------------

Six gates with 8 um PMOS devices came to about 16 kOhm in series at ss, 85 C with the taps at 1.65 V, above the 15 kOhm that the filter's time constant allows. The gate PMOS went to 10 um, and the worst case is now 13.4 kOhm (ss, 85 C, 3.6 V).

Level lines snapping during the ramp
------------------------------------

With one inverter driving both phases of each level, start-up transients at ff and -40 C stopped with "timestep too small" when an input snapped over while the taps were still near 0 V. Each level now has its own drivers for the true and inverse lines behind the input inverter, and the remaining cases passed once chgtol=1e-16 was set.

HBT self-heating stalls the cold operating point
------------------------------------------------

In the first whole run of CI, the stability deck at slow_cold (ss, -40 C, 3.0 V) failed its operating point through gmin and source stepping, with "temperature limiting function received NaN" from the npn13G2 thermal node and singular rppd nodes, and then sat in ngspice's transient operating point for over ten minutes. The psrr deck of the same circuit converged at that corner, so the failure came and went with small changes of the netlist. Every npn13G2 instance now has its self-heating off (selft=0). With the model's thermal resistance of about 11 K/mW per instance, the largest device dissipation here (under 8 uW, the bias diode at 10 uA) heats a device by under 0.1 K, and we estimate that the difference between Q_D and the m-group moved the numerator by about 0.1 mV before trim. With the thermal node gone the same stability deck converged at slow_cold in 32 s (phase margin 92 degrees at 50 pF), and I_op moved from 18.343 to 18.349 uA.

Whole sign-off over 30 minutes, trim failing at fast_hot
--------------------------------------------------------

The second whole run of CI took 31 minutes for the rows alone and 43 minutes with the planted fault, and the trim bench gave no figure at fast_hot. Every operating point of the whole circuit spent its direct first iterations in vain before dynamic gmin stepping converged, which took about 6 s of a trim code's 9 s. At fast_hot four of the 64 codes then also failed gmin and source stepping, and one of them failed the transient fallback too. The spice options now carry noopiter, so every operating point starts with gmin stepping. With it all 64 codes at fast_hot converge in gmin stepping, that trim run takes 4.6 minutes instead of about 13, a 30-sample level run at slow_cold 1.2 minutes instead of 2.2, and the figures are unchanged to the printed digits.

Operating points that needed a shunt on retry
---------------------------------------------

The level and tc benches of the first cut retried a failed analysis with ``option rshunt=1e15``. A retry at tt, sample 15, of the tc bench showed why it was needed. The temperature sweep that follows the two trim operating points failed dynamic gmin, true gmin and source stepping with "singular matrix" at an internal node of one R_main unit (``xrref.xmain50.nr1#i2``), then at filter and R_main nodes, with r3_cmc's vmax warnings on the rail and filter strips. The same sweep passed when it was the first analysis of a fresh process, so the failure depended on the state that the earlier analyses left. Two things meet here. Newton iterates far from the solution put tens of volts across series rppd chains, where r3_cmc's conductance collapses and its internal nodes lose their only coupling, and the R_ref, tree and filter nodes form islands whose only DC path runs through devices that are off at such an iterate. The direct iteration from zero fails in a different way. The tree alone, with its vlog rail at 0 V and all six level inputs, gives NaN at the first iteration, and so does the whole circuit, with or without a shunt. The fix is in the options, where the cause lies. Every node has a 1 TOhm shunt (``rshunt=1e12``) in every bench, every operating point starts with gmin stepping (``noopiter``), and the retry is gone. The level and tc benches print the aids their analyses needed (``aid_direct``, ``aid_gmin``, ``aid_source``), and in the runs read so far every operating point converged in gmin stepping. The shunt draws current from every node of R_ref, the internal nodes of its rppd units and the extracted body nodes among them. At sf, 85 C and 3.6 V a 100 GOhm shunt moved the ladder by 0.48 mV against a run with 1 TOhm and gmin=1e-11, so the 1 TOhm shunt moves the untrimmed level by about 50 uV, which the trim takes out.

Extracted netlists stall the operating points
---------------------------------------------

The first runs with the drawn cells stalled for minutes in gmin stepping, with "The temperature limiting function received NaN" from the npn13G2 thermal node. Magic's netlist gives every HBT as ``npn13g2 nx=1`` and drops the schematic's ``selft=0``, so self-heating came back with its thermal nodes. The models configuration therefore simulates the drawn okeref_cgen and okeref_comp from ``build/extracted/CELL.selft0.spice``, which is Magic's netlist from ``signoff extract`` with ``selft=0`` added to every npn13G2 line by layout/selfheating.py. signoff still matches that netlist against the schematic. The analog configurations of the drawn cells keep Magic's netlist as it is, with self-heating on, and their block benches converge with it. Magic also extracts every rppd body as a node of its own, connected only by its capacitance, and signoff ties each to ground with 1 POhm. With the 100 TOhm shunt of the first fix, the first point of a DC sweep then stalled on those nodes while an operating point of the same netlist converged in 8 s. The 1 TOhm shunt solves both. The analog configuration of okeref_cgen uses the KLU solver for the same reason, which the models configuration can't, because KLU breaks ``.noise``.

Output follows the supply at power-up
-------------------------------------

During a 10 us ramp at tt the output rose to 1.65 V at 7.5 us, before the buffer was biased, because the output device's gate floated low while the first stage had no tail current. The buffer now holds that gate at avdd until its bias current is there. An NMOS at half the bias diode's size pulls a 2 MOhm resistor low while the bias flows, and a second NMOS and 2 MOhm resistor drive a small PMOS from avdd to the output device's gate while it does not. The start-up bench prints the peak output as peak_pct, and a project row holds it at most 5% above the final value. At tt the peak is now 0.0007% below the final value for the 10 us ramp and 0.09% above it for the 1 ms ramp, from ``signoff sim signoff/okeref.toml startup --corner tt`` on the extracted core. The two resistors draw about 1.7 uA at 3.3 V.

Trim codes as one DC sweep
--------------------------

The trim bench now steps the code as one DC sweep of a source that drives the six pins through bit functions, so the circuit and its mismatch draw stay loaded. Each change of code still flips the level inputs' keepers, which are latches, and ngspice solves almost every new code through gmin stepping again (59 of 64 codes at tt, schematic core, ``signoff sim signoff/okeref.toml trim --corner tt``). Two variants were tried and dropped, both on the extracted core at tt. Finer steps of the sweep took longer, and 64 operating points changed by ``alter`` took about 7.5 s a code against about 5 s in the sweep. A sweep in Gray order, one pin a step, needed gmin stepping at fewer codes but lost the same crossing as below. In the whole CI run before the DC decks used KLU the bench took about 8 minutes a corner on the extracted core, on a machine running eight benches at once, against about 11 minutes a corner for the first cut's 64 operating points with a reset before each.

Trim codes lost at sf, 85 C and 3.6 V
-------------------------------------

At the crossing of sf transistors, 85 C and 3.6 V (typical passives), the trim bench solved 56 of 64 codes and then failed dynamic gmin, true gmin and source stepping at code 56. A loop of separate operating points failed at 7 of the first 46 codes there, and a fresh process failed code 5 too, with the schematic core and without the buffer's hold devices alike, so the failure predates this step's changes. With ``gmin=1e-11`` that single code solved, to 11 uV of the default's figures at code 4, but the loop still lost 7 codes. Every other bench passed at that crossing. Once the trim deck solved with KLU, the same crossing solved all 64 codes in one sweep, with the largest step 1.4553 mV, spans of 45.839 and 45.841 mV and every code on its own tap (``signoff sim benches/crossings.toml trim --samples 0 --corner sf_hot``). The circuit has its DC solution there, and the default sparse solver failed to find it.

Late start of the loop in the cold
----------------------------------

The 1 ms start-up ramp stopped with "timestep too small" at an m-group HBT at the cold crossings. With the first cut's options the run at ff, -40 C and 3.6 V with bcs passives did not finish in 30 minutes. With the 1 TOhm shunt it finished, but other cold cases still failed once the ramp's step was raised from 50 ns to 500 ns: ff with bcs passives at -40 C and 3.0 V, fs at -40 C and 3.6 V, ff with wcs passives at -40 C and 3.6 V, and the CI corner slow_cold itself. A run that saved the core's nodes up to the failure at ff, bcs, -40 C and 3.0 V showed the cause. The injection was too weak in the cold, so node k crept up with the supply while Q_D and the m-group stayed off, the m-group emitter sat at about 1 mV, and the loop started only near 2.4 V, where it snapped on regeneratively within the failing step. The HBT currents before that lay at femtoamperes, far below ngspice's default abstol of 1 pA. Two changes mend it. The start-up pull-up is 10 um long instead of 40 um, so the injection starts the loop at 1.72 V at that crossing, and the pull-up's 1.6 uA is still sunk by the detector once running, with the injector at 13 pA (ff, bcs, 85 C). abstol is 10 fA. With both, all five cold cases passed the 1 ms ramp at a 500 ns step. Without the smaller abstol three of them still failed, and without the stronger pull-up the case at 3.0 V with bcs passives failed.

Model output impedance as a pure series inductor
------------------------------------------------

The model's first output network was R_out in series with L_out, fitted by least squares over 10 Hz to 100 kHz of the buffer run alone. At tt its impedance at 1 kHz came out 3.04 Ohm against the whole circuit's 2.10 Ohm (model_impedance 44.7%, ``signoff sim signoff/okeref.toml model --corner tt``). The buffer's closed-loop impedance is 1.58 Ohm plus 0.212 mH up to about 30 kHz, but its real part rises to 19 Ohm at 100 kHz and 578 Ohm at 1 MHz, which pulled the mean real part up. Above the loop's bandwidth the Miller capacitor ties the output device's gate to its drain, and the output falls back on about 1/g_m of that device. The model now shunts L_out with R_high, fitted from the admittance above 100 kHz (about 1 kOhm at tt), and takes R_out from the lowest frequency and L_out from the imaginary part up to 10 kHz. The next run gave 2.07 Ohm at 1 kHz against 2.10 and 132.7 Ohm at 100 kHz against 136.4 (2.7%). Without R_high the model's L_out and a 20 pF load formed an undamped tank that rang for tens of microseconds after a supply ramp, while the transistors settle to 0.02%.

KLU for the DC decks
--------------------

The whole circuit's operating point took 6.9 s at tt with the default sparse solver, 3.1 s of it in loading the devices and 2.3 s in factoring. With KLU it took 4.7 s and the output agreed to 2 nV over five trim codes. A 64-code trim sweep at tt then took about 4 minutes on the extracted core (``signoff sim signoff/okeref.toml trim --corner tt``), and in the next clean-clone CI run the trim bench took 17.7 minutes over its four corners against 35 minutes in the run before. The level, tc, trim and model decks solve with KLU. The noise, supply rejection, stability and start-up decks keep the default solver, because KLU breaks ``.noise`` and those decks were not tried with it.

Supply ripple on vlog reached the taps
--------------------------------------

vlog was 0.8 of avdd from an rppd divider, so it carried nearly all of the supply ripple (-5 dB at 100 kHz), and the tree's PMOS wells and code lines coupled it into every tap. The buffer input inp sat at -46.9 dB at 10 kHz and -40.1 dB at 100 kHz at tt (``signoff sim signoff/okeref.toml psrr --corner tt``, extracted core). vlog is now one 10 uA unit of the cascoded mirror into nine rppd strips of 25 kOhm to avss with 1 pF on it, so it is referred to avss and sits at 2.15 to 2.22 V over the corners, 0.33 V or more above tap63. Its ripple is -79 to -85 dB at 100 Hz over the four corners, and -61 dB at 10 kHz and -42 dB at 100 kHz at tt, from a probe deck that adds vlog and the taps to the psrr deck's sweep (extracted core). Before the next entry's repair, with this rail and 5 pF on vlog, inp was at -49.1 dB at 100 kHz at tt. A 5 pF decoupler moved inp by less than 0.1 dB against 1 pF, so the rail keeps the 1 pF plate.

Mirror gate lines lagging avdd
------------------------------

With vlog held by a 1 uF test capacitor, inp still sat at -49.7 dB at 100 kHz at tt, because tap63 carried -43 dB. The mirror's gate line and cascode gate line each had a 50 fF wire load to avss, so at 100 kHz the gate line moved about 3 mV against avdd for each volt of ripple, and every output current followed. Both lines are now routed over an avdd plate, with their wire loads to avdd, and the layout of the mirror must keep that plate under them. tap63 then fell to -48.6 dB and inp to -52.4 dB at 100 kHz at tt (probe deck, extracted core), and the psrr deck gave inp at -52.0 to -52.6 dB at 100 kHz over the four corners.

Rail cascode at its edge
------------------------

At slow_cold (3.0 V, -40 C) the mirror's cascode gate line sits at 1.32 V and tap63 at 1.84 V, so vlog must lie between 2.04 V and the rail cascode's saturation edge, near 2.3 V. With 5 pF on vlog and the gate lines' loads still on avss, ten strips put vlog at 2.47 V there, the cascode went 0.14 V into triode, and vlog carried -35.5 dB of the ripple from 100 Hz up, with inp at -47.5 dB at 100 kHz. Eleven strips (2.64 V) put the main device into triode as well, and vlog followed avdd at -3.4 dB. Nine strips give 2.22 V at slow_cold with 93 mV of saturation margin on the cascode, and 2.15 V at slow_cold_fast_passives, 0.33 V above tap63 (probe deck, extracted core). The cascode's edge is lowest hot, not cold. At ss, 85 C and 3.0 V with wcs passives, vlog rises to 2.26 V and the cascode keeps only 6 mV of margin, so vlog's ripple at 100 Hz is -58.5 dB there, while inp stays at -64.2 dB at 10 kHz and -51.9 dB at 100 kHz (probe deck at slow_cold moved to 85 C). Fewer strips would take that margin from the 0.2 V above tap63, which is a limit, so the rail keeps nine.

Supply ripple through the buffer's output device
------------------------------------------------

The psrr deck gave vout at -37.3 and -20.9 dB of avdd at 10 and 100 kHz (tt, extracted core), while the buffer input stood at -46.9 and -40.1 dB, so the buffer itself set the figure in the row band. Its Miller capacitor ran from the PMOS output device's gate to vout. Above the dominant pole that capacitor held the gate at vout, so the supply reached vout through the output device's V_SG, divided only by a loop gain that falls 20 dB a decade. The capacitor now feeds the source of an NMOS cascode over the output-side input device. The gate then sees only the mirror load and the output device's own V_SG, both referred to avdd. The cascodes take their gate from 150 kOhm above the bias diode, so their sources sit near 1.3 V at every corner. With a 1 F capacitor on inp in a scratch copy of the psrr deck, the ripple that the buffer adds is -74.5 to -77.1 dB at 10 kHz and -50.4 to -54.7 dB at 100 kHz over the four corners (``signoff sim`` of that copy, extracted core). The psrr deck itself now gives vout within 0.3 dB of inp at 10 kHz, and psrr_100k follows the input, at 39.4 dB at fast_hot where inp is at -38.3 dB (``signoff sim signoff/okeref.toml psrr``, every corner).

Ringing after a sampling kick
-----------------------------

The first cascode-compensated buffer passed the stability bench with 80 to 87 degrees, but a 2 pF sampling capacitor switched onto vout made it ring near 7 MHz for about a microsecond, 127 mV above the running value at 20 pF and 511 mV at 5 pF (slow_cold, against 22 and 131 mV for the Miller buffer before it). These runs used a scratch deck of the buffer and Q_C alone, fed by ideal currents, and the whole circuit's kick deck showed the same ringing at slow_cold. Above gm/C_c of the cascode, about 3 MHz, the compensation branch acts as a resistor, so the local loop from vout through the capacitor, the cascode, the gate and the output device holds two integrators and almost no damping. The stability bench's loop gain showed it as a peak at 13 MHz with a gain margin of about 6 dB, which the phase margin does not see. A series 16 kOhm and 6.1 pF from the gate to avdd now damps that loop while the gate stays referred to the supply, the output device is 120 um wide instead of 300 um for less gain in it, and the Miller capacitor grew from 6.3 to 8.4 pF to keep the margin at 50 pF. With 2 pF on the cascode gate line as well (next entry), the same scratch deck gave 8 to 55 mV at 5 pF and 3 to 8 mV at 20 pF over the four corners. Without that 2 pF the phase margin is 65.7 to 86.4 degrees over five corners, and the kick deck settles within 0.00016% at 20 and 50 pF with a dip of 77.9 mV at most into 20 pF (``signoff sim signoff/okeref.toml stability kick --samples 0``, extracted core).

Start-up stop at tt with the cascode-compensated buffer
-------------------------------------------------------

With the new buffer but without the 2 pF on the cascode gate line, the 1 ms ramp at tt stopped with "timestep too small" in an m-group HBT of the extracted okeref_cgen at 502 us, with the supply at 1.66 V, where the loop switches on. The Miller buffer passed the same ramp, and its loop switched on at the same supply. A run that saved the buffer's and the core's nodes up to 501.97 us found them moving smoothly, within 3 mV of a run with the 2 pF that then passed, so no circuit fault showed, and the switch-on of the loop, where earlier entries of this file stopped as well, remains the solver's weak point. With the 2 pF every ramp at the four corners passed. Once the start-up transient solved with KLU (entry "1 ms ramp stopped at the loop's snap at ss and 85 C" below), the same ramps passed without it, at five corners and at ss, 85 C and ff, -40 C, with the worst settling 0.0196% (slow_cold, 10 us) and the highest peak 0.058% (slow_cold, 1 ms) (``signoff sim signoff/okeref.toml startup --samples 0``, extracted core). The 2 pF was a workaround for the solver and is gone from the buffer.

Sampling kick in the cold
-------------------------

A kick of the same kind with another capacitor, line time and switch stopped with "timestep too small" in the start-up detector 6 ns after the second connection at every corner at -40 C. The kick bench ran the Miller buffer's circuit, a scratch copy of the commit before the new buffer, at slow_cold and finished every line, and so did that circuit with a 1 pF capacitor (a dip of 45.3 mV at 20 pF, close to the 46 mV of the failing deck), a switch 2.5 times as wide and 1 ns edges, and the same run with abstol or chgtol at ngspice's defaults. Saved nodes of the new circuit at slow_cold and slow_cold_fast_passives show the detector saturated through every kick. Its base (sense) dips by 13 to 16 mV and its collector (start) rises by at most 4 mV from 8 mV, so the injector stays off and the circuit does not fail there. The failing deck could not be rebuilt to make it recur. Once every DC analysis solved at reltol 1e-6, the kick transient at that tolerance stopped 0.5 ns after its start in the detector at every corner, so the deck keeps 1e-4 in an option line of its own, as the start-up deck does. At the crossing of ff, -40 C and 3.6 V with bcs passives it then stopped with "timestep too small" in the detector 3 ns after the second connection into 50 pF, the case described above (``signoff sim benches/crossings.toml kick --samples 0 --corner fast_hot --at temp=-40``). The same deck passed there with KLU and, with the default solver, with its step capped at 5 ns, with the same dip of 35.9 mV and a settling within 0.00006% (copies of the deck), so the solver fails and not the circuit. The detector sits in hard saturation while the loop runs (V_BC of 0.92 V at slow_cold with more base than collector current, from an operating point of the whole circuit), which is where the solver struggles. The kick deck now solves with KLU and passes at every corner of the project and at every crossing (doc/crossings.rst).

Operating point at sf, 85 C and 3.6 V at reltol 1e-6
-----------------------------------------------------

With every DC analysis at reltol 1e-6, the psrr, stability and trim benches at sf, 85 C and 3.6 V failed their operating point from nothing through dynamic gmin, true gmin, source and transient stepping, ending in NaN on every node (``signoff sim benches/crossings.toml psrr stability trim --samples 0 --corner sf_hot``, extracted core). Copies of a deck holding only the operating point converged at reltol 1e-4 and with gmin at 1e-10, and failed at 1e-5, with KLU, with gminsteps=200, srcsteps=200, gminfactor=2, itl1=1000, vntol=1e-7, pivrel=1e-2 with pivtol=1e-15, and abstol=1e-12. gmin at 1e-10 moved the output at code 32 by 160 uV at tt and 120 uV at fast_hot, so it is not taken. The temperature sweep there passes, and so do both ramps. The case stays open on signoff/pending. With the start-up detector out of saturation the psrr and stability decks still fail there in the same way, with a singular matrix at an internal node of an R_main unit, while the trim bench's operating point at code 32 solves (``signoff sim benches/crossings.toml psrr stability trim --samples 0 --corner sf_hot``).


DC solutions stopped short of the true one
------------------------------------------

With reltol=1e-4 in the spice options, ngspice accepted DC solutions up to about 80 uV from the true ones. The temperature sweep with nominal devices showed it as a step between two neighbouring points, whose size and place changed from run to run. The largest distance of a sweep point from the line through its two neighbours (tc.kink_uv, from okeref/tckink.py) was 51.7 uV at -30 C at tt, 51.1 uV at -35 C at slow_cold and 51.3 uV at -25 C at fast_hot. Every analysis now solves at reltol=1e-6 in the spice options, and the start-up deck sets its own tolerance for its transient. The same three runs then gave 5.1, 4.9 and 5.4 uV, each at 80 C, where the curve's own curvature grows towards the hot end, and the distance changes smoothly from point to point along the whole sweep. Each run took 15 to 17 s at either tolerance. The box figures moved from 4.909, 17.545 and 14.488 ppm/C to 4.459, 17.082 and 14.124 ppm/C. Both sets of runs were ``signoff sim signoff/okeref.toml tc --corner tt,slow_cold,fast_hot --samples 0`` on the extracted core, with the sweep still run from 85 C down to -40 C. The row tc_kink holds the kink to 10 uV at every sample.

1 ms ramp stopped at the loop's snap at ss and 85 C
---------------------------------------------------

The 1 ms start-up ramp at ss, 85 C and 3.0 V with wcs passives stopped with "timestep too small" at 524.6 us, at a supply of 1.574 V, in an m-group HBT of the extracted okeref_cgen (``signoff sim signoff/okeref.toml startup --corner slow_cold --at temp=85 --at tramp=1m``). The same ramp on the schematic core passed, settled within 0.0005% with a peak 0.098% above the final value (the same command with ``--schematic``). A copy of the deck that saved the core's nodes showed what happens there. Until the supply reaches about 1.57 V the mirror has too little headroom, and the loop stays below its unstable equilibrium, with node k creeping up to 0.45 V and the m-group emitter at a few millivolts while the injector holds the mirror's gate line at 0.77 V. Then the loop snaps on. On the schematic core the m-group emitter rose from 4 mV to 150 mV within about 0.15 us, and the detector cut the injection about 10 ns later. ngspice integrates that snap only just. On the extracted core the run stopped at the start of the snap with the default solver at reltol 1e-4, and at its end, in the start-up detector, at 1e-6 with either solver. It passed with the default solver at 1e-5, with KLU at 1e-4, and with the default solver at 1e-4 once the extracted capacitors of okeref_cgen under 0.1 fF were left out. Leaving out only the capacitors of the rppd bodies, which Magic extracts as floating nodes, did not help.

The start-up deck now solves its transient with KLU at reltol 1e-4, in an option line of its own. With it all 25 start-up runs at the five CI corners passed (both ramps, and the 1 ms ramp at -40 C and at 85 C, ``signoff sim signoff/okeref.toml startup --corner tt,slow_cold,fast_hot,slow_cold_fast_passives,sf_cold --samples 0``), and so did the 1 ms ramp at the other four crossings. The case itself settled within 0.0004% with a peak of 0.098%. A run took 25 to 45 s, against 59 s on average in the last whole CI run with the default solver. The snap stays in the circuit and its integration has little margin, so a change of the start-up or the mirror can bring the failure back. The row startup_slow_hot runs the case in CI.

First point of the temperature sweep at sf and 3.0 V
----------------------------------------------------

The tc bench on sf transistors at 3.0 V with typical passives trimmed to code 35 and then failed the first point of its sweep, 85 C, through dynamic gmin, true gmin and source stepping (``signoff sim benches/crossings.toml tc --corner sf_cold --samples 0``, which sweeps at 3.0 V whatever the corner's temperature). The last node voltages held Newton iterates of kilovolts on the taps and on the tree's inner nodes, with r3_cmc's vmax warnings across R_ref, and source stepping ended on a singular matrix at the noise node NOI of a tree gate's NMOS. The solution exists, since a DC sweep of the supply from 3.3 to 3.0 V at 85 C and code 35 solved every point and put the buffer's input on tap35. An operating point solved from nothing at 85 C and 3.0 V failed at 16 of the 64 codes, with KLU and with the default solver alike, and at 25 C and 3.0 V it failed at 20 of them. gmin at 1e-11 and 1e-10, gminfactor=3 (23 of 64 codes failed), itl1=400, gshunt=1e-12, pivrel=0.1 and direct iteration from the trim's solution did not mend it. These runs were copies of the tc bench's deck at sf, extracted core.

The tc bench swept from -40 C up to 85 C for a while. An operating point solved from nothing at -40 C and 3.0 V on sf converged at all 64 codes, and the sweep from -40 C reached 85 C at each of the 16 codes that failed from nothing at 85 C and at 4 of the 20 that failed at 25 C (copies of the deck again). The upward sweep was slower. At tt in one process it took 14 to 17 s against 7 to 8 s for the downward one (a timing copy of the bench, ``signoff sim`` at tt and slow_cold), because a few of its steps in the heat lose their continuation with a singular matrix at an internal node of an R_main unit, and ngspice solves them from nothing again. With the model bench's whole-circuit sweeps, which went upward for the same reason, that cost about 28 core-minutes of CI. Starting both legs at 25 C cost as much and left a start that failed at 20 of the 64 codes. The tc bench and the model bench's whole-circuit sweeps now start at 85 C, and a sweep that fails there runs once more from -40 C in the same process, counted by the figure aid_cold_start. At sf_cold the tc bench took the cold start and gave the same figures as the upward sweep alone (4.676 ppm/C, kink 4.699 uV), and the model bench took it at two of its three codes, with model.error_mv at 0.0166 mV (``signoff sim signoff/okeref.toml tc model --samples 0 --corner tt,sf_cold``). This mends the case and not its cause. An operating point solved from nothing at 25 C or 85 C on sf transistors fails at about a quarter of the codes, so the level bench, the trim bench and the heat of this sweep can meet it again once a sample or a change of the circuit moves the code. The corner sf_cold of signoff/okeref.toml and its row tc_sf run the case in CI. The model bench's whole circuit sweeps from 85 C down as well and failed at sf_cold in the same way (``signoff sim signoff/okeref.toml model --corner sf_cold --samples 0``). A copy of benches/model.py that swept its comparison from -40 C up passed there, with model.error_mv at 0.0625 mV, and at tt with 0.0311 mV, before the row-band changes of vlog and the buffer.

1 ms ramp at sf, -40 C and 3.6 V
--------------------------------

With the row-band vlog rail and buffer in place, the 1 ms ramp at sf, -40 C and 3.6 V stopped with "timestep too small" at 482 us, at the loop's snap, in an m-group HBT of the extracted okeref_cgen (``signoff sim benches/crossings.toml startup --samples 0 --corner sf_hot``, whose row startup_fast_cold moves the corner to -40 C). Copies of the start-up deck at that case stopped in the start-up detector at reltol 1e-5 with the default solver and with KLU, and passed with KLU at 1e-4 and the step capped at a five-thousandth of the ramp instead of a two-thousandth, settled within 0.00008% with a peak of 0.058%. That cap doubles the time of every 1 ms run, about 6 core-minutes of CI, so the deck keeps the two-thousandth and the case stays open on signoff/pending. With the start-up detector out of saturation and the 1 ms ramp at reltol 1e-5 (entry "Start-up detector in deep saturation" below), the same ramp settles within 0.00008% at the two-thousandth, and the row startup_sf_cold_high runs it in CI.


Trim codes solved from nothing at every code
--------------------------------------------

The trim bench's DC sweep of the code fell back on gmin stepping from nothing at each of the 64 codes, about 1300 Newton iterations and 4 s a code, 305 s at tt. The cause is the level inputs on the current-fed vlog rail. A code step moves a trim pin by the whole supply, and Newton's first iterates after it pull vlog far from its level, since only the mirror unit's 10 uA and the strips hold it. The tree alone with vlog from an ideal source stepped through all 64 codes by continuation (1646 iterations in all), and with vlog from a 10 uA source it fell back at 60 of them. A limit of 400 iterations a point (itl2), the pins driven through 100 Ohm or 1 MOhm, the keepers left out, and a code ramped in sixteenths between whole codes did not mend it, and the ramp failed outright halfway between two codes, where the level inputs draw more than the rail gives. These runs were scratch decks at tt, extracted core.

The trim deck now ties vlog through 10 Ohm to its own running level, read from an operating point at code 32, at each half code of its sweep, and reads every code at the whole code that follows, where the tie carries no current and adds nothing to the matrix. A tie 7 mV off the running level (2.2 V) failed at every code again, so the deck takes the level from the circuit. At tt the bench took 23 s alone, where the sweep from nothing had taken 305 s beside five other benches, and it gave every figure the same to 0.1 uV (``signoff sim signoff/okeref.toml trim --corner tt``, extracted core). At slow_cold_fast_passives the continuation still fails at every code, with a singular matrix at an internal node of an R_main unit, and it failed at 4 of 8 codes even with the tie held on throughout, so that corner still solves every code from nothing (66 fallbacks, 150 to 180 s). The five corners gave the figures of the last whole CI run.

Operating points from nothing cost most of CI
---------------------------------------------

An operating point of the whole reference from nothing takes about 1300 Newton iterations of dynamic gmin stepping at tt, about 4 s, and half of them come with the tree, whose 300 PSP devices also make each iteration 1.7 times as long (1.25 s and 675 iterations with the tree replaced by a wire to tap32). Most of the hard steps lie between a gmin of 1e-6 and 1e-8, where the loop comes on and the trim pin nodes of the level inputs turn NaN in the Newton iterates. The level bench solves two such points a run and the tc bench two and a sweep, at 95 runs each. Three ways to make the point cheaper were tried in scratch decks at tt and not taken. ngspice's own settings changed the count without a trend (gminfactor from 2 to 30 gave 925 to 1318 iterations, and itl1, reltol at 1e-4, abstol, vntol and rshunt left it as it was), and source stepping and spice3 gmin stepping failed. Nodesets at the running point, on 48 nodes of the loop, buffer and level inputs or on every node, left direct iteration failing and gmin stepping as long, and every node's nodeset made the run 97 s. A tie of vlog to 2.2 V and of the mirror's gate line to avdd less 1.574 V through 10 Ohm for the first point of a two-point sweep, released at the second, took 547 iterations at tt and agreed within 0.1 uV, but at slow_cold, where the gate line sits 0.1 V lower, the release fell back on gmin stepping twice and took 2250 iterations. With both ties set to that corner's own levels (1.3215 and 2.2245 V) it still took 2094, and a tie of vlog alone did the same there. ngspice's transient operating point (optran with gmin and source stepping off, 10 to 30 us with the supply on or ramped over 10 us) stopped with "timestep too small" and NaN on the mirror's nodes. The tree's 126 NMOS gate halves, which add little at a vlog of 2.2 V, were left out once to see what the tree costs, and the two points took as many iterations as before.

A DC analysis in ngspice always starts from nothing, so the runs now solve no point twice where one analysis can carry it. The AC and transient decks read I_op from their own analysis's operating point instead of an extra one, and the tc bench takes the code from its reading at code 32 without solving the verify, which is the level bench's figure.

With the standby circuits in place the point from nothing took about 2000 iterations, about 5 s alone at tt, and again without a trend in the gmin factor (1995 to 2381 iterations from 2 to 20 at tt, slow_cold sample 12 and fast_hot sample 3, copies of the level deck). The release that failed above came in one step. The python benches now start every operating point from a held start (benches/held.inc). Eight nodes of the loop, the buffer and vlog are tied through 10 Ohm to their running levels at tt and code 32, which follow avdd and the temperature, and a DC sweep of one source weakens every tie tenfold a step over eleven steps and drops it at the last, whose point is the circuit's own. It took 489 to 789 iterations at tt, slow_cold, fast_hot, sf_cold and slow_cold_fast_passives and at the two samples above, and gave the same output, I_op and vlog to the printed seven digits, including slow_cold sample 12, whose point from nothing fails at a gmin factor of 3. Ties on fourteen nodes took longer, and on two nodes about twice as long. A temperature sweep starts one step above 85 C with the ties on and drops them at 85 C, where ties at the 27 C levels either fell back on gmin stepping or, at sf_cold, found another solution 1 V away, while ties that follow the temperature passed at all seven cases with every point within 0.02 uV of the sweep from nothing, in 427 to 842 iterations against about 2200 (slow_cold sample 12 fell back and still agreed). A run whose held start fails solves from nothing as before, and aid_held and aid_unheld count both. With it the level bench at tt took 4.4 s a run alone against 14.2 s, and the tc bench 6.8 s against 12.8 s, with every figure the same (``signoff sim signoff/okeref.toml level tc model --corner tt``, extracted core, and single runs of the same folders). A nested sweep starts each outer step from nothing, so the model bench's whole-circuit runs now sweep each supply on its own from the held start. A held start of the core deck alone took more iterations than its start from nothing and is not used.

Start-up detector in deep saturation
------------------------------------

The detector HBT had its collector on start, pulled up by about 2 uA, and its base on sense, so while running it sat with V_CE of 7 mV and V_BC of 0.80 to 0.92 V. Its collector-base junction conducted and its base took part of the sense current, and every cold transient that stopped, stopped in it. The detector now sits under an NMOS cascode with its gate on sense, and sense reaches the base through an NMOS diode, so the collector stays at or above the base. Two diode HBTs on the base take the current above V_BE/R_th, the detector copies half of it, and a PMOS and an NMOS mirror turn that current into a pull-down on start. While running the collector-base junction is reversed by 8 to 62 mV at the five corners, and the injector carries 12 pA at fast_hot. A sweep of the sense current on the cell alone put the release within 0.05 uA of the old cell's at four corners (``signoff sim signoff/okeref.toml startup --samples 0``, extracted core, and scratch decks of the cell).

The first version kept the pull-up's gate on sense. With the diode in place sense sits one V_GS high even at a small current, the pull-up's V_SG fell, and the loop passed half its current only at 2.43 V of supply at tt. The pull-up's gate now sits on the detector's base, and the loop passes half its current at 1.49 to 1.86 V in the 1 ms ramp. The largest gate-source voltage is now 2.99 V, the pull-up's at fast_hot.

With the new detector the 1 ms ramp at ss, -40 C and 3.0 V with bcs passives stopped with "timestep too small" at 618 us, at the start of the loop's snap, in an m-group HBT of the extracted okeref_cgen, with KLU at reltol 1e-4, and so did sf at 85 C. With the step cap at a thousandth of the ramp instead of a two-thousandth the same case passed, and ss, 85 C and 3.0 V with bcs passives stopped instead, so the snap passes or fails with the step sequence at that tolerance. KLU at 1e-5 passed all 25 ramps of the five corners (``signoff sim signoff/okeref.toml startup --samples 0`` at each corner, with the ramps at -40 C and 85 C that the rows startup_fast_cold and startup_slow_hot name), and the default solver at 1e-4 passed the 13 ramps of CI's rows in about a quarter more time than KLU at 1e-5, so the 1 ms ramp now solves with KLU at 1e-5. The 10 us ramp keeps 1e-4, and the deck in that form passed all 25 ramps again. KLU is no longer needed to pass the cold transients. Copies of the start-up and kick decks with the default solver passed both ramps at slow_cold, slow_cold_fast_passives, sf_cold and ff at -40 C and every kick at those corners, with the same figures, in about twice the time, so both decks keep KLU for its speed.

Standby left gates across the whole supply
------------------------------------------

The first standby circuit followed the plan's switches and put the vlog rail's strip behind an NMOS cut on awake. The standby deck at fast_hot, with a watch of every sg13_hv device's gate-source and gate-drain voltage, then read 3.59 V on xmhold's gate, 3.57 V from xmout's gate to its drain, 3.45 to 3.49 V from the mirror's cascode gates to their drains and 3.48 V on the injector. An NMOS cut on awake with its drain on a node that rises to avdd in standby sees the whole supply from gate to drain, so every such cut now sits under an NMOS whose gate is on vlog, which holds its source below vlog less a threshold. The mirror's gate lines float to within 0.15 V of avdd with no current, so a copy of a quarter of the vlog divider's current holds them near 3.2 V at fast_hot, and a 2 pF plate from avdd lifts that copy while the supply ramps, where the gate lines follow avdd and read 3.47 V without it. A strip cut on awake also latches vlog near one threshold at power-up, where awake is vlog, so the strip's cut follows the start-up detector instead. The runs were ``signoff sim signoff/okeref.toml standby`` at each corner, extracted core.

The buffer's output device in standby and at a wake
---------------------------------------------------

With vout pulled to avss in standby, xmout's drain followed vout and its gate sat at avdd. An NMOS cut on awake in the output let the drain fall with vout at a wake, a PMOS switch with its well on its source let it leak down to 0.1 V, and a switch that waited for the hold to let go left the same 3.43 to 3.50 V after it, since the first stage rails xmout's gate to avdd while vout starts from avss. A switch with its well on avdd kept the drain near 0.7 V by the body effect, a PMOS copy of the first stage's load into the drain kept it up, and a PMOS from xmout's gate to the drain limited the gate's rail, but each of those three left the operating point from nothing failing at ss, -40 C, in the psrr and level decks. A 2 MOhm rppd from avdd to xmout's drain keeps about 1 uA in the switch, so the drain stays about 0.4 V above vout whenever xmout is off, and the largest gate-drain voltage at fast_hot fell to 3.23 V on entry and 3.28 V in the ramp with stby high (last whole CI run).

Entry into standby drove vout up
--------------------------------

A run of the model bench's standby transients saw vout jump to 1.67 V at tt and 1.91 V at fast_hot for about 0.2 us at each entry, with 1.2 to 1.45 mA from avdd. As I_op fell, Q_C's base-emitter voltage fell with it, and the buffer, still biased, followed vout = inp - V_BE(Q_C) up towards inp. The core now stops and the buffer's bias line opens about 0.7 us after sleep, through an RC of 1 MOhm and 1 pF and two inverters in okeref_standby, so the hold has shut the output stage first, and vout now falls from its running value with no peak (standby deck at tt, sequence 1).

Operating points from nothing with the standby circuits
-------------------------------------------------------

With the standby circuits in place the operating point from nothing failed in gmin and source stepping at ss and -40 C, in one deck or another, with almost every change of the buffer's hold, of its output switch or of the start-up's cut, and passed again with another. vlog now has two sources, and its strip joins it only when the start-up detector releases, which the stepping crosses as a fold. Dynamic gmin stepping by a factor of 3 instead of 10 (the spice options) passed the psrr, noise, kick, trim and start-up decks at every corner. The stability deck, whose probe splits fb, still failed at slow_cold and passes with hints at the running levels of ten nodes (benches/nodeset.inc). The same hints in the start-up deck failed its solution at zero supply at slow_cold and slow_cold_fast_passives, and typical hints once lost the slow corner (entry "Fixed nodesets lose the slow corner"), so no other deck takes them. In the level and tc benches one mismatch sample at slow_cold failed at a factor of 3 and at ngspice's 10 and passed at 2, so their operating point is solved once more at 10 and then 2 after a failure (aid_retry). The standby deck solves no running point: it starts both sequences from zero supply and takes its running value from its own transient. The transient operating point with the supply ramped over 10 us solved at ss, -40 C with bcs passives, but left the psrr deck's 1 kHz figure at 53.8 dB against 81.7 dB, because the slow nodes had not settled, so it is not used.

The buffer's cut and the row band
---------------------------------

The cut that opens the buffer's bias line in standby sits under a clamp whose gate is on vlog, and vlog carries a little of avdd through its 3 MOhm standby source. At w = 4 um the two devices' resistance moved the cascode level with that ripple and took psrr_250k at slow_cold from 41.5 to 39.9 dB. At w = 20 um it is 41.5 dB again (psrr deck at slow_cold, extracted core).

A fast ramp starts the loop after it ends
-----------------------------------------

vlog comes from a 3 and 9 MOhm divider until the strip joins it, and the tree's wells and junctions put a few picofarads on it, so in the 10 us ramp vlog and awake lag the supply and the loop starts a few microseconds after the ramp ends, where the bias line then steps up and kicked vout through the Miller capacitor to 7.2% above its final value at slow_cold. An NMOS from vout to avss with its gate on missing holds vout down until the bias is there, and the 10 us ramp at slow_cold now stays below its final value, settled within 0.11% 50 us after the ramp against the 1% of the row. The 1 ms ramp still passes half of I_op at 1.35 to 1.82 V of supply (last whole CI run).

The 0.6 V output's first cut lost the cold operating points
-----------------------------------------------------------

A first cut of the 0.6 V output (okeref_divider, okeref_lowbuffer with a folded-cascode first stage and the main buffer's hold, one more mirror unit, its benches, rows and model) met the rows it was run against at tt. With it in place, the ramp with stby high at tt put 3.3002 V from gate to drain on the main buffer's xmcascode_inp, whose drain the hold keeps at avdd while its gate, the bias line, has no current and sits at avss, and a weak PMOS on present that lifts the bias line took that to 3.14 V. A clean-clone CI run of that circuit, stopped once these had failed and before the kick, standby, trim and model benches, lost the operating point from nothing at the cold corners in gmin, source and transient stepping: the noise deck at slow_cold and sf_cold, the psrr deck at sf_cold, the stability deck at slow_cold, sf_cold and slow_cold_fast_passives, the 10 us and 1 ms ramps at sf_cold, and 8 of the 31 tc runs at slow_cold, where the held start of the sweep and both of its starts from nothing failed. Hints at the low buffer's running levels did not mend the psrr deck at sf_cold. The cut is kept apart from this line until the low buffer's DC solution at the cold corners is mended, and signoff/pending lists the 0.6 V output as not built.
