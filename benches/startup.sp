* SNIP start-up from every node at zero, 10 uA and 50 pF at the output
.include ../cells/snip_top.spice

* the supply ramps up in 20 ns and the pump is enabled 100 ns later
vsupply vdd_src 0 pwl(0 0 20n {vdd})
rsupply vdd_src vdd_pin 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vref vref_src 0 pwl(0 0 20n 0.75)
rref vref_src vref 100
ven en_src 0 pwl(0 0 120n 0 120.2n {vdd})
ren en_src en 1k
vreg reg_src 0 pwl(0 0 20n {vdd})
rreg reg_src reg 1k

xtop vdd_pin 0 clk vref en reg vout snip_top

* 10 uA sink; the tanh holds it off near 0 V, where an ideal source would pull the output
* below ground before the pump starts
bload vout 0 i = 10u*tanh(v(vout)/0.1)
cload vout 0 50p

* The step is capped at 0.5 ns, as in the open-loop bench, whose comment gives the figures at
* other caps. The raw file keeps the simulator's own points for the pair search.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options klu

* The run ends 150 ns after the run register first parks the pump with the output in the band,
* which shows the skipped cycle whole, and at 12 us at the latest. A run that has not skipped by
* then gives no figure, which fails the row.
.control
stop when v(vout) > 2.85
tran 0.1n 12u 0 0.5n uic
if time[length(time)-1] < 11.99e-6
  delete all
  stop when v(xtop.xcore.xclkgen.go) < 0.5
  resume
end
if time[length(time)-1] < 11.99e-6
  let stop_at = time[length(time)-1] + 150e-9
  delete all
  stop when time > $&stop_at
  resume
end
write run.raw
.endc
.end
