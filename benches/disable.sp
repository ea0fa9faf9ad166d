* SNIP disabled under load: en falls while regulating and the output drains to zero
.include ../cells/snip_top.spice

* supply, clock, reference and controls through real source impedances; the clock keeps running
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vref vref_src 0 0.75
rref vref_src vref 100
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd} 600n {vdd} 600.2n 0)
ren en_src en 1k
vreg reg_src 0 {vdd}
rreg reg_src reg 1k

xtop vdd_pin 0 clk vref en reg vout snip_top

* Load: 10 uA while regulating, then 200 uA from 0.8 us, so that 50 pF drains in under a
* microsecond instead of 15 us. A faster fall is the harder case for the nodes that must follow
* the output down through the forward diodes. The tanh keeps the sink from pulling the output
* below ground.
vscale scale 0 pwl(0 1 800n 1 850n 20)
bload vout 0 i = 10u*v(scale)*tanh(v(vout)/0.1)
cload vout 0 50p

* start from the regulated state, as the regulation bench does
.param mid1_ic={1.63-0.79*(vdd-1.2)} mid2_ic={2.24-0.92*(vdd-1.2)}
.ic v(vout)=3.0 v(xtop.fb)=0.75 v(xtop.xcore.mid1)={mid1_ic} v(xtop.xcore.mid2)={mid2_ic}
.ic v(xtop.xcore.xstage1.x_a)={vdd} v(xtop.xcore.xstage1.x_b)={vdd}
.ic v(xtop.xcore.xstage2.x_a)={mid1_ic} v(xtop.xcore.xstage2.x_b)={mid1_ic}
.ic v(xtop.xcore.xstage3.x_a)={mid2_ic} v(xtop.xcore.xstage3.x_b)={mid2_ic}
.ic v(xtop.xcore.xstage1.c_a)={mid1_ic} v(xtop.xcore.xstage1.c_b)={mid1_ic}
.ic v(xtop.xcore.xstage2.c_a)={mid2_ic} v(xtop.xcore.xstage2.c_b)={mid2_ic}
.ic v(xtop.xcore.xstage3.c_a)=3.0 v(xtop.xcore.xstage3.c_b)=3.0

* The input wells, switch gates and clamp nodes of each stage start between bursts too: wells,
* gates and z at the stage input, k halfway to its output. With the clock stopped only off switches
* and junctions tie them, so the operating point left them to the 1 TOhm rshunt, which at -40 C
* pulled each input well 0.5 V below its p+ diffusions. Newton failed on that femtoampere balance
* at slow with mismatch (sample 4).
.ic v(xtop.xcore.xstage1.wi_a)={vdd} v(xtop.xcore.xstage1.wi_b)={vdd} v(xtop.xcore.xstage1.g_a)={vdd} v(xtop.xcore.xstage1.g_b)={vdd} v(xtop.xcore.xstage1.z_a)={vdd} v(xtop.xcore.xstage1.z_b)={vdd}
.ic v(xtop.xcore.xstage1.k_a)={(vdd+mid1_ic)/2} v(xtop.xcore.xstage1.k_b)={(vdd+mid1_ic)/2}
.ic v(xtop.xcore.xstage2.wi_a)={mid1_ic} v(xtop.xcore.xstage2.wi_b)={mid1_ic} v(xtop.xcore.xstage2.g_a)={mid1_ic} v(xtop.xcore.xstage2.g_b)={mid1_ic} v(xtop.xcore.xstage2.z_a)={mid1_ic} v(xtop.xcore.xstage2.z_b)={mid1_ic}
.ic v(xtop.xcore.xstage2.k_a)={(mid1_ic+mid2_ic)/2} v(xtop.xcore.xstage2.k_b)={(mid1_ic+mid2_ic)/2}
.ic v(xtop.xcore.xstage3.wi_a)={mid2_ic} v(xtop.xcore.xstage3.wi_b)={mid2_ic} v(xtop.xcore.xstage3.g_a)={mid2_ic} v(xtop.xcore.xstage3.g_b)={mid2_ic} v(xtop.xcore.xstage3.z_a)={mid2_ic} v(xtop.xcore.xstage3.z_b)={mid2_ic}
.ic v(xtop.xcore.xstage3.k_a)={(mid2_ic+3.0)/2} v(xtop.xcore.xstage3.k_b)={(mid2_ic+3.0)/2}

* OSDI devices give ngspice no truncation error, so the step is capped at 0.1 ns
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options interp klu
.control
save all
tran 0.1n 2.2u 0 0.1n
write run.raw
.endc
.end
