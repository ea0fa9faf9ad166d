* snip_clkgen bench: phases, dead times, edges, gating and supply current

* supply ramps up from zero so that the start-up state is exercised
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 1

* 20 MHz clock, rising edges at multiples of 50 ns
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clks clk 50

* run as the controller would drive it (0.5 ns after ck rises), and at two odd instants:
* mid T1 at 513.7 ns and late T3 at 687.3 ns
vrun runs 0 pwl(0 0 250.5n 0 250.7n {vdd} 513.6n {vdd} 513.8n 0 687.2n 0 687.4n {vdd}
+ 800.5n {vdd} 800.7n 0 850.5n 0 850.7n {vdd})
rrun runs run 50

xdut vdd 0 clk run ck pa pb pc pd pz snip_clkgen

* comparator and controller clock pins
xlck ck 0 cparasitic c=30f

* three flying capacitors per phase; their top plates see about 1 kOhm to a stiff node, a
* stand-in for the charge-transfer switch. The bottom-plate parasitics return to the same
* source so that vfa and vfb carry all of the load charge. The load sources sit at 0 V (the
* capacitors are linear), so every node starts from zero and none is pushed during the ramp.
vfa fa 0 0
xfa1 ta1 pa cap_cmim w=40.8u l=40.8u
xfa2 ta2 pa cap_cmim w=40.8u l=40.8u
xfa3 ta3 pa cap_cmim w=40.8u l=40.8u
rfa1 ta1 fa 1k
rfa2 ta2 fa 1k
rfa3 ta3 fa 1k
xpa1 pa fa cparasitic c=15f
xpa2 pa fa cparasitic c=15f
xpa3 pa fa cparasitic c=15f

vfb fb 0 0
xfb1 tb1 pb cap_cmim w=40.8u l=40.8u
xfb2 tb2 pb cap_cmim w=40.8u l=40.8u
xfb3 tb3 pb cap_cmim w=40.8u l=40.8u
rfb1 tb1 fb 1k
rfb2 tb2 fb 1k
rfb3 tb3 fb 1k
xpb1 pb fb cparasitic c=15f
xpb2 pb fb cparasitic c=15f
xpb3 pb fb cparasitic c=15f

* six 70 fF auxiliary capacitors on each of pc and pd
vc cx 0 0
xc1 cx pc cap_cmim w=6.8u l=6.8u
xc2 cx pc cap_cmim w=6.8u l=6.8u
xc3 cx pc cap_cmim w=6.8u l=6.8u
xc4 cx pc cap_cmim w=6.8u l=6.8u
xc5 cx pc cap_cmim w=6.8u l=6.8u
xc6 cx pc cap_cmim w=6.8u l=6.8u
vd dx 0 0
xd1 dx pd cap_cmim w=6.8u l=6.8u
xd2 dx pd cap_cmim w=6.8u l=6.8u
xd3 dx pd cap_cmim w=6.8u l=6.8u
xd4 dx pd cap_cmim w=6.8u l=6.8u
xd5 dx pd cap_cmim w=6.8u l=6.8u
xd6 dx pd cap_cmim w=6.8u l=6.8u

* six 25 fF capacitors on pz
vz zx 0 0
xz1 zx pz cap_cmim w=4.08u l=4.08u
xz2 zx pz cap_cmim w=4.08u l=4.08u
xz3 zx pz cap_cmim w=4.08u l=4.08u
xz4 zx pz cap_cmim w=4.08u l=4.08u
xz5 zx pz cap_cmim w=4.08u l=4.08u
xz6 zx pz cap_cmim w=4.08u l=4.08u

.control
save v(vsup) v(clk) v(ck) v(pa) v(pb) v(pc) v(pd) v(pz) v(xdut.sclk) v(xdut.en) i(vsup) i(vfa) i(vfb) i(vc) i(vd) i(vz)
* every internal net of the cell, for the excursion check
set inner = ( cn cb n1 n2 na1 nb1 a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6
+ a1p a1n a2p a2n a3p a3n a4n a5p a5n a6n b1p b1n b2p b2n b3p b3n b4n b5p b5n b6n
+ wa wb wan wbn runb sn1 sclk sclkb m1 m2 m3 s1 s2 s3 en gpa gna ga1 ga2 ha1 ha2
+ gpb gnb gb1 gb2 hb1 hb2 dg ds1 ds2 dp cg cs1 cs2 cp zh z1 z2 z3 z5 zn )
save v(vdd)
foreach node $inner
  save v(xdut.$node)
end
tran 10p 1010n 0 20p uic

let failures = 0
let vnom = -1
meas tran vnom find v(vsup) at=300n > /dev/null
if vnom lt 0
  let failures = failures + 1
end
let vh = vnom/2
let v10 = 0.1*vnom
let v90 = 0.9*vnom

* steady cycle: clock rises at 400 ns and 450 ns
let tbf0 = -1
let tar = -1
let taf = -1
let tbr = -1
let tbf = -1
let tdf = -1
let tdr = -1
let tcf = -1
let tcr = -1
meas tran tbf0 when v(pb)=$&vh fall=1 td=395n > /dev/null
meas tran tar when v(pa)=$&vh rise=1 td=400n > /dev/null
meas tran taf when v(pa)=$&vh fall=1 td=400n > /dev/null
meas tran tbr when v(pb)=$&vh rise=1 td=400n > /dev/null
meas tran tbf when v(pb)=$&vh fall=1 td=440n > /dev/null
meas tran tdf when v(pd)=$&vh fall=1 td=400n > /dev/null
meas tran tdr when v(pd)=$&vh rise=1 td=400n > /dev/null
meas tran tcf when v(pc)=$&vh fall=1 td=425n > /dev/null
meas tran tcr when v(pc)=$&vh rise=1 td=425n > /dev/null

* pz around T4 (395 ns on) and T2 (420 ns on)
let tz4f = -1
let tz4r = -1
let tz2f = -1
let tz2r = -1
meas tran tz4f when v(pz)=$&vh fall=1 td=395n > /dev/null
meas tran tz4r when v(pz)=$&vh rise=1 td=395n > /dev/null
meas tran tz2f when v(pz)=$&vh fall=1 td=420n > /dev/null
meas tran tz2r when v(pz)=$&vh rise=1 td=420n > /dev/null

* flying-capacitor edges
let par10 = -1
let par90 = -1
let paf90 = -1
let paf10 = -1
let pbr10 = -1
let pbr90 = -1
let pbf90 = -1
let pbf10 = -1
meas tran par10 when v(pa)=$&v10 rise=1 td=400n > /dev/null
meas tran par90 when v(pa)=$&v90 rise=1 td=400n > /dev/null
meas tran paf90 when v(pa)=$&v90 fall=1 td=420n > /dev/null
meas tran paf10 when v(pa)=$&v10 fall=1 td=420n > /dev/null
meas tran pbr10 when v(pb)=$&v10 rise=1 td=425n > /dev/null
meas tran pbr90 when v(pb)=$&v90 rise=1 td=425n > /dev/null
meas tran pbf90 when v(pb)=$&v90 fall=1 td=445n > /dev/null
meas tran pbf10 when v(pb)=$&v10 fall=1 td=445n > /dev/null

* run sampling instant against ck and phase A
let tck = -1
let tsck = -1
let tclk = -1
meas tran tclk when v(clk)=$&vh rise=1 td=395n > /dev/null
meas tran tck when v(ck)=$&vh rise=1 td=395n > /dev/null
meas tran tsck when v(xdut.sclk)=$&vh rise=1 td=395n > /dev/null

* run enable reaches the gates before the first pz rise of each burst
let tstart = vector(3)
let tstart[0] = 240n
let tstart[1] = 562n
let tstart[2] = 812n
let en_lead_ns = 1
let w = 0
while w lt 3
  let ts = tstart[w]
  let ten = -1
  let tpz = -1
  meas tran ten when v(xdut.en)=$&vh rise=1 td=$&ts > /dev/null
  meas tran tpz when v(pz)=$&vh rise=1 td=$&ts > /dev/null
  if ten lt 0 or tpz lt 0
    let failures = failures + 1
  end
  if tpz - ten lt en_lead_ns
    let en_lead_ns = tpz - ten
  end
  let w = w + 1
end
let en_lead_ns = en_lead_ns*1e9

let times = vector(24)
let times[0] = tbf0
let times[1] = tar
let times[2] = taf
let times[3] = tbr
let times[4] = tbf
let times[5] = tdf
let times[6] = tdr
let times[7] = tcf
let times[8] = tcr
let times[9] = tz4f
let times[10] = tz4r
let times[11] = tz2f
let times[12] = tz2r
let times[13] = par10
let times[14] = par90
let times[15] = paf90
let times[16] = paf10
let times[17] = pbr10
let times[18] = pbr90
let times[19] = pbf90
let times[20] = pbf10
let times[21] = tck
let times[22] = tsck
let times[23] = tclk
let k = 0
while k lt 24
  if times[k] lt 0
    let failures = failures + 1
  end
  let k = k + 1
end

let dead_t2_ns = (tbr - taf)*1e9
let dead_t4_ns = (tar - tbf0)*1e9
let m1 = tdf - tar
let m2 = taf - tdr
let m3 = tcf - tbr
let m4 = tbf - tcr
let aux_margin_min_ns = m1
if m2 lt aux_margin_min_ns
  let aux_margin_min_ns = m2
end
if m3 lt aux_margin_min_ns
  let aux_margin_min_ns = m3
end
if m4 lt aux_margin_min_ns
  let aux_margin_min_ns = m4
end
let aux_margin_min_ns = aux_margin_min_ns*1e9
let pz_fall_margin_ns = tz4f - tbf0
if tz2f - taf lt pz_fall_margin_ns
  let pz_fall_margin_ns = tz2f - taf
end
let pz_fall_margin_ns = pz_fall_margin_ns*1e9
let pz_rise_margin_ns = tar - tz4r
if tbr - tz2r lt pz_rise_margin_ns
  let pz_rise_margin_ns = tbr - tz2r
end
let pz_rise_margin_ns = pz_rise_margin_ns*1e9
let pz_low_ns = tz4r - tz4f
if tz2r - tz2f lt pz_low_ns
  let pz_low_ns = tz2r - tz2f
end
let pz_low_ns = pz_low_ns*1e9
let edge_pa_rise_ns = (par90 - par10)*1e9
let edge_pa_fall_ns = (paf10 - paf90)*1e9
let edge_pb_rise_ns = (pbr90 - pbr10)*1e9
let edge_pb_fall_ns = (pbf10 - pbf90)*1e9
let ck_delay_ns = (tck - tclk)*1e9
let sample_after_ck_ns = (tsck - tck)*1e9
let sample_before_a_ns = (tar - tsck)*1e9

* parked windows: the start-up ramp, the time after it, and the two parkings
* (a measure that fails leaves its sentinel, which counts as activity)
let parked_pulses = 0
let hi_pa = vnom
let hi_pb = vnom
let hi_pz = vnom
meas tran hi_pa max v(pa) from=0 to=110n > /dev/null
meas tran hi_pb max v(pb) from=0 to=110n > /dev/null
meas tran hi_pz max v(pz) from=0 to=110n > /dev/null
if hi_pa gt v10 or hi_pb gt v10 or hi_pz gt v10
  let parked_pulses = parked_pulses + 1
end
let from = vector(3)
let upto = vector(3)
let from[0] = 110n
let upto[0] = 249n
let from[1] = 562n
let upto[1] = 699n
let from[2] = 812n
let upto[2] = 849n
let w = 0
while w lt 3
  let f = from[w]
  let u = upto[w]
  let hi_pa = vnom
  let hi_pb = vnom
  let hi_pz = vnom
  let lo_pc = 0
  let lo_pd = 0
  meas tran hi_pa max v(pa) from=$&f to=$&u > /dev/null
  meas tran hi_pb max v(pb) from=$&f to=$&u > /dev/null
  meas tran hi_pz max v(pz) from=$&f to=$&u > /dev/null
  meas tran lo_pc min v(pc) from=$&f to=$&u > /dev/null
  meas tran lo_pd min v(pd) from=$&f to=$&u > /dev/null
  if hi_pa gt v10
    let parked_pulses = parked_pulses + 1
  end
  if hi_pb gt v10
    let parked_pulses = parked_pulses + 1
  end
  if hi_pz gt v10
    let parked_pulses = parked_pulses + 1
  end
  if lo_pc lt v90
    let parked_pulses = parked_pulses + 1
  end
  if lo_pd lt v90
    let parked_pulses = parked_pulses + 1
  end
  let w = w + 1
end

* pulse census from 110 ns to 1001 ns: every output must cross 10% and 90% alike (no
* runt), and show one pulse per enabled half cycle (11 enabled cycles in this schedule)
let t = time
let n = length(t)
let late = (t gt 110e-9) * (t lt 1001e-9)
let late = late[1,n-1]
let runt_pulses = 0
let cycle_errors = 0
let k = 0
while k lt 5
  if k eq 0
    let s = v(pa)
  end
  if k eq 1
    let s = v(pb)
  end
  if k eq 2
    let s = vnom - v(pc)
  end
  if k eq 3
    let s = vnom - v(pd)
  end
  if k eq 4
    let s = v(pz)
  end
  let a10 = s gt v10
  let a90 = s gt v90
  let u10 = (a10[1,n-1] - a10[0,n-2]) gt 0
  let u90 = (a90[1,n-1] - a90[0,n-2]) gt 0
  let c10 = floor(mean(u10*late)*(n-1) + 0.5)
  let c90 = floor(mean(u90*late)*(n-1) + 0.5)
  let runt_pulses = runt_pulses + abs(c10 - c90)
  let expect = 11
  if k eq 4
    let expect = 22
  end
  let cycle_errors = cycle_errors + abs(c90 - expect)
  let k = k + 1
end

* narrowest main and aux pulse over the whole run, so that no cycle is cut
let phase_width_min_ns = 1
let aux_width_min_ns = 1
let k = 1
while k lt 12
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let w4 = -1
  meas tran w1 when v(pa)=$&vh rise=$&k td=110n > /dev/null
  meas tran w2 when v(pa)=$&vh fall=$&k td=110n > /dev/null
  meas tran w3 when v(pb)=$&vh rise=$&k td=110n > /dev/null
  meas tran w4 when v(pb)=$&vh fall=$&k td=110n > /dev/null
  if w1 lt 0 or w2 lt 0 or w3 lt 0 or w4 lt 0
    let failures = failures + 1
  end
  if w2 - w1 lt phase_width_min_ns
    let phase_width_min_ns = w2 - w1
  end
  if w4 - w3 lt phase_width_min_ns
    let phase_width_min_ns = w4 - w3
  end
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let w4 = -1
  meas tran w1 when v(pd)=$&vh fall=$&k td=110n > /dev/null
  meas tran w2 when v(pd)=$&vh rise=$&k td=110n > /dev/null
  meas tran w3 when v(pc)=$&vh fall=$&k td=110n > /dev/null
  meas tran w4 when v(pc)=$&vh rise=$&k td=110n > /dev/null
  if w1 lt 0 or w2 lt 0 or w3 lt 0 or w4 lt 0
    let failures = failures + 1
  end
  if w2 - w1 lt aux_width_min_ns
    let aux_width_min_ns = w2 - w1
  end
  if w4 - w3 lt aux_width_min_ns
    let aux_width_min_ns = w4 - w3
  end
  let k = k + 1
end
let phase_width_min_ns = phase_width_min_ns*1e9
let aux_width_min_ns = aux_width_min_ns*1e9

* supply current over four enabled cycles, the share that charges the bench loads, and
* the current while parked
let iavg = 1
let iload = -1
let ipark = 1
meas tran iavg avg i(vsup) from=300n to=500n > /dev/null
meas tran ipark avg i(vsup) from=600n to=650n > /dev/null
let idd_ua = -iavg*1e6
let qa = (i(vfa) + abs(i(vfa)))/2
let qb = (i(vfb) + abs(i(vfb)))/2
let qc = (i(vc) + abs(i(vc)))/2
let qd = (i(vd) + abs(i(vd)))/2
let qz = (i(vz) + abs(i(vz)))/2
let qload = qa + qb + qc + qd + qz
meas tran iload avg qload from=300n to=500n > /dev/null
let idd_load_ua = iload*1e6
let idd_cell_ua = idd_ua - idd_load_ua
let idd_parked_ua = -ipark*1e6
if iavg gt 0 or ipark gt 0 or iload lt 0
  let failures = failures + 1
end

* largest excursion of an internal net above vdd or below ground, whole run
let node_excursion_mv = 0
foreach node $inner
  let above = vecmax(v(xdut.$node) - v(vdd))
  let below = vecmax(-v(xdut.$node))
  if above gt node_excursion_mv
    let node_excursion_mv = above
  end
  if below gt node_excursion_mv
    let node_excursion_mv = below
  end
end
let node_excursion_mv = node_excursion_mv*1e3

echo "meas_failures = $&failures"
echo "dead_t2_ns = $&dead_t2_ns"
echo "dead_t4_ns = $&dead_t4_ns"
echo "aux_margin_min_ns = $&aux_margin_min_ns"
echo "pz_fall_margin_ns = $&pz_fall_margin_ns"
echo "pz_rise_margin_ns = $&pz_rise_margin_ns"
echo "pz_low_ns = $&pz_low_ns"
echo "edge_pa_rise_ns = $&edge_pa_rise_ns"
echo "edge_pa_fall_ns = $&edge_pa_fall_ns"
echo "edge_pb_rise_ns = $&edge_pb_rise_ns"
echo "edge_pb_fall_ns = $&edge_pb_fall_ns"
echo "ck_delay_ns = $&ck_delay_ns"
echo "sample_after_ck_ns = $&sample_after_ck_ns"
echo "sample_before_a_ns = $&sample_before_a_ns"
echo "en_lead_ns = $&en_lead_ns"
echo "parked_pulses = $&parked_pulses"
echo "runt_pulses = $&runt_pulses"
echo "cycle_errors = $&cycle_errors"
echo "phase_width_min_ns = $&phase_width_min_ns"
echo "aux_width_min_ns = $&aux_width_min_ns"
echo "idd_ua = $&idd_ua"
echo "idd_load_ua = $&idd_load_ua"
echo "idd_cell_ua = $&idd_cell_ua"
echo "idd_parked_ua = $&idd_parked_ua"
echo "node_excursion_mv = $&node_excursion_mv"
.endc

.end
