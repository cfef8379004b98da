Okeref standby and wake, code 32, 20 pF load
.include ../cells/okeref.spice
.param code=32 cload=20p sequence=1
.include pins.inc

* Both sequences ramp the supply from zero in 10 us. Sequence 1 keeps stby low, enters standby at 150 us, wakes
* at 350 us, then takes a 2 us standby pulse at 460 us. Sequence 2 holds stby high through the ramp, wakes at
* 115 us and runs on for 200 us.
.param entry = {sequence == 1 ? 150u : 0}
.param wake = {sequence == 1 ? 350u : 115u}
.param pulse = {sequence == 1 ? 460u : 1}
.param finish = {sequence == 1 ? 563u : 316u}
.csparam sequence={sequence}
.csparam entry={entry}
.csparam wake={wake}
.csparam pulse={pulse}
.csparam finish={finish}

vavdd avdd 0 dc {vdd} pwl(0 0 10u {vdd})

* stby at avdd levels with 20 ns edges through 10 kOhm
vrun run_logic 0 dc 0 pwl(0 0 150u 0 150.02u 1 350u 1 350.02u 0 460u 0 460.02u 1 462u 1 462.02u 0)
vramp ramp_logic 0 dc 0 pwl(0 1 115u 1 115.02u 0)
bstby stby_drive 0 v=v(avdd)*(sequence == 1 ? v(run_logic) : v(ramp_logic))
rstby stby_drive stby 10k

xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 stby vout okeref
cload vout 0 {cload}


* Breakpoints every 25 ns for 10 us after each wake and 5 us after each entry, and every 10 ns for the first
* 2 us of each wake. The loop's snap at a wake and its collapse at an entry stopped the step at sf, -40 C with
* 50 ns breakpoints after the wakes alone, and the snap after the 2 us pulse with 25 ns.
vsnap1 snap1 0 pulse(0 1 {wake} 25n 25n 0 50n 200)
vsnap2 snap2 0 pulse(0 1 {pulse + 2u} 25n 25n 0 50n 200)
vsnap3 snap3 0 pulse(0 1 {entry} 25n 25n 0 50n 100)
vsnap4 snap4 0 pulse(0 1 {pulse} 25n 25n 0 50n 100)
vfine1 fine1 0 pulse(0 1 {wake} 10n 10n 0 20n 100)
vfine2 fine2 0 pulse(0 1 {pulse + 2u} 10n 10n 0 20n 100)
rfine1 fine1 0 1k
rfine2 fine2 0 1k
rsnap1 snap1 0 1k
rsnap2 snap2 0 1k
rsnap3 snap3 0 1k
rsnap4 snap4 0 1k

.option klu
.save v(vout) v(avdd) i(vavdd) v(stby) v(stby_drive)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.save v(drive0) v(drive1) v(drive2) v(drive3) v(drive4) v(drive5)
.save @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames

* The transient starts from its solution at zero supply and runs at reltol 1e-4, with its step capped at 0.5 us
* and the edges and the breakpoints forcing the fine steps.
option reltol=1e-4
tran 50n $&finish 0 0.5u
let iop = @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]
let pins = (v(stby_drive) - v(stby) + v(drive0) - v(trim0) + v(drive1) - v(trim1) + v(drive2) - v(trim2) + v(drive3) - v(trim3) + v(drive4) - v(trim4) + v(drive5) - v(trim5))/10k
let supply = pins - i(vavdd)
let run_end = time[length(time) - 1]
if run_end < finish - 1n
  echo standby: the transient ended before its finish, so no figure is taken
  quit
end

* Running value from the transient itself, 140 us after the ramp in sequence 1 and 200 us after the wake in
* sequence 2, where the filter's 6 us has long settled. An operating point from nothing failed at ss, -40 C.
let running_at = entry - 0.5u
if sequence = 2
  let running_at = finish - 1u
end
meas tran vout_before find v(vout) at=$&running_at
set vout_running = "$&vout_before"

* idle current and outputs in standby
* standby begins at the end of the ramp in sequence 2
let idle_from = 109u
let idle_to = 110u
if sequence = 1
  let idle_from = entry + 99u
  let idle_to = entry + 100u
end
meas tran idle_avg avg supply from=$&idle_from to=$&idle_to
let standby_current_ua = idle_avg*1e6
let outputs_from = wake - 50u
meas tran standby_vout max v(vout) from=$&outputs_from to=$&wake
let standby_vout_mv = standby_vout*1e3
print standby_current_ua standby_vout_mv

* each wake, 100 us on
let settled = wake + 100u
meas tran vout_wake find v(vout) at=$&settled
meas tran peak_wake max v(vout) from=$&wake to=$&settled
meas tran iop_at_wake find iop at=$&settled
let wake_settle_pct = 100*abs(vout_wake - $vout_running)/$vout_running
let wake_peak_pct = 100*(peak_wake - $vout_running)/$vout_running
let iop_wake_ua = iop_at_wake*1e6
print wake_settle_pct wake_peak_pct iop_wake_ua
if sequence = 1
  let back = pulse + 2u
  let settled = back + 100u
  meas tran vout_pulse find v(vout) at=$&settled
  meas tran peak_pulse max v(vout) from=$&back to=$&settled
  meas tran iop_at_pulse find iop at=$&settled
  let wake_settle_pct = 100*abs(vout_pulse - $vout_running)/$vout_running
  let wake_peak_pct = 100*(peak_pulse - $vout_running)/$vout_running
  let iop_wake_ua = iop_at_pulse*1e6
  print wake_settle_pct wake_peak_pct iop_wake_ua
end
wrdata standby.txt v(vout) v(avdd) v(stby) iop
.endc
.include hazards.inc
.end
