snip divider bench

* top driven through a small resistance, stepped by 10 mV at 1 us
vtop topsrc 0 dc 3.0 pwl(0 3.0 1u 3.0 1.0003u 3.01)
rtop topsrc top 10
xdiv top tap 0 snip_divider

* next stage, the comparator held in reset against the 0.75 V reference
vsup vdd 0 dc {vdd}
vref ref 0 dc 0.75
xcmp vdd 0 vdd tap ref above snip_comparator

.save v(top) v(tap) i(vtop)

.control
* a failed meas keeps the value set before it, so each one starts from a sentinel and is checked
set ok = 1

* ratio and current at 3.0 V and at the top of the regulation window
op
let ratio = v(top)/v(tap)
let idiv30 = -i(vtop)*1e6
set ratio = $&ratio
set idiv30 = $&idiv30
alter vtop dc = 3.15
op
let idiv315 = -i(vtop)*1e6
set idiv315 = $&idiv315
alter vtop dc = 3.0

* step response, against the final value that the ratio gives. The step's corners are breakpoints,
* and a 1 ns cap gave the same figures to five digits as 0.1 ns at tt in an eighth of the time
* (signoff sim of this bench at tt, schematic, 415d869).
tran 1n 10u
let tapstart = -1
let tap50 = -1
let tap1u = -1
let tapmin = -1
let topend = -1
meas tran tapstart find v(tap) at=0.99u
meas tran tap50 find v(tap) at=1.05u
meas tran tap1u find v(tap) at=2u
meas tran tapmin min v(tap) from=1.001u to=10u
meas tran topend find v(top) at=10u
if tapstart < 0.7 | tap50 < 0.7 | tap1u < 0.7 | tapmin < 0.7 | topend < 2.9
  echo "error: step response not measured"
  set ok = 0
end
let tapend = topend/$ratio
let stepsize = tapend - tapstart
let error50 = (tap50 - tapend)/stepsize*100
let error1u = (tap1u - tapend)/stepsize*100
let errorworst = (tapmin - tapend)/stepsize*100

if $ok = 1
  echo "ratio = $ratio"
  echo "idiv_ua = $idiv30"
  echo "idiv_315_ua = $idiv315"
  echo "tap_error_pct = $&error50"
  echo "tap_error_1us_pct = $&error1u"
  echo "tap_error_worst_pct = $&errorworst"
end
.endc
.end
