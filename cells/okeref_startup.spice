* okeref_startup: current injection until a copy of I_op passes V_BE/R_th
.subckt okeref_startup avdd avss sense inj
* Self-heating is off. At 10 uA or less the rise is under 0.1 K, and its thermal node made operating points fail at the cold corner.

* detector, no latch
xthreshold sense avss avss rppd w=0.5u l=308u ; R_th 160 kOhm, releases at 1.6 times the unstable point of I_op
xdetector start sense avss avss npn13G2 Nx=1 selft=0 ; steals the pull-up current once the sense copy passes V_BE/R_th

* injector
xpullup start sense avdd avdd sg13_hv_pmos w=0.5u l=10u ; about 2 uA, strong enough to start the loop by 1.8 V of supply in the cold and still sunk by the detector once running, gate on sense so V_SG stays below 3.3 V
xdiode start start avss avss sg13_hv_nmos w=1u l=4u ; holds the detector collector under 1 V
xinjector inj start avss avss sg13_hv_nmos w=10u l=4u ; ten times the pull-up current into the mirror input
xwire_start start avss cparasitic c=5f
.ends okeref_startup
