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

* Start from the regulated state between bursts, at the levels of the corner. The deck reads the
* circuit's temperature from an operating point, since the levels at 1.32 V differ between ss cold
* and ff hot, and then restarts with it.
.param celsius=27
btemperature temperature 0 v=temper
.include warm_start.spice

* OSDI devices give ngspice no truncation error, so the step is capped at 0.1 ns; at 0.2 ns
* the stage nodes drifted by 90 mV and the supply current changed sign. The raw file keeps the
* simulator's own points, because the pair search looks for peaks on fast edges.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options klu

* The figures leave out the first burst period, which carries the release of the warm start. 1.4 us
* then holds two whole burst periods at tt, slow and fast, which the drift needs, and one at
* cold_high, whose drift row sets a longer run_length. make warm-start sets one too. The control
* block reads it from the operating point.
.param run_length=1.4u
vrun_length run_length 0 {run_length}
.control
op
let celsius = v(temperature)
let stop = v(run_length)
alterparam celsius = $&celsius
reset
tran 0.1n $&stop 0 0.1n
write run.raw
.endc
.end
