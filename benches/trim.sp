Okeref trim ladder, every code at the corner's supply and temperature
.include dut.inc
.option klu
vavdd avdd 0 {vdd}

* Hold on vlog for the step between codes. A code step moves a level input's pin by the whole supply,
* and Newton's first iterates pull the current-fed vlog rail so far that ngspice fell back on gmin
* stepping from nothing at every code, 64 operating points a corner. At each half code of the sweep
* this source ties vlog through 10 Ohm to its own running level, and at each whole code it carries
* no current and adds nothing to the matrix, so every figure comes from the circuit alone.
vhold held 0 2.2
bhold 0 xdut.vlog i=2*(v(code) - floor(v(code)))*0.1*(v(held) - v(xdut.vlog))

.save v(vout) v(xdut.inp) v(xdut.vlog) v(code)
.save @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]
.save v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31) v(xdut.tap32) v(xdut.tap33) v(xdut.tap34) v(xdut.tap35) v(xdut.tap36) v(xdut.tap37) v(xdut.tap38) v(xdut.tap39) v(xdut.tap40) v(xdut.tap41) v(xdut.tap42) v(xdut.tap43) v(xdut.tap44) v(xdut.tap45) v(xdut.tap46) v(xdut.tap47) v(xdut.tap48) v(xdut.tap49) v(xdut.tap50) v(xdut.tap51) v(xdut.tap52) v(xdut.tap53) v(xdut.tap54) v(xdut.tap55) v(xdut.tap56) v(xdut.tap57) v(xdut.tap58) v(xdut.tap59) v(xdut.tap60) v(xdut.tap61) v(xdut.tap62) v(xdut.tap63)

.control
* A failed point must fail the run, not fall back on a transient operating point.
optran 1 1 1 0 0 0

* running level of vlog at code 32, for the hold
op
let vlog_running = v(xdut.vlog)
alter vhold dc = $&vlog_running

* One DC sweep in half codes, each point solved from the one before, the mismatch draw stays.
* Code c is held at c - 0.5 and read at c.
dc vcode -0.5 63 0.5
let n = length(v(vout))
if n <> 128
  echo trim: the sweep solved $&n of 128 points, so no figure is printed
else
  let iop_all = (@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6
  let vout_code = vector(64)
  let iop_code = vector(64)
  let inp_code = vector(64)
  let misread = 0
  let index = 0
  while index < 64
    let point = 2*index + 1
    if abs(v(code)[point] - index) > 1e-9
      let misread = misread + 1
    end
    let vout_code[index] = v(vout)[point]
    let iop_code[index] = iop_all[point]
    let inp_code[index] = v(xdut.inp)[point]
    let index = index + 1
  end

  * every code lands on its own tap, within a quarter step
  * a point that is not its own whole code counts as a wrong tap too
  let quarter_step = (v(xdut.tap63)[1] - v(xdut.tap0)[1])/(4*63)
  let wrong_taps = misread
  let index = 0
  while index < 64
    let point = 2*index + 1
    if abs(inp_code[index] - v(xdut.tap$&index)[point]) > quarter_step
      let wrong_taps = wrong_taps + 1
    end
    let index = index + 1
  end

  let steps = vout_code[1,63] - vout_code[0,62]
  let step_max_mv = vecmax(abs(steps))*1000
  let centre = (vout_code[31] + vout_code[32])/2
  let span_down_mv = (centre - vout_code[0])*1000
  let span_up_mv = (vout_code[63] - centre)*1000
  let iop_ua = iop_code[32]
  let iop_min_ua = vecmin(iop_code)
  let iop_max_ua = vecmax(iop_code)
  let vout_code0_v = vout_code[0]
  let vout_code31_v = vout_code[31]
  let vout_code32_v = vout_code[32]
  let vout_code63_v = vout_code[63]
  print step_max_mv span_down_mv span_up_mv wrong_taps
  print iop_ua iop_min_ua iop_max_ua
  print vout_code0_v vout_code31_v vout_code32_v vout_code63_v

  * the curve against the code alone, from a plot of its own
  set sweep_plot = $curplot
  setplot new
  let code = vector(64)
  let vout_code = {$sweep_plot}.vout_code
  setscale code
  wrdata trim_output.txt vout_code
end
.endc
.end
