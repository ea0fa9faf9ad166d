* SNIP open loop: regulation off, no load, no divider
.include ../cells/snip_core.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vref vref_src 0 0.75
rref vref_src vref 100
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 1k
vreg reg_src 0 0
rreg reg_src reg 1k

* the comparator input sits at the reference, since no divider is fitted
rfb vref fb 1k
xcore vdd_pin 0 clk vref en reg fb vout snip_core
cload vout 0 50p

* start near the open-loop output
.ic v(vout)=4.66 v(xcore.mid1)=2.44 v(xcore.mid2)=3.62

* OSDI devices give ngspice no truncation error, so the step is capped at 0.1 ns; at 0.2 ns
* the stage nodes drifted by 90 mV and the supply current changed sign.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options interp klu
.control
tran 0.1n 2.5u 0 0.1n
write run.raw
.endc
.end
