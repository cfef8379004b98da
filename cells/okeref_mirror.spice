* okeref_mirror: cascoded, degenerated PMOS mirror in units of 10 uA
.subckt okeref_mirror avdd avss iop k rtop comp bias buf sense vlog sleep hold

* input, two units with the cascode bias resistor
xdegen_in1 avdd source_in1 avss rppd w=1u l=96u ; 25 kOhm, 0.25 V at 10 uA, so the resistors set the ratio and the PMOS noise is divided down
xdegen_in2 avdd source_in2 avss rppd w=1u l=96u
xmain_in1 drain_in1 gate source_in1 avdd sg13_hv_pmos w=40u l=2u ; W/L 20 for 0.2 V overdrive, large area for matching and flicker
xmain_in2 drain_in2 gate source_in2 avdd sg13_hv_pmos w=40u l=2u
xcascode_in1 gate iop drain_in1 avdd sg13_hv_pmos w=20u l=1u ; overdrive like the main device, short for headroom
xcascode_in2 gate iop drain_in2 avdd sg13_hv_pmos w=20u l=1u
xbias_in gate iop avss rppd w=1u l=77u ; 20 kOhm, 0.4 V at 20 uA keeps every main device saturated under its cascode

* node k, six units
xdegen_k1 avdd source_k1 avss rppd w=1u l=96u
xdegen_k2 avdd source_k2 avss rppd w=1u l=96u
xdegen_k3 avdd source_k3 avss rppd w=1u l=96u
xdegen_k4 avdd source_k4 avss rppd w=1u l=96u
xdegen_k5 avdd source_k5 avss rppd w=1u l=96u
xdegen_k6 avdd source_k6 avss rppd w=1u l=96u
xmain_k1 drain_k1 gate source_k1 avdd sg13_hv_pmos w=40u l=2u
xmain_k2 drain_k2 gate source_k2 avdd sg13_hv_pmos w=40u l=2u
xmain_k3 drain_k3 gate source_k3 avdd sg13_hv_pmos w=40u l=2u
xmain_k4 drain_k4 gate source_k4 avdd sg13_hv_pmos w=40u l=2u
xmain_k5 drain_k5 gate source_k5 avdd sg13_hv_pmos w=40u l=2u
xmain_k6 drain_k6 gate source_k6 avdd sg13_hv_pmos w=40u l=2u
xcascode_k1 k iop drain_k1 avdd sg13_hv_pmos w=20u l=1u
xcascode_k2 k iop drain_k2 avdd sg13_hv_pmos w=20u l=1u
xcascode_k3 k iop drain_k3 avdd sg13_hv_pmos w=20u l=1u
xcascode_k4 k iop drain_k4 avdd sg13_hv_pmos w=20u l=1u
xcascode_k5 k iop drain_k5 avdd sg13_hv_pmos w=20u l=1u
xcascode_k6 k iop drain_k6 avdd sg13_hv_pmos w=20u l=1u

* I_ref into tap63, two units
xdegen_rtop1 avdd source_rtop1 avss rppd w=1u l=96u
xdegen_rtop2 avdd source_rtop2 avss rppd w=1u l=96u
xmain_rtop1 drain_rtop1 gate source_rtop1 avdd sg13_hv_pmos w=40u l=2u
xmain_rtop2 drain_rtop2 gate source_rtop2 avdd sg13_hv_pmos w=40u l=2u
xcascode_rtop1 rtop iop drain_rtop1 avdd sg13_hv_pmos w=20u l=1u
xcascode_rtop2 rtop iop drain_rtop2 avdd sg13_hv_pmos w=20u l=1u

* Q_C feed into fb, two units
xdegen_comp1 avdd source_comp1 avss rppd w=1u l=96u
xdegen_comp2 avdd source_comp2 avss rppd w=1u l=96u
xmain_comp1 drain_comp1 gate source_comp1 avdd sg13_hv_pmos w=40u l=2u
xmain_comp2 drain_comp2 gate source_comp2 avdd sg13_hv_pmos w=40u l=2u
xcascode_comp1 comp iop drain_comp1 avdd sg13_hv_pmos w=20u l=1u
xcascode_comp2 comp iop drain_comp2 avdd sg13_hv_pmos w=20u l=1u

* NMOS cascode bias, buffer bias and start-up sense, one unit each
xdegen_bias avdd source_bias avss rppd w=1u l=96u
xdegen_buf avdd source_buf avss rppd w=1u l=96u
xdegen_sense avdd source_sense avss rppd w=1u l=96u
xmain_bias drain_bias gate source_bias avdd sg13_hv_pmos w=40u l=2u
xmain_buf drain_buf gate source_buf avdd sg13_hv_pmos w=40u l=2u
xmain_sense drain_sense gate source_sense avdd sg13_hv_pmos w=40u l=2u
xcascode_bias bias iop drain_bias avdd sg13_hv_pmos w=20u l=1u
xcascode_buf buf iop drain_buf avdd sg13_hv_pmos w=20u l=1u
xcascode_sense sense iop drain_sense avdd sg13_hv_pmos w=20u l=1u

* vlog rail in the tree's strip, one unit
xdegen_rail avdd source_rail avss rppd w=1u l=96u
xmain_rail drain_rail gate source_rail avdd sg13_hv_pmos w=40u l=2u
xcascode_rail vlog iop drain_rail avdd sg13_hv_pmos w=20u l=1u ; saturated up to about 2.3 V at slow_cold and 2.27 V at ss, 85 C, 3.0 V, holds vlog's low-frequency ripple near -80 dB

* gate lines held in standby
* With no current the gate lines float to within 0.2 V of avdd, and every cascode whose drain falls to avss would
* see more from gate to drain than the 3.3 V rating at 3.6 V. A small copy of the divider's current holds them lower.
xhold_switch iop sleep hold_drain avss sg13_hv_nmos w=1u l=0.6u ; closed only in standby
xhold_sink hold_drain hold avss avss sg13_hv_nmos w=1u l=4u ; a quarter of the divider's foot, about 0.1 uA into the input branch

* Gate lines, routed over an avdd plate. A load to avss makes them lag avdd in the row band, and every
* output's current then carries the ripple, which put tap63 at -43 dB at 100 kHz.
xwire_gate gate avdd cparasitic c=50f
xwire_iop iop avdd cparasitic c=50f
.ends okeref_mirror
