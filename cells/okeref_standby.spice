* okeref_standby: stby pin to sleep and awake at vlog level, vlog's own source and the rail's foot
.subckt okeref_standby stby vlog sleep awake sleep_late awake_late rail_foot rail_return running hold avdd avss

* pin input
xclamp stby vlog clamped avss sg13_hv_nmos w=1u l=0.6u ; gate on vlog keeps the 3.6 V pin off every inverter gate
xkeeper clamped stby_inverse vlog vlog sg13_hv_pmos w=0.5u l=4u ; long and weak so the clamp overrides it, restores the clamped high to vlog
xinput_nmos stby_inverse clamped avss avss sg13_hv_nmos w=2u l=0.6u ; wide against the input PMOS, trips well below the clamped high
xinput_pmos stby_inverse clamped vlog vlog sg13_hv_pmos w=0.5u l=1u ; narrow and long, sets the low trip point

* both phases
xsleep_nmos sleep stby_inverse avss avss sg13_hv_nmos w=1u l=0.6u ; same drivers as the tree's code lines
xsleep_pmos sleep stby_inverse vlog vlog sg13_hv_pmos w=2u l=0.5u
xawake_nmos awake sleep avss avss sg13_hv_nmos w=1u l=0.6u
xawake_pmos awake sleep vlog vlog sg13_hv_pmos w=2u l=0.5u

* late phases
* The core stops and the buffer's bias line opens about 1 us after the hold has shut the output stage, since a
* buffer still running as I_op falls follows vout = inp - V_BE(Q_C) up towards inp and drove vout to 1.6 V.
xdelay sleep delayed avss rppd w=0.5u l=192u b=9 ; 1 MOhm
xdelay_plate delayed avss cap_cmim w=25.8u l=25.8u ; 1 pF, with xdelay about 0.7 us to the inverters' trip point
xlate_inverse_nmos late_inverse delayed avss avss sg13_hv_nmos w=1u l=0.6u
xlate_inverse_pmos late_inverse delayed vlog vlog sg13_hv_pmos w=2u l=0.5u
xsleep_late_nmos sleep_late late_inverse avss avss sg13_hv_nmos w=1u l=0.6u
xsleep_late_pmos sleep_late late_inverse vlog vlog sg13_hv_pmos w=2u l=0.5u
xawake_late_nmos awake_late sleep_late avss avss sg13_hv_nmos w=1u l=0.6u
xawake_late_pmos awake_late sleep_late vlog vlog sg13_hv_pmos w=2u l=0.5u
xwire_sleep sleep avss cparasitic c=20f
xwire_awake awake avss cparasitic c=20f

* vlog without I_op
* Three quarters of avdd, so that awake opens the start-up's cut by about 2 V of a ramp and vlog stays below 3 V at 3.6 V.
xsource avdd vlog avss rhigh w=0.5u l=100u b=9 ; 3 MOhm, with xdivider 0.3 uA at 3.6 V
xdivider vlog hold avss rhigh w=0.5u l=100u b=29 ; 9 MOhm, same strip
xfoot hold hold avss avss sg13_hv_nmos w=4u l=4u ; diode for the mirror's gate-line hold, which copies its current
xboost avdd hold cap_cmim w=36u l=36u ; 2 pF, lifts the hold by about 0.7 uA while the supply ramps at 0.36 V/us, where the gate lines follow avdd

* rail's foot
* The strip joins vlog only once the start-up detector has released, so before that the divider alone sets vlog.
xrail_cut rail_foot running rail_return avss sg13_hv_nmos w=20u l=2u ; forty times the detector's diode, under 20 mV at 10 uA
.ends okeref_standby
