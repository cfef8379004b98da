* okeref_filter: RC noise filter between the tree and the buffer input
.subckt okeref_filter sel inp avss

* R_f, 180 kOhm
xrf1 sel rf1 avss rppd w=1u l=116u ; six 30 kOhm strips, with the tap and tree about 5 us at tt
xrf2 rf1 rf2 avss rppd w=1u l=116u ; same strip
xrf3 rf2 rf3 avss rppd w=1u l=116u ; same strip
xrf4 rf3 rf4 avss rppd w=1u l=116u ; same strip
xrf5 rf4 rf5 avss rppd w=1u l=116u ; same strip
xrf6 rf5 inp avss rppd w=1u l=116u ; same strip

* C_f, 20 pF with the bottom plate on avss
xcf1 inp avss cap_cmim w=57.7u l=57.7u ; four 5 pF plates, kT/C of 20 pF fits the noise budget
xcf2 inp avss cap_cmim w=57.7u l=57.7u ; same plate
xcf3 inp avss cap_cmim w=57.7u l=57.7u ; same plate
xcf4 inp avss cap_cmim w=57.7u l=57.7u ; same plate

xwire_inp inp avss cparasitic c=10f
.ends okeref_filter
