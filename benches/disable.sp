* SNIP disabled under load: en falls while regulating and the output drains to zero
.include ../cells/snip_core.spice

* supply, clock, reference and controls through real source impedances; the clock keeps running
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vref vref_src 0 0.75
rref vref_src vref 100
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd} 150n {vdd} 150.2n 0)
ren en_src en 1k
vreg reg_src 0 {vdd}
rreg reg_src reg 1k

* snip_top's two blocks, as in the regulation bench
xcore vdd_pin 0 clk vref en reg fb vout snip_core
xdivider vout fb 0 snip_divider

* Load: 10 uA while regulating, then 400 uA from 0.3 us, so that 50 pF drains in about 0.4 us
* instead of 15 us and the run ends at 0.95 us. A faster fall is the harder case for the nodes
* that must follow the output down through the forward diodes; against 200 uA and a 1.3 us run,
* the worst pair moved by 1.2 mV at most over the four corners. The tanh keeps the sink from
* pulling the output below ground.
vscale scale 0 pwl(0 1 300n 1 350n 40)
bload vout 0 i = 10u*v(scale)*tanh(v(vout)/0.1)
cload vout 0 50p

* Start from the regulated state between bursts, as the regulation bench does. The first burst
* comes at 50 ns, and en falls after it.
.param celsius=27
btemperature temperature 0 v=temper
.include warm_start.spice

* The step is capped at 0.5 ns, as in the open-loop bench, whose comment gives the figures at
* other caps. The raw file keeps the simulator's own points for the pair search.
.options klu
.control
op
let celsius = v(temperature)
alterparam celsius = $&celsius
reset
tran 0.1n 0.95u 0 0.5n
write run.raw
.endc
.end
