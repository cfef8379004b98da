* okeref_buffer: unity-gain output buffer, two-stage amplifier with cascode compensation
.subckt okeref_buffer inp fb vout bias sleep awake awake_late vlog avdd avss
* The Miller capacitor feeds the source of the output-side cascode, not the output device's gate, so the
* gate stays referred to avdd above the dominant pole and supply ripple does not reach vout through V_SG.

* bias diode, cascode level and current sinks
xrlevel bias level avss rppd w=1u l=96u b=5 ; 150 kOhm, 1.5 V at 10 uA, so the cascode sources sit near 1.3 V at every corner, since I_op times an rppd holds and the cascode V_GS tracks the diode's
* In standby the cut lets the bias line rise towards avdd, which keeps the cascodes' gates within 3.3 V of load and first.
xlevel_clamp level vlog level_cut avss sg13_hv_nmos w=20u l=0.6u ng=2 ; gate on vlog shields the cut, wide so that vlog's ripple hardly moves the cascode level, which cost 1.9 dB at 250 kHz at w=4u
xlevel_cut level_cut awake_late sink avss sg13_hv_nmos w=20u l=0.6u ng=2 ; open in standby, as wide as xlevel_clamp
xsink_shunt sink sleep avss avss sg13_hv_nmos w=1u l=0.6u ; holds every current sink off in standby
xmbias sink sink avss avss sg13_hv_nmos w=20u l=4u ng=2 ; takes the 10 uA bias at 0.2 V overdrive, so node sink stays near 0.8 V
xmtail tail sink avss avss sg13_hv_nmos w=16u l=4u ng=2 ; 8 uA tail, 0.8 of the bias diode
xmsink vout sink avss avss sg13_hv_nmos w=120u l=4u ng=12 ; 60 uA, the 20 uA of Q_C plus 40 uA through the output device

* input pair, fb on the diode side
xmfb pair_fb fb tail avss sg13_hv_nmos w=40u l=10u ng=4 ; 400 um2 for flicker noise and offset, its gm of 44 uS sets the white noise
xminp pair_inp inp tail avss sg13_hv_nmos w=40u l=10u ng=4 ; matches xmfb

* cascodes
xmcascode_fb load bias pair_fb avss sg13_hv_nmos w=20u l=1u ng=2 ; weak inversion for a low source impedance, about 8 kOhm at 4 uA
xmcascode_inp first bias pair_inp avss sg13_hv_nmos w=20u l=1u ng=2 ; matches xmcascode_fb, its source takes the compensation current

* mirror load
xmload load load avdd avdd sg13_hv_pmos w=20u l=10u ng=2 ; 0.35 V overdrive keeps the mirror saturated under the output gate, gm half that of the pair
xmmirror first load avdd avdd sg13_hv_pmos w=20u l=10u ng=2 ; matches xmload

* output stage
xmout drain_out first avdd avdd sg13_hv_pmos w=120u l=0.5u ng=12 ; near weak inversion at 40 uA, no wider, because its gm sets the ringing of the loop through the cascode
* The switch opens while the bias is missing, so xmout's drain never follows vout to avss while the hold keeps
* xmout's gate at avdd.
xout_switch vout missing drain_out drain_out sg13_hv_pmos w=120u l=0.5u ng=12 ; as wide as xmout, its own well on its source
* xrfloor keeps about 1 uA in the switch, so xmout's drain stays about 0.4 V above vout whenever the first stage
* or the hold shuts xmout off with vout near avss, at a wake or after a ramp, and xmout's gate and drain never
* hold the full supply. A PMOS copy of the first stage's load in its place stalled the operating point at every corner.
xrfloor avdd drain_out avss rppd w=0.5u l=192u b=19 ; 2 MOhm, 1.2 uA into vout while running, which xmsink takes
xout_shunt vout sleep avss avss sg13_hv_nmos w=2u l=0.6u ; vout to avss in standby
xout_hold vout missing avss avss sg13_hv_nmos w=2u l=0.6u ; vout to avss until the bias is there, against the kick of the bias line through xmiller as the loop snaps on late in a fast ramp

* output held off until the bias current is there
xrhold_sense vlog missing avss rhigh w=0.5u l=100u b=33 ; 10 MOhm from vlog, so missing never rises above vlog, and only 0.2 uA from the rail while running
xmissing_set missing awake vlog vlog sg13_hv_pmos w=1u l=0.5u ; raises missing at once on entry, where xrhold_sense alone took 2 us and let vout jump
xmhold_sense missing sink avss avss sg13_hv_nmos w=10u l=4u ; half the bias diode, 5 uA capable, so node missing sits near avss while running and rises once the bias is gone
* The hold stays on through standby, with no cut, since nothing else keeps xmout's gate at avdd once the first stage has no current.
xrhold_gate avdd present avss rhigh w=0.5u l=100u b=67 ; 20 MOhm, 0.15 uA in standby into the floor, carries current only while the bias is missing
xhold_clamp present vlog hold_clamped avss sg13_hv_nmos w=2u l=0.6u ; gate on vlog, so xmhold_gate's drain never sees the full supply while running
xmhold_gate hold_clamped missing floor avss sg13_hv_nmos w=2u l=1u
xhold_floor floor floor avss avss sg13_hv_nmos w=1u l=1u ; keeps present a threshold above avss, so xmhold's gate stays within 3.3 V of avdd
xpresent_plate present avdd cap_cmim w=6u l=6u ; 55 fF, so missing's fall at a wake can't kick present below avss through xmhold_gate
xmhold first present avdd avdd sg13_hv_pmos w=2u l=0.5u ; pulls the output device's gate to avdd, so vout can't follow the supply during a ramp

* compensation
xmiller pair_inp vout cap_cmim w=75u l=75u ; 8.4 pF, unity loop gain at 0.7 to 1.0 MHz, bottom plate on the low-impedance output
xrdamping first damping avss rppd w=1u l=60u ; 16 kOhm damps the loop from vout through xmiller, the cascode and xmout, which rang at 5 to 15 MHz without it
xcdamping damping avdd cap_cmim w=64u l=64u ; 6.1 pF to avdd, not avss, so the gate still follows the supply

* wire loads
xwire_first first avss cparasitic c=5f
xwire_load load avss cparasitic c=5f
xwire_tail tail avss cparasitic c=5f
xwire_pair_fb pair_fb avss cparasitic c=5f
xwire_pair_inp pair_inp avss cparasitic c=10f
xwire_sink sink avss cparasitic c=5f
xwire_damping damping avss cparasitic c=5f
xwire_missing missing avss cparasitic c=5f
xwire_present present avss cparasitic c=5f
xwire_plate vout avss cparasitic c=40f
.ends okeref_buffer
