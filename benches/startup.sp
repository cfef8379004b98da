Okeref start-up from 0 V supply, code 32, 20 pF load
.include dut.inc
.param tramp=10u
.csparam tramp={tramp}
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* The loop snaps on within about 0.2 us once the supply gives the mirror headroom. With KLU at reltol 1e-4
* the 1 ms ramp at ss, -40 C and 3.0 V with bcs passives stopped there. KLU at 1e-5 and the default solver
* at 1e-4 both passed every ramp of the five corners, KLU in four fifths of the time, so the 1 ms ramp
* solves with KLU at 1e-5. The 10 us ramp, whose 50 ns step is fine against its snap, keeps 1e-4. The running
* point solves at the options' 1e-6, where its gmin stepping passed at every corner and at 1e-4 it did not.
.option klu
.save v(vout) v(avdd) i(vavdd) v(xdut.xstartup.start) v(xdut.xstartup.base) v(xdut.xstartup.collector)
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

option reltol=1e-4

* Ramp from a solution at zero supply, not from the running point. The step is capped at 50 ns for
* the 10 us ramp and at a two-thousandth of the 1 ms one, where 50 ns took five minutes a run.
alter vavdd dc = 0
let stop = tramp + 60u
let tstep = 50n
if tramp/2000 > tstep
  let tstep = tramp/2000
end
if tramp > 100u
  option reltol=1e-5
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
let settle_pct = 100*abs(vout_end - $vout_running)/$vout_running
let peak_pct = 100*(vout_peak - $vout_running)/$vout_running
let idd_ua = -idd_avg*1e6
let iop_ua = iop_end*1e6
print settle_pct peak_pct idd_ua iop_ua

* detector's collector-base voltage while running
let detector_vbc = v(xdut.xstartup.base) - v(xdut.xstartup.collector)
meas tran detector_vbc_max_v max detector_vbc from=$&window to=$&settled

* Each crossing below is measured only where the run holds it, because a measure that finds nothing
* keeps its old value and would void the figures printed with it.
let run_end = time[length(time) - 1]
if run_end < settled
  echo startup: the transient ended before the settled time, so no crossing is measured
else
  * supply at which I_op first passes half its final value
  let half_iop = iop_end/2
  if iop[0] < half_iop
    if vecmax(iop) > half_iop
      meas tran supply_half_iop_v find v(avdd) when iop=$&half_iop rise=1
    else
      echo supply_half_iop_v: I_op never reached half its final value
    end
  else
    echo supply_half_iop_v: I_op started above half its final value
  end

  * I_op when the release stage pulls the injector gate down for the last time
  let start_final = v(xdut.xstartup.start)[length(time) - 1]
  if vecmax(v(xdut.xstartup.start)) > 0.3
    if start_final < 0.3
      meas tran iop_release find iop when v(xdut.xstartup.start)=0.3 fall=last
      let iop_release_ua = iop_release*1e6
      print iop_release_ua
    else
      echo iop_release_ua: the injector gate stayed above 0.3 V at the end of the run
    end
  else
    echo iop_release_ua: the injector gate never rose to 0.3 V
  end
end
wrdata startup.txt v(vout) v(avdd)
.endc
.include hazards.inc
.end
