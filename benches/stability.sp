Okeref buffer loop gain by Tian's method, code 32, load cload
.include okeref_probed.inc

.param code=32 cload=20p
.include pins.inc

vavdd avdd 0 {vdd}
.option klu
xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 stby vout fb fb_amp okeref_probed
vstby stby 0 0
cload vout 0 {cload}

.include nodeset.inc

* probe between the compensator side (fb) and the buffer input (fb_amp)
vprobe fb_amp fb dc 0 ac 1
iprobe 0 fb_amp dc 0 ac 0


.save v(fb) v(fb_amp) i(vprobe) @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
* voltage injection, then current injection; I_op from the first run's operating point
ac dec 40 10 1g
set voltage_run = $curplot
let iop_at_op = vecmax((@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6)
echo iop_ua = $&iop_at_op
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

* Tian's loop gain from the two return ratios
let voltage_return = -{$voltage_run}.v(fb)/{$voltage_run}.v(fb_amp)
let current_return = i(vprobe)/(1-i(vprobe))
let loop_gain = (voltage_return*current_return-1)/(voltage_return+current_return+2)
let loop_magnitude = abs(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)

* a loop that never crosses unity gain leaves unity_phase undefined and voids the run
meas ac unity_hz when loop_magnitude=1 fall=1
meas ac unity_phase find loop_phase when loop_magnitude=1 fall=1
let pm_deg = 180+unity_phase
print pm_deg
wrdata loop_gain.txt loop_magnitude loop_phase
.endc
.end
