* Small netlist for the model bench's device groups, written for its tests
.subckt okeref_cgen k iop vcn avss
X1 k base avss avss npn13g2 nx=1 selft=0
X2 k base avss avss npn13g2 nx=1 selft=0
X3 collector k emitter avss npn13g2 nx=1 selft=0
X4 collector k emitter avss npn13g2 nx=1 selft=0
X5 collector k emitter avss npn13g2 nx=1 selft=0
X6 avss avss avss avss npn13g2 nx=1 selft=0
X10 k net_1 avss rppd l=2u w=2u b=0
X11 net_1 base avss rppd l=2u w=2u b=0
X12 base net_2 avss rppd l=2u w=2u b=0
X13 net_2 net_3 avss rppd l=2u w=2u b=0
X14 net_3 avss avss rppd l=2u w=2u b=0
X15 emitter net_4 avss rppd l=2u w=2u b=0
X16 net_4 avss avss rppd l=2u w=2u b=0
X17 avss avss avss rppd l=2u w=2u b=0
X18 net_9 net_9 avss rppd l=2u w=2u b=0
.ends okeref_cgen
.subckt okeref_rref tap0 tap1 tap2 bot avss
X0 tap1 tap2 avss rppd l=2u w=2u b=0
X1 tap0 tap1 avss rppd l=2u w=2u b=0
X2 tap0 net_7 avss rppd l=2u w=2u b=0
X3 net_7 bot avss rppd l=2u w=2u b=0
.ends okeref_rref
