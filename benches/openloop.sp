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
* No load: neither the 10 uA nor the 50 pF is fitted, so the output settles with the time
* constant of the pump's output resistance and stage 3's reservoir.
xcore vdd_pin 0 clk vref en reg fb vout snip_core

* Start below the settled output: with no load the output falls only through leakage, so a
* start above it would read high. At tt the output settles at 3.88 vdd, mid1 at 1.96 vdd and mid2
* at 2.92 vdd (2.5 us run from 3.0 vdd), and the start is about 0.1 V below each. At slow the weak
* input switches hold the chain lower, and it sinks over several microseconds, so there the output
* still falls by about 35 mV in the last 0.5 us; no row reads the open-loop figure at slow. Each flying node
* starts at its stage input; anywhere higher, the first cycle would dump its excess charge into the
* inner nodes and lift them past the ceiling of k times vdd. The figure is taken at the end, with
* its drift.
.param mid1_ic={1.9*vdd} mid2_ic={2.85*vdd} out_ic={3.8*vdd}
.ic v(vout)={out_ic} v(xcore.mid1)={mid1_ic} v(xcore.mid2)={mid2_ic}
.ic v(xcore.xstage1.x_a)={vdd} v(xcore.xstage1.x_b)={vdd}
.ic v(xcore.xstage2.x_a)={mid1_ic} v(xcore.xstage2.x_b)={mid1_ic}
.ic v(xcore.xstage3.x_a)={mid2_ic} v(xcore.xstage3.x_b)={mid2_ic}
.ic v(xcore.xstage1.c_a)={mid1_ic} v(xcore.xstage1.c_b)={mid1_ic}
.ic v(xcore.xstage2.c_a)={mid2_ic} v(xcore.xstage2.c_b)={mid2_ic}
.ic v(xcore.xstage3.c_a)={out_ic} v(xcore.xstage3.c_b)={out_ic}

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
.ic v(xcore.xstage3.k_a)={(mid2_ic+out_ic)/2} v(xcore.xstage3.k_b)={(mid2_ic+out_ic)/2}

* run register parked and the comparator's latch at above, so that the start does not depend on
* where the operating point leaves them; with reg low the first decision runs the pump
.ic v(xcore.above)={vdd} v(xcore.xcomparator.aboveb)=0
.ic v(xcore.xclkgen.m1)={vdd} v(xcore.xclkgen.m2)=0 v(xcore.xclkgen.m3)={vdd}
.ic v(xcore.xclkgen.s1)=0 v(xcore.xclkgen.s2)={vdd} v(xcore.xclkgen.s3)=0 v(xcore.xclkgen.go)=0

* The step is capped at 0.5 ns, and ngspice's truncation-error control shortens it on the edges.
* Against a cap of 0.05 ns the regulation bench at tt gave the same mean and ripple within 0.1 mV,
* the worst pair within 1 mV and the input power 0.25% low, and a cap of 0.1 ns took 1.8 times the
* time points; this bench's output at tt moved by 0.01 mV (design-failure notes). The regulation
* bench itself keeps 0.1 ns, as its comment says. The raw file keeps the simulator's own points,
* because the pair search looks for peaks on fast edges.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options klu
.control
tran 0.1n 1.5u 0 0.5n
write run.raw
.endc
.end
