Okeref R_ref and trim ladder alone, tap step from one operating point
xdut tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ bot 0 okeref_rref

* the mirror's copy of I_op from avdd, and Q_S's base-emitter voltage under bot
vavdd avdd 0 {vdd}
iref avdd tap63 dc 20u
vbot bot 0 dc 0.7

.control
op
let tap = vector(64)
let n = 0
while n < 64
  let tap[n] = v(tap$&n)
  let n = n + 1
end
let step = tap[1,63] - tap[0,62]
let centre_v = (tap[31] + tap[32])/2 - v(bot)
let step_max_mv = vecmax(abs(step))/centre_v*1000
print centre_v
print step_max_mv
.endc
.end
