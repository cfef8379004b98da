Okeref supply rejection at 1 kHz, code 32, 20 pF load
.include dut.inc
vavdd avdd 0 dc {vdd} ac 1
.save v(vout) @n.xdut.xcgen.xcascode.nsg13_hv_nmos[ids]

.control
op
let iop_ua = @n.xdut.xcgen.xcascode.nsg13_hv_nmos[ids]*1e6
print iop_ua

ac lin 1 1k 1k
let psrr_db = -db(v(vout))
print psrr_db
.endc
.end
