Okeref current generator alone, box temperature coefficient of I_op times a string of the rppd unit
xdut k iop vcn 0 okeref_cgen

* I_op held near the whole circuit's mirror input, three times it fed back into k
vhold hold 0 dc {vdd-1.57}
viop hold iop dc 0
fmirror 0 k viop 3

* cascode gate from the bias diodes at 10 uA, through an ideal buffer
ibias 0 replica dc 10u
xbias_diode replica replica bias_base 0 sg13_hv_nmos w=10u l=1u
xbias_base bias_base bias_base 0 0 npn13G2 Nx=1 selft=0
evcn vcn 0 replica 0 1

* a copy of I_op into 170 units, about 1 V at 20 uA
fcopy 0 string viop 1
xstring1 string string_1 unit_ten
xstring2 string_1 string_2 unit_ten
xstring3 string_2 string_3 unit_ten
xstring4 string_3 string_4 unit_ten
xstring5 string_4 string_5 unit_ten
xstring6 string_5 string_6 unit_ten
xstring7 string_6 string_7 unit_ten
xstring8 string_7 string_8 unit_ten
xstring9 string_8 string_9 unit_ten
xstring10 string_9 string_10 unit_ten
xstring11 string_10 string_11 unit_ten
xstring12 string_11 string_12 unit_ten
xstring13 string_12 string_13 unit_ten
xstring14 string_13 string_14 unit_ten
xstring15 string_14 string_15 unit_ten
xstring16 string_15 string_16 unit_ten
xstring17 string_16 0 unit_ten

.subckt unit_ten top bottom
xunit1 top node1 0 rppd w=2u l=2u
xunit2 node1 node2 0 rppd w=2u l=2u
xunit3 node2 node3 0 rppd w=2u l=2u
xunit4 node3 node4 0 rppd w=2u l=2u
xunit5 node4 node5 0 rppd w=2u l=2u
xunit6 node5 node6 0 rppd w=2u l=2u
xunit7 node6 node7 0 rppd w=2u l=2u
xunit8 node7 node8 0 rppd w=2u l=2u
xunit9 node8 node9 0 rppd w=2u l=2u
xunit10 node9 bottom 0 rppd w=2u l=2u
.ends unit_ten

* The loop also rests at zero current and on an unstable point at a quarter of the running one.
* The start-up source injects into k only while I_op is below 10 uA, so it is off wherever I_op
* passes the check below. Both halves of the sweep start at 27 C, where the first point solves fastest.
bstart 0 k i = 60u*max(0, 1 - i(viop)/10u)

.save v(string) i(viop)

.control
dc temp 27 85 1
meas dc hot_vmax max v(string)
meas dc hot_vmin min v(string)
meas dc hot_imax max i(viop)
meas dc hot_imin min i(viop)
dc temp 27 -40 -1
meas dc cold_vmax max v(string)
meas dc cold_vmin min v(string)
meas dc cold_imax max i(viop)
meas dc cold_imin min i(viop)

let v27 = v(string)[0]
let iop_ua = i(viop)[0]*1e6
let iop_min_ua = min(dc1.hot_imin, cold_imin)*1e6
let iop_max_ua = max(dc1.hot_imax, cold_imax)*1e6
let vmax = max(dc1.hot_vmax, cold_vmax)
let vmin = min(dc1.hot_vmin, cold_vmin)
let tc_ppm = (vmax - vmin)/(v27*125)*1e6
print iop_ua iop_min_ua iop_max_ua v27
if iop_min_ua > 16 & iop_max_ua < 24
  print tc_ppm
else
  echo I_op leaves 20 uA +-20%, so the loop rests on a wrong equilibrium and no figure is taken
end
.endc
.end
