* SNIP pump stage: pushes and parasitic charge with in and out held at burst steps

* phases at 20 MHz with 1.5 ns edges; pd and pc are the aux pulses, pz the dead-time pulse
vpa pa_src 0 pulse(0 {vdd} 1.5n 1.5n 1.5n 20n 50n)
vpb pb_src 0 pulse(0 {vdd} 26.5n 1.5n 1.5n 20n 50n)
vpd pd_src 0 pulse({vdd} 0 5.5n 0.5n 0.5n 14.5n 50n)
vpc pc_src 0 pulse({vdd} 0 30.5n 0.5n 0.5n 14.5n 50n)
vpz pz_src 0 pulse({vdd} 0 24.6n 0.3n 0.3n 1.2n 25n)
rpd pd_src pd 50
rpc pc_src pc 50
rpz pz_src pz 50

* burst step 0 V
vin0 in0_src 0 {vdd}
rin0 in0_src in0 1
vout0 out0_src 0 {2*vdd-0}
rout0 out0_src out0 1
vqa0 pa_src pa0_m 0
rpa0 pa0_m pa0 20
rpb0 pb_src pb0 20
xs0 in0 out0 pa0 pb0 pc pd pz 0 snip_stage

* burst step 0.3 V
vin1 in1_src 0 {vdd}
rin1 in1_src in1 1
vout1 out1_src 0 {2*vdd-0.3}
rout1 out1_src out1 1
vqa1 pa_src pa1_m 0
rpa1 pa1_m pa1 20
rpb1 pb_src pb1 20
xs1 in1 out1 pa1 pb1 pc pd pz 0 snip_stage

* burst step 0.6 V
vin2 in2_src 0 {vdd}
rin2 in2_src in2 1
vout2 out2_src 0 {2*vdd-0.6}
rout2 out2_src out2 1
vqa2 pa_src pa2_m 0
rpa2 pa2_m pa2 20
rpb2 pb_src pb2 20
xs2 in2 out2 pa2 pb2 pc pd pz 0 snip_stage

* burst step 1.0 V
vin3 in3_src 0 {vdd}
rin3 in3_src in3 1
vout3 out3_src 0 {2*vdd-1.0}
rout3 out3_src out3 1
vqa3 pa_src pa3_m 0
rpa3 pa3_m pa3 20
rpb3 pb_src pb3 20
xs3 in3 out3 pa3 pb3 pc pd pz 0 snip_stage

.control
save @n.xs0.xmi_a.nsg13_lv_pmos[ids] @n.xs1.xmi_a.nsg13_lv_pmos[ids] v(pa0) v(in0) v(in1) v(in2) v(in3) i(vqa0) i(vout0) i(vout1) i(vout2) i(vout3)
save v(xs0.x_a) v(xs0.c_a) v(xs0.g_a) v(xs0.z_a)
save v(xs1.x_a) v(xs1.c_a) v(xs1.g_a) v(xs1.z_a)
save v(xs2.x_a) v(xs2.c_a) v(xs2.g_a) v(xs2.z_a)
save v(xs3.x_a) v(xs3.c_a) v(xs3.g_a) v(xs3.z_a)
save v(out0) v(out1) v(out2) v(out3) @n.xs0.xmq_a.nsg13_lv_pmos[ids]
save v(xs0.wi_a) v(xs0.wo_a) v(xs0.k_a)
save v(xs1.wi_a) v(xs1.wo_a) v(xs1.k_a)
save v(xs2.wi_a) v(xs2.wo_a) v(xs2.k_a)
save v(xs3.wi_a) v(xs3.wo_a) v(xs3.k_a)
tran 0.02n 200n 0

* parasitic charge on the rising edge of pa, before the push, at e = 0
meas tran x_before find v(xs0.x_a) at=101.4n
meas tran x_after find v(xs0.x_a) at=104.8n
meas tran pa_before find v(pa0) at=101.4n
meas tran pa_after find v(pa0) at=104.8n
meas tran q_edge integ i(vqa0) from=101.4n to=104.8n
let parasitic_pct = 100*((pa_after-pa_before)/(x_after-x_before)-1)
let charge_per_edge_fc = 1e15*q_edge
print parasitic_pct charge_per_edge_fc

* charge that Mi lets back from x to in in one cycle, at e = 0 and 0.3 V, counted while x
* stands more than 0.1 V above in (at e = 0, x settles 40 mV above in, which is parasitic share)
let back_e0 = abs(@n.xs0.xmi_a.nsg13_lv_pmos[ids])*(v(xs0.x_a) gt v(in0)+0.1)
let back_e03 = abs(@n.xs1.xmi_a.nsg13_lv_pmos[ids])*(v(xs1.x_a) gt v(in1)+0.1)
meas tran q_back_e0 integ back_e0 from=100n to=150n
meas tran q_back_e03 integ back_e03 from=100n to=150n
let mi_reverse_e0_fc = 1e15*q_back_e0
let mi_reverse_e03_fc = 1e15*q_back_e03
print mi_reverse_e0_fc mi_reverse_e03_fc

* e = 0 V
let mo_e0 = v(xs0.x_a)-v(xs0.c_a)
let mi_e0 = v(in0)-v(xs0.g_a)
meas tran vsg_mo_e0 max mo_e0 from=100n to=200n
meas tran vsg_mi_e0 max mi_e0 from=100n to=200n
meas tran q_out_e0 integ i(vout0) from=100n to=200n
let iout_e0_ua = 1e6*q_out_e0/100n
print iout_e0_ua

* e = 0.3 V
let mo_e03 = v(xs1.x_a)-v(xs1.c_a)
let mi_e03 = v(in1)-v(xs1.g_a)
meas tran vsg_mo_e03 max mo_e03 from=100n to=200n
meas tran vsg_mi_e03 max mi_e03 from=100n to=200n
meas tran q_out_e03 integ i(vout1) from=100n to=200n
let iout_e03_ua = 1e6*q_out_e03/100n
print iout_e03_ua

* e = 0.6 V
let mo_e06 = v(xs2.x_a)-v(xs2.c_a)
let mi_e06 = v(in2)-v(xs2.g_a)
meas tran vsg_mo_e06 max mo_e06 from=100n to=200n
meas tran vsg_mi_e06 max mi_e06 from=100n to=200n
meas tran q_out_e06 integ i(vout2) from=100n to=200n
let iout_e06_ua = 1e6*q_out_e06/100n
print iout_e06_ua

* e = 1.0 V
let mo_e10 = v(xs3.x_a)-v(xs3.c_a)
let mi_e10 = v(in3)-v(xs3.g_a)
meas tran vsg_mo_e10 max mo_e10 from=100n to=200n
meas tran vsg_mi_e10 max mi_e10 from=100n to=200n
meas tran q_out_e10 integ i(vout3) from=100n to=200n
let iout_e10_ua = 1e6*q_out_e10/100n
print iout_e10_ua

* largest forward bias of any p+ diffusion into its switched well, over every burst step and the
* settled cycles; wi holds the diffusions on in, x, g and z, wo those on out, x, c and k
let junction_forward_mv = -1e3
let junction_failures = 0
let fwd = v(in0) - v(xs0.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.x_a) - v(xs0.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.g_a) - v(xs0.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.z_a) - v(xs0.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(out0) - v(xs0.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.x_a) - v(xs0.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.c_a) - v(xs0.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs0.k_a) - v(xs0.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(in1) - v(xs1.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.x_a) - v(xs1.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.g_a) - v(xs1.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.z_a) - v(xs1.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(out1) - v(xs1.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.x_a) - v(xs1.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.c_a) - v(xs1.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs1.k_a) - v(xs1.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(in2) - v(xs2.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.x_a) - v(xs2.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.g_a) - v(xs2.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.z_a) - v(xs2.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(out2) - v(xs2.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.x_a) - v(xs2.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.c_a) - v(xs2.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs2.k_a) - v(xs2.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(in3) - v(xs3.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.x_a) - v(xs3.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.g_a) - v(xs3.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.z_a) - v(xs3.wi_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(out3) - v(xs3.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.x_a) - v(xs3.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.c_a) - v(xs3.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
let fwd = v(xs3.k_a) - v(xs3.wo_a)
let fwdmax = -1
meas tran fwdmax max fwd from=100n to=200n
if fwdmax = -1
  let junction_failures = junction_failures + 1
end
let junction_forward_mv = max(junction_forward_mv, 1e3*fwdmax)
* a failed meas keeps the sentinel, so any failure withholds the figure
if junction_failures = 0
  print junction_forward_mv
else
  echo "error: $&junction_failures junction measurements failed"
end

* charge through Mq in one cycle at e = 0: the preset of g to in is about C(g) x VDD; a path
* from x through Mp and Mq to in for a whole phase would add hundreds of fC
let mq_abs = abs(@n.xs0.xmq_a.nsg13_lv_pmos[ids])
meas tran q_mq integ mq_abs from=100n to=150n
let mq_charge_fc = 1e15*q_mq
print mq_charge_fc

.endc
.end
