* snip_clkgen bench: run decision, phases and kicks with the three pump stages as load

* supply and inputs ramp up from zero, so the power-up state of the register is exercised
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vdd 0.5
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clks clk 50

* Run decision. The clock rises at k*50 ns and the register samples just after, in T4, so
* cycle k should run while en is high at k*50 ns and either reg or above is low there. No
* input moves within 10 ns of a rising clock edge. Edges at odd instants (mid T1 or T3) must
* not cut a phase pulse.
*   cycles 3 to 8: en high at 112.4 ns, reg low and above high, so every cycle runs
*   cycles 9 to 12: en low at 437.7 ns, parked while the stage nodes are lifted (below)
*   cycles 13 to 20: en high at 612.9 ns, reg high, above from the comparator's instant
*   (5 ns after the falling clock) or mid T1: run, skip, run, skip, run, run, then reg low
*   with above high (run), then reg high again (skip)
*   cycles 21 and 22: en low at 1012.7 ns, parked with above and then reg low
ven ens 0 pwl(0 0 20n 0 112.3n 0 112.5n {vdd} 437.6n {vdd} 437.8n 0 612.8n 0 613n {vdd}
+ 1012.6n {vdd} 1012.8n 0)
ren ens en 1k
vreg regs 0 pwl(0 0 520.2n 0 520.4n {vdd} 937.3n {vdd} 937.5n 0 987.5n 0 987.7n {vdd}
+ 1067.2n {vdd} 1067.4n 0)
rreg regs reg 1k
vabove aboves 0 pwl(0 0 20n {vdd} 560.2n {vdd} 560.4n 0 679.9n 0 680.1n {vdd} 729.9n {vdd}
+ 730.1n 0 762.5n 0 762.7n {vdd} 813.8n {vdd} 814n 0 929.9n 0 930.1n {vdd} 1029.9n {vdd}
+ 1030.1n 0)
* the comparator holds above through the 0.3 um devices of its latch, about 5 kOhm
rabove aboves above 5k

xdut vdd 0 clk en reg above ck pa pb pc pd pz snip_clkgen

* comparator as the load on ck, deciding on fixed inputs
vcmp cmpin 0 0.75
xcmp vdd 0 ck cmpin cmpin cmpout snip_comparator

* pump from all nodes at zero, 10 uA into 50 pF
xstage1 vdd mid1 pa pb pc pd pz 0 snip_stage
xstage2 mid1 mid2 pa pb pc pd pz 0 snip_stage
xstage3 mid2 vout pa pb pc pd pz 0 snip_stage
bload vout 0 i = 10u*tanh(v(vout)/0.1)
cload vout 0 50p

* wire loads as in snip_core
xwpa pa 0 cparasitic c=40f
xwpb pb 0 cparasitic c=40f
xwpc pc 0 cparasitic c=25f
xwpd pd 0 cparasitic c=25f
xwpz pz 0 cparasitic c=25f
xwm1 mid1 0 cparasitic c=15f
xwm2 mid2 0 cparasitic c=15f
xwout vout 0 cparasitic c=15f
xwab above 0 cparasitic c=3f
xwck ck 0 cparasitic c=10f

* While parked in cycles 9 to 12 the stage nodes are pulled to their regulated levels
* (3.0 V out), so that one transient covers the start-up kicks and the regulated cycles.
vlift lift 0 pwl(0 0 470n 0 490n 1 590n 1 600n 0)
blift1 mid1 0 i = v(lift)*(v(mid1) - {vdd + (3 - vdd)/3})/400
blift2 mid2 0 i = v(lift)*(v(mid2) - {vdd + 2*(3 - vdd)/3})/400
blift3 vout 0 i = v(lift)*(v(vout) - 3)/400

* The step is capped at 0.5 ns as in the open-loop bench; against 0.1 ns the dead times
* and edges at tt moved by 3 ps at most and the excursions by 0.12 mV
.options klu
.control
save v(vsup) v(vdd) v(clk) v(ck) v(pa) v(pb) v(pc) v(pd) v(pz) v(xdut.sclk) v(xdut.go)
save v(ens) v(regs) v(aboves) v(mid1) v(mid2) v(vout) i(vsup)
* every internal net of the generator, for the excursion check
set inner = ( cn cb n1 n2 na1 nb1 a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6
+ a1p a1n a2p a2n a3p a3n a4n a5p a5n a6n b1p b1n b2p b2n b3p b3n b4n b5p b5n b6n
+ wa wb wan wbn ra ra1 runb rb1 sn1 sclk sclkb m1 m2 m3 s1 s2 s3 go
+ gpa gna ga1 ga2 ha1 ha2 sa ka gpb gnb gb1 gb2 hb1 hb2 sb kb
+ dg ds1 ds2 dp cg cs1 cs2 cp zh z1 z2 z3 z5 zn )
foreach node $inner
  save v(xdut.$node)
end
tran 0.1n 1150n 0 0.5n uic
write run.raw

let failures = 0
let vnom = -1
meas tran vnom find v(vsup) at=300n > /dev/null
if vnom lt 0
  let failures = failures + 1
end
let vh = vnom/2
let v10 = 0.1*vnom
let v90 = 0.9*vnom

* steady cycle after the lift: the clock rises at 900 ns and 950 ns, both cycles run
let tbf0 = -1
let tar = -1
let taf = -1
let tbr = -1
let tbf = -1
let tdf = -1
let tdr = -1
let tcf = -1
let tcr = -1
meas tran tbf0 when v(pb)=$&vh fall=1 td=895n > /dev/null
meas tran tar when v(pa)=$&vh rise=1 td=900n > /dev/null
meas tran taf when v(pa)=$&vh fall=1 td=900n > /dev/null
meas tran tbr when v(pb)=$&vh rise=1 td=900n > /dev/null
meas tran tbf when v(pb)=$&vh fall=1 td=940n > /dev/null
meas tran tdf when v(pd)=$&vh fall=1 td=900n > /dev/null
meas tran tdr when v(pd)=$&vh rise=1 td=900n > /dev/null
meas tran tcf when v(pc)=$&vh fall=1 td=925n > /dev/null
meas tran tcr when v(pc)=$&vh rise=1 td=925n > /dev/null

* pz around T4 (895 ns on) and T2 (920 ns on)
let tz4f = -1
let tz4r = -1
let tz2f = -1
let tz2r = -1
meas tran tz4f when v(pz)=$&vh fall=1 td=895n > /dev/null
meas tran tz4r when v(pz)=$&vh rise=1 td=895n > /dev/null
meas tran tz2f when v(pz)=$&vh fall=1 td=920n > /dev/null
meas tran tz2r when v(pz)=$&vh rise=1 td=920n > /dev/null

* flying-capacitor edges
let par10 = -1
let par90 = -1
let paf90 = -1
let paf10 = -1
let pbr10 = -1
let pbr90 = -1
let pbf90 = -1
let pbf10 = -1
meas tran par10 when v(pa)=$&v10 rise=1 td=900n > /dev/null
meas tran par90 when v(pa)=$&v90 rise=1 td=900n > /dev/null
meas tran paf90 when v(pa)=$&v90 fall=1 td=920n > /dev/null
meas tran paf10 when v(pa)=$&v10 fall=1 td=920n > /dev/null
meas tran pbr10 when v(pb)=$&v10 rise=1 td=925n > /dev/null
meas tran pbr90 when v(pb)=$&v90 rise=1 td=925n > /dev/null
meas tran pbf90 when v(pb)=$&v90 fall=1 td=945n > /dev/null
meas tran pbf10 when v(pb)=$&v10 fall=1 td=945n > /dev/null

* sampling instant against ck and phase A
let tck = -1
let tsck = -1
let tclk = -1
meas tran tclk when v(clk)=$&vh rise=1 td=895n > /dev/null
meas tran tck when v(ck)=$&vh rise=1 td=895n > /dev/null
meas tran tsck when v(xdut.sclk)=$&vh rise=1 td=895n > /dev/null

* go reaches the gates before the first pz rise of each burst
let tstart = vector(4)
let tstart[0] = 140n
let tstart[1] = 640n
let tstart[2] = 740n
let tstart[3] = 840n
let go_lead_ns = 1
let w = 0
while w lt 4
  let ts = tstart[w]
  let tgo = -1
  let tpz = -1
  meas tran tgo when v(xdut.go)=$&vh rise=1 td=$&ts > /dev/null
  meas tran tpz when v(pz)=$&vh rise=1 td=$&ts > /dev/null
  if tgo lt 0 or tpz lt 0
    let failures = failures + 1
  end
  if tpz - tgo lt go_lead_ns
    let go_lead_ns = tpz - tgo
  end
  let w = w + 1
end
let go_lead_ns = go_lead_ns*1e9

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

* Parked after the supply ramp. During the ramp itself the flying capacitors charge from
* the supply through stage 1 before the drivers can hold pa and pb, which lifts them by
* about 0.5 V; that is not a pulse of the generator.
let parked_pulses = 0
let hi_pa = vnom
let hi_pb = vnom
let hi_pz = vnom
let lo_pc = 0
let lo_pd = 0
meas tran hi_pa max v(pa) from=30n to=50n > /dev/null
meas tran hi_pb max v(pb) from=30n to=50n > /dev/null
meas tran hi_pz max v(pz) from=30n to=50n > /dev/null
meas tran lo_pc min v(pc) from=30n to=50n > /dev/null
meas tran lo_pd min v(pd) from=30n to=50n > /dev/null
if hi_pa gt v10 or hi_pb gt v10 or hi_pz gt v10 or lo_pc lt v90 or lo_pd lt v90
  let parked_pulses = parked_pulses + 1
end

* Pulse census, half cycle by half cycle from 50 ns. A pulse is a rising crossing of 25%
* (pc and pd counted upside down), which the load's own kicks stay well below. A cycle
* that runs shows exactly pa, pd and pz in its first half and pb, pc and pz in its second,
* and a cycle that does not shows none. A cycle showing either pattern against the decision
* taken from en, reg and above at its rising clock edge is a decision error, and one showing
* neither is a cycle error. Pulses in a cycle with en low count as parked too.
let v25 = 0.25*vnom
let v75 = 0.75*vnom
let t = time
let n = length(t)
let t1 = t[1,n-1]
let cycle_errors = 0
let decision_errors = 0
let runs = 0
let cycles = 23
let c = 1
while c lt cycles
  let tk = c*50n
  let en_k = 0
  let reg_k = 0
  let above_k = 0
  meas tran en_k find v(ens) at=$&tk > /dev/null
  meas tran reg_k find v(regs) at=$&tk > /dev/null
  meas tran above_k find v(aboves) at=$&tk > /dev/null
  let expect = 0
  if en_k gt vh and (reg_k lt vh or above_k lt vh)
    let expect = 1
    let runs = runs + 1
  end
  let pattern_run = 1
  let pattern_park = 1
  let h = 0
  while h lt 2
    let inside = (t1 gt tk + h*25n) * (t1 le tk + (h + 1)*25n)
    let s = 0
    while s lt 5
      if s eq 0
        let wave = v(pa)
      end
      if s eq 1
        let wave = v(pb)
      end
      if s eq 2
        let wave = vnom - v(pc)
      end
      if s eq 3
        let wave = vnom - v(pd)
      end
      if s eq 4
        let wave = v(pz)
      end
      let a25 = wave gt v25
      let u25 = (a25[1,n-1] - a25[0,n-2]) gt 0
      let n25 = floor(mean(u25*inside)*(n-1) + 0.5)
      if en_k lt vh
        let parked_pulses = parked_pulses + n25
      end
      * pa, pd and pz belong to the first half, pb, pc and pz to the second
      let due = 0
      if s eq 4 or (h eq 0 and (s eq 0 or s eq 3)) or (h eq 1 and (s eq 1 or s eq 2))
        let due = 1
      end
      if n25 ne due
        let pattern_run = 0
      end
      if n25 ne 0
        let pattern_park = 0
      end
      let s = s + 1
    end
    let h = h + 1
  end
  if pattern_run eq 0 and pattern_park eq 0
    let cycle_errors = cycle_errors + 1
  end
  if (pattern_run eq 1 and expect eq 0) or (pattern_park eq 1 and expect eq 1)
    let decision_errors = decision_errors + 1
  end
  let c = c + 1
end
if runs ne 11
  let failures = failures + 1
end

* runts: pulses from 50 ns on that do not reach 90% before falling back through 25%
let runt_pulses = 0
let s = 0
while s lt 5
  if s eq 0
    let wave = v(pa)
  end
  if s eq 1
    let wave = v(pb)
  end
  if s eq 2
    let wave = vnom - v(pc)
  end
  if s eq 3
    let wave = vnom - v(pd)
  end
  if s eq 4
    let wave = v(pz)
  end
  let late = t1 gt 50n
  let a25 = wave gt v25
  let u25 = (a25[1,n-1] - a25[0,n-2]) gt 0
  let pulses = floor(mean(u25*late)*(n-1) + 0.5)
  let k = 1
  while k le pulses
    let t_up = -1
    let t_down = -1
    let peak = 0
    if s eq 0
      meas tran t_up when v(pa)=$&v25 rise=$&k td=50n > /dev/null
      meas tran t_down when v(pa)=$&v25 fall=1 td=$&t_up > /dev/null
      meas tran peak max v(pa) from=$&t_up to=$&t_down > /dev/null
    end
    if s eq 1
      meas tran t_up when v(pb)=$&v25 rise=$&k td=50n > /dev/null
      meas tran t_down when v(pb)=$&v25 fall=1 td=$&t_up > /dev/null
      meas tran peak max v(pb) from=$&t_up to=$&t_down > /dev/null
    end
    if s eq 2
      meas tran t_up when v(pc)=$&v75 fall=$&k td=50n > /dev/null
      meas tran t_down when v(pc)=$&v75 rise=1 td=$&t_up > /dev/null
      meas tran peak min v(pc) from=$&t_up to=$&t_down > /dev/null
      let peak = vnom - peak
    end
    if s eq 3
      meas tran t_up when v(pd)=$&v75 fall=$&k td=50n > /dev/null
      meas tran t_down when v(pd)=$&v75 rise=1 td=$&t_up > /dev/null
      meas tran peak min v(pd) from=$&t_up to=$&t_down > /dev/null
      let peak = vnom - peak
    end
    if s eq 4
      meas tran t_up when v(pz)=$&v25 rise=$&k td=50n > /dev/null
      meas tran t_down when v(pz)=$&v25 fall=1 td=$&t_up > /dev/null
      meas tran peak max v(pz) from=$&t_up to=$&t_down > /dev/null
    end
    if t_up lt 0 or t_down lt 0
      let failures = failures + 1
    end
    if peak lt v90
      let runt_pulses = runt_pulses + 1
    end
    let k = k + 1
  end
  let s = s + 1
end

* narrowest main and aux pulse over every run cycle, so that no cycle is cut
let phase_width_min_ns = 1
let aux_width_min_ns = 1
let k = 1
while k le runs
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let w4 = -1
  meas tran w1 when v(pa)=$&vh rise=$&k td=100n > /dev/null
  meas tran w2 when v(pa)=$&vh fall=$&k td=100n > /dev/null
  meas tran w3 when v(pb)=$&vh rise=$&k td=100n > /dev/null
  meas tran w4 when v(pb)=$&vh fall=$&k td=100n > /dev/null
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
  meas tran w1 when v(pd)=$&vh fall=$&k td=100n > /dev/null
  meas tran w2 when v(pd)=$&vh rise=$&k td=100n > /dev/null
  meas tran w3 when v(pc)=$&vh fall=$&k td=100n > /dev/null
  meas tran w4 when v(pc)=$&vh rise=$&k td=100n > /dev/null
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

* supply current of the generator over two running cycles, which includes the charge it
* moves into the stages, and while parked
let iavg = 1
let ipark = 1
meas tran iavg avg i(vsup) from=850n to=950n > /dev/null
meas tran ipark avg i(vsup) from=1100n to=1150n > /dev/null
let idd_ua = -iavg*1e6
let idd_parked_ua = -ipark*1e6
if iavg gt 0 or ipark gt 0
  let failures = failures + 1
end

* largest excursion past a rail, whole run: the phase lines, and every internal net
let phase_excursion_mv = 0
let k = 0
while k lt 5
  if k eq 0
    let wave = v(pa)
  end
  if k eq 1
    let wave = v(pb)
  end
  if k eq 2
    let wave = v(pc)
  end
  if k eq 3
    let wave = v(pd)
  end
  if k eq 4
    let wave = v(pz)
  end
  let high = vecmax(wave - v(vdd))
  let low = vecmax(-wave)
  if high gt phase_excursion_mv
    let phase_excursion_mv = high
  end
  if low gt phase_excursion_mv
    let phase_excursion_mv = low
  end
  let k = k + 1
end
let phase_excursion_mv = phase_excursion_mv*1e3
let node_excursion_mv = 0
foreach node $inner
  let high = vecmax(v(xdut.$node) - v(vdd))
  let low = vecmax(-v(xdut.$node))
  if high gt node_excursion_mv
    let node_excursion_mv = high
  end
  if low gt node_excursion_mv
    let node_excursion_mv = low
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
echo "go_lead_ns = $&go_lead_ns"
echo "parked_pulses = $&parked_pulses"
echo "runt_pulses = $&runt_pulses"
echo "cycle_errors = $&cycle_errors"
echo "decision_errors = $&decision_errors"
echo "phase_width_min_ns = $&phase_width_min_ns"
echo "aux_width_min_ns = $&aux_width_min_ns"
echo "idd_ua = $&idd_ua"
echo "idd_parked_ua = $&idd_parked_ua"
echo "phase_excursion_mv = $&phase_excursion_mv"
echo "node_excursion_mv = $&node_excursion_mv"
.endc

.end
