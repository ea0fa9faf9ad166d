snip comparator bench

* supply through a small resistance
vsup supply 0 dc {vdd}
rsup supply vdd 10

* clock with real edges, buffered by two inverters of standard-cell size on their own supply
vlogic logic 0 dc {vdd}
vclk ckin 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
xp1 ck1 ckin logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn1 ck1 ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xp2 ck ck1 logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn2 ck ck1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

* reference, 1 mV either side of 0.75 V on alternate decisions (it moves mid-reset)
vref refsrc 0 pulse(0.749 0.751 62.5n 0.3n 0.3n 49.7n 100n)
rref refsrc inn 100

* The divider is held 12 mV (at the tap) below the reference for 2 us, then ramped
* 24 mV in 6 us, 0.2 mV a decision. The model bench sets top_trip to the divider's own ratio
* times the reference.
.param top_trip=3.0
vtop topsrc 0 pwl(0 {top_trip-0.048} 2u {top_trip-0.048} 8u {top_trip+0.048})
rtop topsrc top 100
xdiv top inp 0 snip_divider

xcmp vdd 0 ck inp inn above snip_comparator

* next stage, a register input of standard-cell size
xp3 aboveb above logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn3 aboveb above 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.save v(logic) v(inp) v(inn) v(ck) v(above) i(vsup)

* The step is capped at 0.5 ns; ngspice took 0.1 ns from the print step before. The decision time
* at 1 mV of overdrive moves with the step at every cap, since the integration error adds to the
* latch's starting imbalance: at tt it read 2.397, 2.356, 2.327 and 2.324 ns at caps of 0.05, 0.1,
* 0.2 and 0.5 ns, and the offset -3.178, -3.178, -3.183 and -3.185 mV; at slow 0.5 ns moved the
* offset by 0.21 mV, about one decision's step of the ramp, and the decision time from 3.272 to
* 3.225 ns. The run takes about half the time of the 0.1 ns cap (comparator bench at tt, the caps
* run side by side on one core each).
.options klu
.control
* The decisions toggle while the tap is within 1 mV of the trip point. The first rise of above
* and its last fall bound that window, its centre gives the offset, and the decisions in its
* middle are made at 1 mV of overdrive either way.
* A failed meas keeps its old value, so each one starts from a sentinel and is checked.
set ok = 1
tran 0.1n 8u 0 0.5n
let vh = v(logic)[0]/2
let vhi = v(logic)[0]*0.9
let vlo = v(logic)[0]*0.1
set vh = $&vh
set vhi = $&vhi
set vlo = $&vlo

* kickback and supply current while the decisions hold
let tapmax = -1
let tapmin = 1
let isup = 1
meas tran tapmax max v(inp) from=1.9u to=1.95u
meas tran tapmin min v(inp) from=1.9u to=1.95u
meas tran isup avg i(vsup) from=1u to=2u
if tapmax < 0 | tapmin > 0.9 | isup > 0
  echo "error: kick or current not measured"
  set ok = 0
end
let kick = (tapmax - tapmin)*1000
let idd = -isup*1e6

* toggling window on the ramp
let tfirst = -1
let tlast = -1
meas tran tfirst when v(above)=$vh rise=1 from=2.01u
meas tran tlast when v(above)=$vh fall=last
if tfirst < 2.1u | tlast < tfirst
  echo "error: no toggling window on the ramp"
  set ok = 0
  let tfirst = 5u
  let tlast = 6u
end
let a1 = tfirst - 51n
let a2 = tfirst - 1n
let b1 = tlast - 51n
let b2 = tlast - 1n
let tapfirst = -1
let taplast = -1
let refavg = -1
meas tran tapfirst avg v(inp) from=$&a1 to=$&a2
meas tran taplast avg v(inp) from=$&b1 to=$&b2
meas tran refavg avg v(inn) from=1u to=2u
if tapfirst < 0.7 | taplast < 0.7 | refavg < 0.7
  echo "error: tap or reference not measured"
  set ok = 0
end
let offset = ((tapfirst + taplast)/2 - refavg)*1000
let window = (taplast - tapfirst)*1000

* decision times in the middle of the window
let tmid = (tfirst + tlast)/2
let trise = -1
let tfall = -1
meas tran trise when v(above)=$vhi rise=1 from=$&tmid
meas tran tfall when v(above)=$vlo fall=1 from=$&tmid
if trise < tmid | tfall < tmid
  echo "error: no decision in the window"
  set ok = 0
  let trise = tmid + 30n
  let tfall = tmid + 30n
end
let r1 = trise - 30n
let f1 = tfall - 30n
let ckrise = -1
let ckfall = -1
meas tran ckrise when v(ck)=$vh fall=1 from=$&r1
meas tran ckfall when v(ck)=$vh fall=1 from=$&f1
let rise = (trise - ckrise)*1e9
let fall = (tfall - ckfall)*1e9
if ckrise < r1 | ckfall < f1 | rise > 20 | fall > 20
  echo "error: decision not settled within 20 ns"
  set ok = 0
end
let slowest = rise
if fall > rise
  let slowest = fall
end

if $ok = 1
  echo "offset_mv = $&offset"
  echo "decision_rise_ns = $&rise"
  echo "decision_fall_ns = $&fall"
  echo "decision_ns = $&slowest"
  echo "kick_mv = $&kick"
  echo "idd_ua = $&idd"
  echo "window_mv = $&window"
end
.endc
.end
