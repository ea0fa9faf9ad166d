* SNIP pump stage at burst step 0: charge through Mq of branch A of the stage under test

* The placeholders are filled in by mq_return.py: the run's header and netlist, the project's
* cells folder and the instance that the extraction gave to Mq_a. The run's netlist holds the
* stage alone, so the clock generator is taken from its schematic, as in the deck benches.
.include %HEADER%
.include %NETLIST%
.include %CELLS%/snip_clkgen.spice

* supply and control inputs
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

* clock generator with the phase-line wires of snip_core
.param e0=0
xclk0 vdd 0 clk en reg above ck0 pa0 pb0 pc0 pd0 pz0 snip_clkgen
xck0 ck0 0 cap_cmim w=4.5u l=4.5u m=1
xwpa0 pa0 0 cparasitic c=40f
xwpb0 pb0 0 cparasitic c=40f
xwpc0 pc0 0 cparasitic c=25f
xwpd0 pd0 0 cparasitic c=25f
xwpz0 pz0 0 cparasitic c=25f

* stage under test between its neighbours, with the chain ends held
vbot0 bot0_src 0 {vdd+e0}
rbot0 bot0_src bot0 1
xlow0 bot0 in0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
xs0 in0 out0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
xhigh0 out0 top0 pa0 pb0 pc0 pd0 pz0 0 snip_stage
vtop0 top0_src 0 {4*vdd-2*e0}
rtop0 top0_src top0 1
xwin0 in0 0 cparasitic c=15f
xwout0 out0 0 cparasitic c=15f

* stage nodes at their targets, flying nodes at the input of their stage
.ic v(bot0)={vdd+e0} v(in0)={2*vdd} v(out0)={3*vdd-e0} v(top0)={4*vdd-2*e0}
.ic v(xlow0.x_a)={vdd+e0} v(xlow0.x_b)={vdd+e0} v(xs0.x_a)={2*vdd} v(xs0.x_b)={2*vdd}
.ic v(xhigh0.x_a)={3*vdd-e0} v(xhigh0.x_b)={3*vdd-e0}

* The step is capped at 0.1 ns, as in the stage bench, whose comment says why.
.options klu
.control
set num_threads=1
save v(in0) v(out0) v(xs0.g_a) v(xs0.z_a) @n.xs0.%MQ%.nsg13_lv_pmos[ids]
tran 0.02n 200n 0 0.1n
write run.raw

* |ids| over the last cycle; the sentinel shows a measure that did not run
let mq_abs = abs(@n.xs0.%MQ%.nsg13_lv_pmos[ids])
let mq_charge = -1
meas tran mq_charge integ mq_abs from=150n to=200n
let mq_charge_fc = 1e15*mq_charge
print mq_charge_fc
.endc
.end
