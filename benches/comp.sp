Okeref compensator, V_BE(Q_S) - V_BE(Q_C) from -40 to 85 C at 20 uA each
xdut bot fb vout 0 okeref_comp
* the mirror's two copies of I_op come from avdd
vavdd avdd 0 {vdd}
ibot avdd bot dc 20u
ifb avdd fb dc 20u
vvout vout 0 dc 1.0
.save v(bot) v(fb)

.control
dc temp -40 85 1
let offset = v(bot) - (v(fb) - 1.0)
let tc_ppm = (vecmax(offset) - vecmin(offset)) / (1.0 * 125) * 1e6
let offset_mv = offset[67] * 1e3
print tc_ppm offset_mv
.endc
.end
