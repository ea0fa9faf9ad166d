* SNIP open loop at 10 uA: regulation off, no divider, for the model's agreement

* The placeholders are filled by benches/model.py: the run's header and netlist, the project's
* cells folder, the stage step and flying-node drop of the warm start in volts, and the times,
* span and drift limit of the run's settling checks.
.include %HEADER%
.include %NETLIST%
.include %CELLS%/snip_core.spice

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

* The 50 pF of the load is left out: it sets the ripple and the settling time, not the mean.
iload vout 0 10u

* Warm start with each stage %STEP% V above its input, a little below the step that the model
* gives for 10 uA so that the output still settles from below, and each pushed gate and input
* well at its stage input (as in the open-loop bench). The flying nodes start %DROP% V below
* their stage input, the refill that benches/model.py estimates the input switches to miss.
.param step=%STEP% drop=%DROP% mid1_ic={vdd+step} mid2_ic={vdd+2*step} out_ic={vdd+3*step}
.ic v(vout)={out_ic} v(xcore.mid1)={mid1_ic} v(xcore.mid2)={mid2_ic}
.ic v(xcore.xstage1.x_a)={vdd-drop} v(xcore.xstage1.x_b)={vdd-drop}
.ic v(xcore.xstage2.x_a)={mid1_ic-drop} v(xcore.xstage2.x_b)={mid1_ic-drop}
.ic v(xcore.xstage3.x_a)={mid2_ic-drop} v(xcore.xstage3.x_b)={mid2_ic-drop}
.ic v(xcore.xstage1.c_a)={mid1_ic} v(xcore.xstage1.c_b)={mid1_ic}
.ic v(xcore.xstage2.c_a)={mid2_ic} v(xcore.xstage2.c_b)={mid2_ic}
.ic v(xcore.xstage3.c_a)={out_ic} v(xcore.xstage3.c_b)={out_ic}
.ic v(xcore.xstage1.wi_a)={vdd} v(xcore.xstage1.wi_b)={vdd} v(xcore.xstage1.g_a)={vdd} v(xcore.xstage1.g_b)={vdd} v(xcore.xstage1.z_a)={vdd} v(xcore.xstage1.z_b)={vdd}
.ic v(xcore.xstage1.k_a)={(vdd+mid1_ic)/2} v(xcore.xstage1.k_b)={(vdd+mid1_ic)/2}
.ic v(xcore.xstage2.wi_a)={mid1_ic} v(xcore.xstage2.wi_b)={mid1_ic} v(xcore.xstage2.g_a)={mid1_ic} v(xcore.xstage2.g_b)={mid1_ic} v(xcore.xstage2.z_a)={mid1_ic} v(xcore.xstage2.z_b)={mid1_ic}
.ic v(xcore.xstage2.k_a)={(mid1_ic+mid2_ic)/2} v(xcore.xstage2.k_b)={(mid1_ic+mid2_ic)/2}
.ic v(xcore.xstage3.wi_a)={mid2_ic} v(xcore.xstage3.wi_b)={mid2_ic} v(xcore.xstage3.g_a)={mid2_ic} v(xcore.xstage3.g_b)={mid2_ic} v(xcore.xstage3.z_a)={mid2_ic} v(xcore.xstage3.z_b)={mid2_ic}
.ic v(xcore.xstage3.k_a)={(mid2_ic+out_ic)/2} v(xcore.xstage3.k_b)={(mid2_ic+out_ic)/2}

* run register parked and the comparator's latch at above, as in the open-loop bench
.ic v(xcore.above)={vdd} v(xcore.xcomparator.aboveb)=0
.ic v(xcore.xclkgen.m1)={vdd} v(xcore.xclkgen.m2)=0 v(xcore.xclkgen.m3)={vdd}
.ic v(xcore.xclkgen.s1)=0 v(xcore.xclkgen.s2)={vdd} v(xcore.xclkgen.s3)=0 v(xcore.xclkgen.go)=0

* Step capped at 0.5 ns as in the open-loop bench. The run checks its own drift: it stops at
* %FIRST% ns and every %EVERY% ns after, and ends at the first stop where the mean over the last
* %AVERAGE% ns differs from the mean %SPAN% ns earlier by less than %SETTLED% mV, or at %LIMIT% ns.
* benches/model.py takes the figure and its drift from the raw file, and fails a run that ended
* unsettled.
.options interp klu
.control
set num_threads=1
save v(vout) v(vdd_pin) i(vsupply)
let check = %FIRST%e-9
stop when time > $&check
tran 0.1n %LIMIT%n 0 0.5n
let now = time[length(time)-1]
while now < %LIMIT%e-9 - 1e-12
  let late_from = now - %AVERAGE%e-9
  let early_to = now - %SPAN%e-9
  let early_from = early_to - %AVERAGE%e-9
  meas tran late avg v(vout) from=$&late_from to=$&now
  meas tran early avg v(vout) from=$&early_from to=$&early_to
  let drift = 1e3*(late - early)
  echo "open loop at $&now s: drift $&drift mV over the last %SPAN% ns"
  if abs(drift) < %SETTLED%
    break
  end
  let check = now + %EVERY%e-9
  delete all
  stop when time > $&check
  resume
  let now = time[length(time)-1]
end
write run.raw
.endc
.end
