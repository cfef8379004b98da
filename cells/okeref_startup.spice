* okeref_startup: current injection until a copy of I_op passes V_BE/R_th
.subckt okeref_startup avdd avss sense inj sleep awake vlog running
* Self-heating is off. At 10 uA or less the rise is under 0.1 K, and its thermal node made operating points fail at the cold corner.

* detector, no latch
xshift sense sense base avss sg13_hv_nmos w=4u l=1u ; lifts sense one V_GS above the base to bias xcascode
xthreshold base avss avss rppd w=0.5u l=308u ; R_th 160 kOhm, releases at 1.6 times the unstable point of I_op
xsink1 base base avss avss npn13G2 Nx=1 selft=0 ; diode, takes the sense current above V_BE/R_th, so no base is driven by a current
xsink2 base base avss avss npn13G2 Nx=1 selft=0 ; second diode, so the detector carries half of the excess
xdetector collector base avss avss npn13G2 Nx=1 selft=0 ; 2 to 3.5 uA while running
xcascode load sense collector avss sg13_hv_nmos w=1u l=1u ; a quarter of xshift at a quarter of its current, holds the collector within 0.1 V of the base

* The detector's collector sits near its base, too high to turn an NMOS off, so a mirror turns its current into a pull-down on start.
xload load load avdd avdd sg13_hv_pmos w=2u l=2u ; 1:1 copy of the detector current
xcopy copy load avdd avdd sg13_hv_pmos w=2u l=2u ; same as xload
xcopy_switch running sleep copy copy sg13_hv_pmos w=2u l=0.5u ; open in standby, so xcopy's drain stays a threshold above vlog while its gate floats near avdd
xdrive running running avss avss sg13_hv_nmos w=1u l=2u ; diode for xrelease, long so that 2 uA gives it 0.9 V
xrelease start running avss avss sg13_hv_nmos w=10u l=1u ; twenty times xdrive, able to sink about 50 uA while running, so start stays within 4 mV of avss

* injector
* The release does not rest on start's high level or on the pull-up's current, only on xrelease sinking far more
* than the pull-up gives.
xpullup avdd pullup avss rppd w=0.5u l=192u b=9 ; 1 MOhm, about 2 uA at 3.3 V, brings I_op to half early in a slow ramp
xpullup_clamp pullup vlog pullup_cut avss sg13_hv_nmos w=2u l=0.6u ; gate on vlog, so the cut below it never sees the full supply in standby
xpullup_cut pullup_cut awake start avss sg13_hv_nmos w=2u l=0.6u ; open in standby, so the pull-up draws nothing
xinhibit start sleep avss avss sg13_hv_nmos w=1u l=1u ; holds the injector off in standby
xdiode start start avss avss sg13_hv_nmos w=1u l=4u ; holds start under 1 V
xinjector inj start avss avss sg13_hv_nmos w=10u l=4u ; ten times the pull-up current into the mirror input
xwire_start start avss cparasitic c=5f
.ends okeref_startup
