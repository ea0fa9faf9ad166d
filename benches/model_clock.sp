* SNIP model parameters: the clock generator's own charge per cycle, running and parked

* The placeholders are filled by benches/model.py. The phase lines carry only their wires here,
* so that the charge of the stages' capacitors (taken in the stage run) is left out; the
* comparator has a supply of its own.
.include %HEADER%
.include %NETLIST%

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vcomparator vddc_src 0 {vdd}
rcomparator vddc_src vddc 0.5
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 {vdd} %PARK%n {vdd} %PARKEND%n 0)
ren en_src en 1k
vreg reg_src 0 0
rreg reg_src reg 1k
vref vref_src 0 0.75
rref vref_src vref 100
vfb fb_src 0 0.7
rfb fb_src fb 1k

xclkgen vdd 0 clk en reg above ck pa pb pc pd pz snip_clkgen
xcomparator vddc 0 ck fb vref above snip_comparator
xwpa pa 0 cparasitic c=40f
xwpb pb 0 cparasitic c=40f
xwpc pc 0 cparasitic c=25f
xwpd pd 0 cparasitic c=25f
xwpz pz 0 cparasitic c=25f
xwab above 0 cparasitic c=3f
xwck ck 0 cparasitic c=10f

.options klu
.control
set num_threads=1
save v(pa) v(en) i(vsupply)
tran 0.02n %STOP%n 0 0.1n
write run.raw
.endc
.end
