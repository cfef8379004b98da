Okeref supply rejection at 1 kHz, code 32, 20 pF load
.include dut.inc
vavdd avdd 0 dc {vdd} ac 1
.save v(vout) @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
op
let iop_ua = (@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6
print iop_ua

ac lin 1 1k 1k
let psrr_db = -db(v(vout))
print psrr_db

* the curve for the datasheet, after the figure
ac dec 10 10 10meg
wrdata supply_rejection.txt mag(v(vout))
.endc
.end
