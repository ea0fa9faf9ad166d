* SNIP regulation: 10 uA and 50 pF at the output, warm start
.include ../cells/snip_core.spice

* supply, clock, reference and controls through real source impedances
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vref vref_src 0 0.75
rref vref_src vref 100
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 1k
vreg reg_src 0 {vdd}
rreg reg_src reg 1k

* snip_top's two blocks, with an ammeter in the divider's leg
xcore vdd_pin 0 clk vref en reg fb vout snip_core
vdivider vout divider_top 0
xdivider divider_top fb 0 snip_divider

* load
iload vout 0 10u
cload vout 0 50p

* Start from the regulated state. Between bursts the inner nodes settle lower at higher supply
* (mid1 1.72, 1.63 and 1.53 V, mid2 2.36, 2.24 and 2.14 V at slow, tt and fast at the end of
* earlier runs of this bench), and each flying node sits near its stage input. Starting the flying
* nodes anywhere else would dump their excess charge into the 0.5 pF inner nodes in the first cycle.
.param mid1_ic={1.63-0.79*(vdd-1.2)} mid2_ic={2.24-0.92*(vdd-1.2)}
.ic v(vout)=3.0 v(fb)=0.75 v(xcore.mid1)={mid1_ic} v(xcore.mid2)={mid2_ic}
.ic v(xcore.xstage1.x_a)={vdd} v(xcore.xstage1.x_b)={vdd}
.ic v(xcore.xstage2.x_a)={mid1_ic} v(xcore.xstage2.x_b)={mid1_ic}
.ic v(xcore.xstage3.x_a)={mid2_ic} v(xcore.xstage3.x_b)={mid2_ic}
.ic v(xcore.xstage1.c_a)={mid1_ic} v(xcore.xstage1.c_b)={mid1_ic}
.ic v(xcore.xstage2.c_a)={mid2_ic} v(xcore.xstage2.c_b)={mid2_ic}
.ic v(xcore.xstage3.c_a)=3.0 v(xcore.xstage3.c_b)=3.0

* The input wells, switch gates and clamp nodes of each stage start between bursts too: wells,
* gates and z at the stage input, k halfway to its output. With the clock stopped only off switches
* and junctions tie them, so the operating point left them to the 1 TOhm rshunt, which at -40 C
* pulled each input well 0.5 V below its p+ diffusions. Newton failed on that femtoampere balance
* at slow with mismatch (sample 4).
.ic v(xcore.xstage1.wi_a)={vdd} v(xcore.xstage1.wi_b)={vdd} v(xcore.xstage1.g_a)={vdd} v(xcore.xstage1.g_b)={vdd} v(xcore.xstage1.z_a)={vdd} v(xcore.xstage1.z_b)={vdd}
.ic v(xcore.xstage1.k_a)={(vdd+mid1_ic)/2} v(xcore.xstage1.k_b)={(vdd+mid1_ic)/2}
.ic v(xcore.xstage2.wi_a)={mid1_ic} v(xcore.xstage2.wi_b)={mid1_ic} v(xcore.xstage2.g_a)={mid1_ic} v(xcore.xstage2.g_b)={mid1_ic} v(xcore.xstage2.z_a)={mid1_ic} v(xcore.xstage2.z_b)={mid1_ic}
.ic v(xcore.xstage2.k_a)={(mid1_ic+mid2_ic)/2} v(xcore.xstage2.k_b)={(mid1_ic+mid2_ic)/2}
.ic v(xcore.xstage3.wi_a)={mid2_ic} v(xcore.xstage3.wi_b)={mid2_ic} v(xcore.xstage3.g_a)={mid2_ic} v(xcore.xstage3.g_b)={mid2_ic} v(xcore.xstage3.z_a)={mid2_ic} v(xcore.xstage3.z_b)={mid2_ic}
.ic v(xcore.xstage3.k_a)={(mid2_ic+3.0)/2} v(xcore.xstage3.k_b)={(mid2_ic+3.0)/2}

* OSDI devices give ngspice no truncation error, so the step is capped at 0.1 ns; at 0.2 ns
* the stage nodes drifted by 90 mV and the supply current changed sign.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options interp klu
* 2.4 us: at slow the inner nodes relax for about a microsecond after the first burst, so the
* figures are taken from 0.8 us on, which also leaves three bursts in the window at cold_high.
.control
tran 0.1n 2.4u 0 0.1n
write run.raw
.endc
.end
