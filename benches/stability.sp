Okeref buffer loop gain by Tian's method, code 32, load cload
.include okeref_probed.inc

.param code=32 cload=20p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)}

* trim pins at avdd levels through 10 kOhm
btrim0 drive0 0 v={bit0}*v(avdd)
btrim1 drive1 0 v={bit1}*v(avdd)
btrim2 drive2 0 v={bit2}*v(avdd)
btrim3 drive3 0 v={bit3}*v(avdd)
btrim4 drive4 0 v={bit4}*v(avdd)
btrim5 drive5 0 v={bit5}*v(avdd)
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k
rtrim4 drive4 trim4 10k
rtrim5 drive5 trim5 10k

vavdd avdd 0 {vdd}
xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 vout fb fb_amp okeref_probed
cload vout 0 {cload}

* probe between the compensator side (fb) and the buffer input (fb_amp)
vprobe fb_amp fb dc 0 ac 1
iprobe 0 fb_amp dc 0 ac 0


.save v(fb) v(fb_amp) i(vprobe) @n.xdut.xcgen.xcascode.nsg13_hv_nmos[ids]

.control
op
let iop_ua = @n.xdut.xcgen.xcascode.nsg13_hv_nmos[ids]*1e6
print iop_ua

* voltage injection, then current injection
ac dec 40 10 1g
set voltage_run = $curplot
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
.endc
.end
