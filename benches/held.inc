* Held start of the whole reference's operating point, for the python benches

* An operating point from nothing takes about 2000 Newton iterations of gmin stepping, while the loop's
* nodes find their levels. Eight of those nodes can be tied through 10 Ohm to their running levels at tt
* and code 32, which follow the temperature, and the circuit then solves in about 500 iterations.
* A DC sweep of vrelease from 0 to 11 weakens every tie tenfold a step and drops it at 11, so its last
* point is the circuit's own operating point. With vrelease at 12 the ties hold above 87.5 C alone, for a
* temperature sweep that starts at 90 C and takes its figures from 85 C down. vrelease sits at 11 in
* every other analysis, where each tie carries no current and adds nothing to the matrix.
vrelease release 0 11
.func held(level, node) {(v(release) < 10.5 ? 0.1*pwr(10, -v(release)) : (v(release) > 11.5 && temper > 87.5 ? 0.1 : 0))*(level - node)}

* levels below avdd follow the supply
bheld_iop 0 xdut.iop i=held(v(avdd) - 1.5741 + 0.0007*(temper - 27), v(xdut.iop))
bheld_gate 0 xdut.xmirror.gate i=held(v(avdd) - 1.1803 + 0.00076*(temper - 27), v(xdut.xmirror.gate))
bheld_bufbias 0 xdut.bufbias i=held(v(avdd) - 1.0289 - 0.00041*(temper - 27), v(xdut.bufbias))
bheld_vlog 0 xdut.vlog i=held(2.2242 + 0.00022*(temper - 27), v(xdut.vlog))
bheld_vcn 0 xdut.vcn i=held(1.6498 - 0.0019*(temper - 27), v(xdut.vcn))
bheld_fb 0 xdut.fb i=held(1.7032 - 0.00126*(temper - 27), v(xdut.fb))
bheld_inp 0 xdut.inp i=held(1.7031 - 0.00126*(temper - 27), v(xdut.inp))
bheld_vout 0 vout i=held(0.9953, v(vout))
