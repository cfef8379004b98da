Okeref supply rejection of vout and of the buffer input, code 32, 20 pF load
.include dut.inc
vavdd avdd 0 dc {vdd} ac 1
.option klu
.save v(vout) v(xdut.inp) @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
* one sweep for the figures and the curve, ten points a decade through 1, 10, 100 and 250 kHz
ac dec 10 10 10meg
let iop_at_op = vecmax((@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6)
echo iop_ua = $&iop_at_op
let vout_db = db(v(vout))
let inp_db = db(v(xdut.inp))
meas ac vout_1k find vout_db at=1k
meas ac vout_10k find vout_db at=10k
meas ac vout_100k find vout_db at=100k
meas ac vout_250k find vout_db at=250k
meas ac inp_1k_db find inp_db at=1k
meas ac inp_10k_db find inp_db at=10k
meas ac inp_100k_db find inp_db at=100k
meas ac inp_250k_db find inp_db at=250k
let psrr_db = -vout_1k
let psrr_10k_db = -vout_10k
let psrr_100k_db = -vout_100k
let psrr_250k_db = -vout_250k
print psrr_db psrr_10k_db psrr_100k_db psrr_250k_db
wrdata supply_rejection.txt mag(v(vout)) mag(v(xdut.inp))
.endc
.end
