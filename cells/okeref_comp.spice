* okeref_comp: sensing diode Q_S under R_ref and compensator diode Q_C in the buffer loop
.subckt okeref_comp bot fb vout avss
* Self-heating is off. At 10 uA or less the rise is under 0.1 K, and its thermal node made operating points fail at the cold corner.

* Q_S, four instances at 5 uA each
xsensing1 bot bot avss avss npn13G2 Nx=1 selft=0 ; same instance count and current as Q_C, so their V_BE drifts cancel
xsensing2 bot bot avss avss npn13G2 Nx=1 selft=0
xsensing3 bot bot avss avss npn13G2 Nx=1 selft=0
xsensing4 bot bot avss avss npn13G2 Nx=1 selft=0

* Q_C, four instances at 5 uA each
xcompensator1 fb fb vout avss npn13G2 Nx=1 selft=0
xcompensator2 fb fb vout avss npn13G2 Nx=1 selft=0
xcompensator3 fb fb vout avss npn13G2 Nx=1 selft=0
xcompensator4 fb fb vout avss npn13G2 Nx=1 selft=0

* reverse clamp across Q_C
xclamp vout vout fb avss sg13_hv_nmos w=10u l=0.6u ; conducts once vout rises a threshold above fb, so the Q_C junction never reverses by 0.8 V
.ends okeref_comp
