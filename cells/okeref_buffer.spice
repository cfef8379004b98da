* okeref_buffer: unity-gain output buffer, two-stage Miller amplifier
.subckt okeref_buffer inp fb vout bias avdd avss

* bias diode and current sinks
xmbias bias bias avss avss sg13_hv_nmos w=20u l=4u ng=2 ; takes the 10 uA bias at 0.2 V overdrive, so node bias stays near 0.8 V
xmtail tail bias avss avss sg13_hv_nmos w=16u l=4u ng=2 ; 8 uA tail, 0.8 of the bias diode
xmsink vout bias avss avss sg13_hv_nmos w=120u l=4u ng=12 ; 60 uA, the 20 uA of Q_C plus 40 uA through the output device

* input pair, fb on the diode side
xmfb load fb tail avss sg13_hv_nmos w=40u l=10u ng=4 ; 400 um2 for flicker noise and offset, its gm of 44 uS sets the white noise
xminp first inp tail avss sg13_hv_nmos w=40u l=10u ng=4 ; matches xmfb

* mirror load
xmload load load avdd avdd sg13_hv_pmos w=20u l=10u ng=2 ; 0.35 V overdrive keeps the mirror saturated under the output gate, gm half that of the pair
xmmirror first load avdd avdd sg13_hv_pmos w=20u l=10u ng=2 ; matches xmload

* output stage
xmout vout first avdd avdd sg13_hv_pmos w=300u l=0.5u ng=30 ; weak inversion at 40 uA for the largest gm, output pole near 2 MHz at 50 pF

* output held off until the bias current is there
xrhold_sense avdd missing avss rppd w=0.5u l=192u b=19 ; 2 MOhm, 1.7 uA at 3.3 V while running
xmhold_sense missing bias avss avss sg13_hv_nmos w=10u l=4u ; half the bias diode, 5 uA capable, so node missing sits near avss while running and rises once the bias is gone
xrhold_gate avdd present avss rppd w=0.5u l=192u b=19 ; 2 MOhm, carries current only while the bias is missing
xmhold_gate present missing avss avss sg13_hv_nmos w=2u l=1u
xmhold first present avdd avdd sg13_hv_pmos w=2u l=0.5u ; pulls the output device's gate to avdd, so vout can't follow the supply during a ramp

* compensation
xnulling first zero avss rppd w=1u l=76u ; 20 kOhm puts a left-half-plane zero near 1.3 MHz that lifts the phase at 50 pF
xmiller zero vout cap_cmim w=65u l=65u ; 6.3 pF, unity loop gain at 1.1 to 1.5 MHz, bottom plate on the low-impedance output

* wire loads
xwire_first first avss cparasitic c=5f
xwire_load load avss cparasitic c=5f
xwire_tail tail avss cparasitic c=5f
xwire_missing missing avss cparasitic c=5f
xwire_present present avss cparasitic c=5f
xwire_plate vout avss cparasitic c=40f
.ends okeref_buffer
