* okeref_bias: gate bias of the I_op cascode
.subckt okeref_bias vcn sleep avss
* Self-heating is off. At 10 uA or less the rise is under 0.1 K, and its thermal node made operating points fail at the cold corner.
xdiode vcn vcn base avss sg13_hv_nmos w=10u l=1u ; half the I_op cascode at half its current, so one V_GS
xbase base base avss avss npn13G2 Nx=1 selft=0 ; one V_BE under the cascode keeps the m-group V_CB near zero over temperature
xshunt vcn sleep avss avss sg13_hv_nmos w=2u l=0.6u ; pulls vcn to avss in standby, which cuts the m-group's cascode and stops the loop
xwire_vcn vcn avss cparasitic c=10f
.ends okeref_bias
