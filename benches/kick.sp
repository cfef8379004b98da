Okeref sampling kick, a 2 pF column capacitor connected to vout once a line, code 32, load cload
.include dut.inc
vavdd avdd 0 {vdd}
* The transient solves with KLU at reltol=1e-4. With the start-up detector out of saturation the default
* solver passes every cold corner as well, with the same figures, but takes about twice as long.
.option klu reltol=1e-4

* column ADC sampling capacitor, emptied to avss between lines
csample sample 0 2p
xreset sample empty 0 0 sg13_hv_nmos w=2u l=0.6u

* transmission gate from vout, closed for 1 us every 5 us from 2 us on
xpass_n vout connect sample 0 sg13_hv_nmos w=4u l=0.6u
xpass_p vout disconnect sample avdd sg13_hv_pmos w=8u l=0.5u

* gate drives with 3 ns edges, the capacitor emptied from 0.5 us after each line to 0.5 us before the next
vconnect connect 0 pulse(0 {vdd} 2u 3n 3n 1u 5u)
vdisconnect disconnect 0 pulse({vdd} 0 2u 3n 3n 1u 5u)
vempty empty 0 pulse({vdd} 0 1.5u 3n 3n 2u 5u)

.save v(vout) @n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]

.control
set wr_singlescale
set wr_vecnames
* six lines, the largest step 50 ns, the pulse edges force the fine steps
tran 50n 29.5u

* I_op at the transient's operating point
let iop_start = (@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] + @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids])*1e6
let iop_ua = iop_start[0]
print iop_ua

* running value before the first connection, then each line from the fourth on
let missing = 1e30
let vout_running = missing
meas tran vout_running avg v(vout) from=1u to=2u
let dip_mv = 0
let settle_pct = 0
let lost = 0
if vout_running = missing
  let lost = lost + 1
end
let line = 3
while line < 6
  let start = 2u + 5u*line
  let stop = start + 4u
  let sampled = start + 2u
  let vout_low = missing
  let vout_after = missing
  meas tran vout_low min v(vout) from=$&start to=$&stop
  meas tran vout_after find v(vout) at=$&sampled
  if vout_low = missing
    let lost = lost + 1
  end
  if vout_after = missing
    let lost = lost + 1
  end
  if lost = 0
    let dip = (vout_running - vout_low)*1000
    let distance = 100*abs(vout_after - vout_running)/vout_running
    if dip > dip_mv
      let dip_mv = dip
    end
    if distance > settle_pct
      let settle_pct = distance
    end
  end
  let line = line + 1
end

if lost > 0
  echo kick: $&lost measures found nothing, so no figure is printed
else
  print dip_mv settle_pct
  wrdata kick.txt v(vout)
end
.endc
.end
