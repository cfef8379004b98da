Okeref start-up from 0 V supply, code 32, 20 pF load
.include dut.inc
.param tramp=10u
.csparam tramp={tramp}
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* The loop snaps on within about 0.2 us once the supply gives the mirror headroom. The extracted core's
* 1 ms ramp at ss, 85 C and 3.0 V stopped there with the default solver at reltol 1e-4 and with either
* solver at 1e-6, and passed with KLU at 1e-4, which the transient therefore uses.
.option klu reltol=1e-4
.save v(vout) i(vavdd) v(xdut.xstartup.start)
.save @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames

* running point at this corner and code
op
let vout_op = v(vout)
let iop_op_ua = (@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6
print vout_op iop_op_ua
set vout_running = "$&vout_op"

* Ramp from a solution at zero supply, not from the running point. The step is capped at 50 ns for
* the 10 us ramp and at a two-thousandth of the 1 ms one, where 50 ns took five minutes a run.
alter vavdd dc = 0
let stop = tramp + 60u
let tstep = 50n
if tramp/2000 > tstep
  let tstep = tramp/2000
end
tran $&tstep $&stop
let iop = @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

* settled value, supply current and I_op 50 us after the ramp
let settled = tramp + 50u
let window = tramp + 45u
meas tran vout_end find v(vout) at=$&settled
meas tran iop_end find iop at=$&settled
meas tran idd_avg avg i(vavdd) from=$&window to=$&settled
meas tran vout_peak max v(vout)

* I_op when the injector lets go for the last time
meas tran iop_release find iop when v(xdut.xstartup.start)=0.3 fall=last

let settle_pct = 100*abs(vout_end - $vout_running)/$vout_running
let peak_pct = 100*(vout_peak - $vout_running)/$vout_running
let idd_ua = -idd_avg*1e6
let iop_ua = iop_end*1e6
let iop_release_ua = iop_release*1e6
print settle_pct peak_pct idd_ua iop_ua iop_release_ua
wrdata startup.txt v(vout) v(avdd)
.endc
.include hazards.inc
.end
