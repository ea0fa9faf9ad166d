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

* start near the regulated state
.ic v(vout)=3.0 v(xcore.mid1)=1.85 v(xcore.mid2)=2.45 v(fb)=0.75

* OSDI devices give ngspice no truncation error, so the step is capped at 0.1 ns; at 0.2 ns
* the stage nodes drifted by 90 mV and the supply current changed sign.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options interp klu
.control
save all @n.xcore.xstage2.xmi_a.nsg13_lv_pmos[ids]
tran 0.1n 2.3u 0 0.1n
write run.raw
.endc
.end
