* okeref: 1.000 V current-mode reference, top level
.subckt okeref avdd avss trim0 trim1 trim2 trim3 trim4 trim5 stby vout

* current generator and its mirror
xmirror avdd avss iop k tap63 fb vcn bufbias sense vlog sleep hold okeref_mirror
xcgen k iop vcn avss okeref_cgen
xbias vcn sleep_late avss okeref_bias
xstartup avdd avss sense iop sleep awake vlog running okeref_startup

* reference resistor and compensator
xrref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 bot avss okeref_rref
xcomp bot fb vout avss okeref_comp

* tap selection and output
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 trim0 trim1 trim2 trim3 trim4 trim5 sel vlog rail_foot avss okeref_tree
xfilter sel inp avss okeref_filter
xbuffer inp fb vout bufbias sleep awake awake_late vlog avdd avss okeref_buffer

* standby, vlog's own source and the rail's foot
xstandby stby vlog sleep awake sleep_late awake_late rail_foot avss running hold avdd avss okeref_standby

* long top-level wires
xwire_tap63 tap63 avss cparasitic c=10f
xwire_fb fb avss cparasitic c=10f
xwire_vout vout avss cparasitic c=20f
.ends okeref
