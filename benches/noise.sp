Okeref output noise from 10 Hz to 100 kHz into 20 pF at code 32
.include dut.inc
vavdd avdd 0 dc {vdd} ac 1

.control
set wr_singlescale
set wr_vecnames
op
let iop_ua = (@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6
let vout_v = v(vout)
print iop_ua vout_v

noise v(vout) vavdd dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
wrdata noise_density.txt noise1.onoise_spectrum
.endc
.end
