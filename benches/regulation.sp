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

* The step is capped at 0.1 ns. At 0.5 ns, where the other whole-circuit benches run, this bench
* gave the same figures at tt within 0.02 mV and 0.25% of input power and took 0.79 times the
* time, but the sixth mismatch sample at slow stopped with 'timestep too small' on vdd_pin while
* the comparator regenerated (clean-clone run of 927e82d), and at 0.25 ns too; trapezoidal
* integration stopped the nominal run at slow in the same way (design-failure notes). The raw
* file keeps the simulator's own points, because the pair search looks for peaks on fast edges.
* KLU is about 10% faster here than the default sparse solver, with the same figures within
* 0.01% (regulation at tt)
.options klu

* The figures leave out the first burst period, which carries the release of the warm start, and
* take the mean, power and drift over the two whole burst periods that the next three burst starts
* bound. The run therefore ends 100 ns after the third rise of the run register's output go past
* 0.15 us (the post's --start), once that burst's first cycles, with their burst steps and pairs,
* are in the file. go is waited for low first, so that a burst already running at 0.15 us is not
* counted. run_length caps the run; a run that reaches it before the third burst holds fewer than
* three burst starts, gives no drift and fails its row. make warm-start sets bursts high to run to
* run_length.
.param run_length=2u bursts=3
vrun_length run_length 0 {run_length}
vbursts bursts 0 {bursts}
.control
op
let celsius = v(temperature)
let cap = v(run_length)
let wanted = v(bursts)
set cap = $&cap
set wanted = $&wanted
alterparam celsius = $&celsius
reset
stop when time > 150n
tran 0.1n $cap 0 0.1n
let seen = 0
while seen < $wanted
  if time[length(time)-1] > $cap - 1e-12
    break
  end
  delete all
  stop when v(xcore.xclkgen.go) < 0.5
  resume
  if time[length(time)-1] > $cap - 1e-12
    break
  end
  delete all
  stop when v(xcore.xclkgen.go) > 0.5
  resume
  let seen = seen + 1
end
if time[length(time)-1] < $cap - 1e-12
  let stop_at = time[length(time)-1] + 100e-9
  delete all
  stop when time > $&stop_at
  resume
end
let ended = time[length(time)-1]
echo "regulation run ends at $&ended s after $&seen burst starts past 150 ns"
write run.raw
.endc
.end
