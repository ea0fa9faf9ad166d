* SNIP pump stage between its real neighbours, at burst steps of 0, 0.3, 0.6 and 1.0 V

* Each burst step has its own slice: a clock generator with its real load (three stages and
* the phase-line wires of snip_core), the stage under test xsN in the middle, and a stage
* below (xlowN) and above (xhighN) whose packets arrive at in and leave out in the same
* windows as in the pump. The chain ends are held at (k-1)*vdd + e and (k+2)*vdd - 2e with
* k = 2, so the three identical stages share the step and xsN sits at in = 2*vdd and
* out = 3*vdd - e. Only xsN is judged.

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 1k
vreg reg_src 0 0
rreg reg_src reg 1k
vabove above_src 0 0
rabove above_src above 1k

* burst step 0 V
.param e0=0
xclk0 vdd 0 clk en reg above ck0 pa0 pb0 pc0 pd0 pz0 snip_clkgen
xck0 ck0 0 cap_cmim w=4.5u l=4.5u m=1
xwpa0 pa0 0 cparasitic c=40f
xwpb0 pb0 0 cparasitic c=40f
xwpc0 pc0 0 cparasitic c=25f
xwpd0 pd0 0 cparasitic c=25f
xwpz0 pz0 0 cparasitic c=25f
vbot0 bot0_src 0 {vdd+e0}
rbot0 bot0_src bot0 1
xlow0 bot0 in0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
xs0 in0 out0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
xhigh0 out0 top0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
vtop0 top0_src 0 {4*vdd-2*e0}
rtop0 top0_src top0 1
xwin0 in0 0 cparasitic c=15f
xwout0 out0 0 cparasitic c=15f

* burst step 0.3 V
.param e1=0.3
xclk1 vdd 0 clk en reg above ck1 pa1 pb1 pc1 pd1 pz1 snip_clkgen
xck1 ck1 0 cap_cmim w=4.5u l=4.5u m=1
xwpa1 pa1 0 cparasitic c=40f
xwpb1 pb1 0 cparasitic c=40f
xwpc1 pc1 0 cparasitic c=25f
xwpd1 pd1 0 cparasitic c=25f
xwpz1 pz1 0 cparasitic c=25f
vbot1 bot1_src 0 {vdd+e1}
rbot1 bot1_src bot1 1
xlow1 bot1 in1 pa1 pb1 pc1 pd1 pz1 0 snip_stage
xs1 in1 out1 pa1 pb1 pc1 pd1 pz1 0 snip_stage
xhigh1 out1 top1 pa1 pb1 pc1 pd1 pz1 0 snip_stage
vtop1 top1_src 0 {4*vdd-2*e1}
rtop1 top1_src top1 1
xwin1 in1 0 cparasitic c=15f
xwout1 out1 0 cparasitic c=15f

* burst step 0.6 V
.param e2=0.6
xclk2 vdd 0 clk en reg above ck2 pa2 pb2 pc2 pd2 pz2 snip_clkgen
xck2 ck2 0 cap_cmim w=4.5u l=4.5u m=1
xwpa2 pa2 0 cparasitic c=40f
xwpb2 pb2 0 cparasitic c=40f
xwpc2 pc2 0 cparasitic c=25f
xwpd2 pd2 0 cparasitic c=25f
xwpz2 pz2 0 cparasitic c=25f
vbot2 bot2_src 0 {vdd+e2}
rbot2 bot2_src bot2 1
xlow2 bot2 in2 pa2 pb2 pc2 pd2 pz2 0 snip_stage
xs2 in2 out2 pa2 pb2 pc2 pd2 pz2 0 snip_stage
xhigh2 out2 top2 pa2 pb2 pc2 pd2 pz2 0 snip_stage
vtop2 top2_src 0 {4*vdd-2*e2}
rtop2 top2_src top2 1
xwin2 in2 0 cparasitic c=15f
xwout2 out2 0 cparasitic c=15f

* burst step 1.0 V
.param e3=1.0
xclk3 vdd 0 clk en reg above ck3 pa3 pb3 pc3 pd3 pz3 snip_clkgen
xck3 ck3 0 cap_cmim w=4.5u l=4.5u m=1
xwpa3 pa3 0 cparasitic c=40f
xwpb3 pb3 0 cparasitic c=40f
xwpc3 pc3 0 cparasitic c=25f
xwpd3 pd3 0 cparasitic c=25f
xwpz3 pz3 0 cparasitic c=25f
vbot3 bot3_src 0 {vdd+e3}
rbot3 bot3_src bot3 1
xlow3 bot3 in3 pa3 pb3 pc3 pd3 pz3 0 snip_stage
xs3 in3 out3 pa3 pb3 pc3 pd3 pz3 0 snip_stage
xhigh3 out3 top3 pa3 pb3 pc3 pd3 pz3 0 snip_stage
vtop3 top3_src 0 {4*vdd-2*e3}
rtop3 top3_src top3 1
xwin3 in3 0 cparasitic c=15f
xwout3 out3 0 cparasitic c=15f

* Start every stage node at its target, with the flying nodes at the input of their stage
* (both phases are low at the start), so the chains settle within a few cycles.
.ic v(bot0)={vdd+e0} v(in0)={2*vdd} v(out0)={3*vdd-e0} v(top0)={4*vdd-2*e0}
.ic v(xlow0.x_a)={vdd+e0} v(xlow0.x_b)={vdd+e0} v(xs0.x_a)={2*vdd} v(xs0.x_b)={2*vdd}
.ic v(xhigh0.x_a)={3*vdd-e0} v(xhigh0.x_b)={3*vdd-e0}
.ic v(bot1)={vdd+e1} v(in1)={2*vdd} v(out1)={3*vdd-e1} v(top1)={4*vdd-2*e1}
.ic v(xlow1.x_a)={vdd+e1} v(xlow1.x_b)={vdd+e1} v(xs1.x_a)={2*vdd} v(xs1.x_b)={2*vdd}
.ic v(xhigh1.x_a)={3*vdd-e1} v(xhigh1.x_b)={3*vdd-e1}
.ic v(bot2)={vdd+e2} v(in2)={2*vdd} v(out2)={3*vdd-e2} v(top2)={4*vdd-2*e2}
.ic v(xlow2.x_a)={vdd+e2} v(xlow2.x_b)={vdd+e2} v(xs2.x_a)={2*vdd} v(xs2.x_b)={2*vdd}
.ic v(xhigh2.x_a)={3*vdd-e2} v(xhigh2.x_b)={3*vdd-e2}
.ic v(bot3)={vdd+e3} v(in3)={2*vdd} v(out3)={3*vdd-e3} v(top3)={4*vdd-2*e3}
.ic v(xlow3.x_a)={vdd+e3} v(xlow3.x_b)={vdd+e3} v(xs3.x_a)={2*vdd} v(xs3.x_b)={2*vdd}
.ic v(xhigh3.x_a)={3*vdd-e3} v(xhigh3.x_b)={3*vdd-e3}

* This short block run keeps a step cap of 0.1 ns: at 0.5 ns the stage's output currents moved
* by up to 0.3% (tt).
.options klu
.csparam vddc={vdd}
.control
save v(pa0) v(pd0) v(pz0) i(vtop0) i(vtop1) i(vtop2) i(vtop3)
save v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)
save v(xs0.x_a) v(xs0.c_a) v(xs0.k_a) v(xs0.g_a) v(xs0.z_a) v(xs0.wi_a) v(xs0.wo_a)
save v(xs0.x_b) v(xs0.c_b) v(xs0.k_b) v(xs0.g_b) v(xs0.z_b) v(xs0.wi_b) v(xs0.wo_b)
save v(xs1.x_a) v(xs1.c_a) v(xs1.k_a) v(xs1.g_a) v(xs1.z_a) v(xs1.wi_a) v(xs1.wo_a)
save v(xs1.x_b) v(xs1.c_b) v(xs1.k_b) v(xs1.g_b) v(xs1.z_b) v(xs1.wi_b) v(xs1.wo_b)
save v(xs2.x_a) v(xs2.c_a) v(xs2.k_a) v(xs2.g_a) v(xs2.z_a) v(xs2.wi_a) v(xs2.wo_a)
save v(xs2.x_b) v(xs2.c_b) v(xs2.k_b) v(xs2.g_b) v(xs2.z_b) v(xs2.wi_b) v(xs2.wo_b)
save v(xs3.x_a) v(xs3.c_a) v(xs3.k_a) v(xs3.g_a) v(xs3.z_a) v(xs3.wi_a) v(xs3.wo_a)
save v(xs3.x_b) v(xs3.c_b) v(xs3.k_b) v(xs3.g_b) v(xs3.z_b) v(xs3.wi_b) v(xs3.wo_b)
tran 0.02n 200n 0 0.1n
write run.raw

* Figures are taken over the last cycle, after the chains have settled.
let win = time ge 150n
let off = 1 - win

* settled burst step and current of each slice
foreach s 0 1 2 3
  meas tran in_mean avg v(in{$s}) from=150n to=200n
  meas tran out_mean avg v(out{$s}) from=150n to=200n
  meas tran i_top avg i(vtop{$s}) from=150n to=200n
  let step_e{$s} = in_mean + vddc - out_mean
  let in_offset_mv_e{$s} = 1e3*(in_mean - 2*vddc)
  let iout_ua_e{$s} = 1e6*i_top
  print step_e{$s} in_offset_mv_e{$s} iout_ua_e{$s}
end

* largest gate-source of each pushed gate: c of the output switch, g of the input switch
foreach s 0 1 2 3
  let mo = max(v(xs{$s}.x_a) - v(xs{$s}.c_a), v(xs{$s}.x_b) - v(xs{$s}.c_b))
  let mi = max(v(in{$s}) - v(xs{$s}.g_a), v(in{$s}) - v(xs{$s}.g_b))
  let vsg_mo_e{$s} = vecmax(mo*win - 10*off)
  let vsg_mi_e{$s} = vecmax(mi*win - 10*off)
  print vsg_mo_e{$s} vsg_mi_e{$s}
end

* largest forward bias of a p+ diffusion into its switched well, both branches, every step;
* wi holds the diffusions on in, x, g and z, wo those on out, x, c and k
let junction_forward_mv = -1e3
foreach s 0 1 2 3
  foreach b a b
    let fwd = max(v(in{$s}), v(xs{$s}.x_{$b}))
    let fwd = max(fwd, max(v(xs{$s}.g_{$b}), v(xs{$s}.z_{$b}))) - v(xs{$s}.wi_{$b})
    let junction_forward_mv = max(junction_forward_mv, 1e3*vecmax(fwd*win - 10*off))
    let fwd = max(v(out{$s}), v(xs{$s}.x_{$b}))
    let fwd = max(fwd, max(v(xs{$s}.c_{$b}), v(xs{$s}.k_{$b}))) - v(xs{$s}.wo_{$b})
    let junction_forward_mv = max(junction_forward_mv, 1e3*vecmax(fwd*win - 10*off))
  end
end
print junction_forward_mv

* Parasitic of x_a at e = 0, from its rise on the pa edge before the push of c: the flying
* capacitor and the parasitic divide the pa step, so C_par/C_f = dpa/dx - 1.
let half = vddc/2
meas tran t_pa when v(pa0)=$&half rise=4
meas tran t_pd when v(pd0)=$&half fall=4
let t_before = t_pa - 1.5n
let t_after = t_pd - 0.3n
meas tran x_before find v(xs0.x_a) at=$&t_before
meas tran x_after find v(xs0.x_a) at=$&t_after
meas tran pa_before find v(pa0) at=$&t_before
meas tran pa_after find v(pa0) at=$&t_after
let parasitic_pct = 100*((pa_after - pa_before)/(x_after - x_before) - 1)
print parasitic_pct

.endc
.end
