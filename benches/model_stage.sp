* SNIP model parameters: the three pump stages between held nodes, driven by the clock generator

* The placeholders are filled by benches/model.py: the run's header and netlist, and the size of
* the flying capacitor read from that netlist.
.include %HEADER%
.include %NETLIST%

* supply, clock and controls through real source impedances
* The clock generator and the comparator have supplies of their own, so that the clock
* generator's charge per cycle can be read apart.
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

* clock generator and comparator with the wire loads of snip_core
xclkgen vdd 0 clk en reg above ck pa pb pc pd pz snip_clkgen
xcomparator vddc 0 ck fb vref above snip_comparator
xwpa pa 0 cparasitic c=40f
xwpb pb 0 cparasitic c=40f
xwpc pc 0 cparasitic c=25f
xwpd pd 0 cparasitic c=25f
xwpz pz 0 cparasitic c=25f
xwab above 0 cparasitic c=3f
xwck ck 0 cparasitic c=10f

* Each stage sits between nodes of its own, held by sources through 1 Ohm at the levels of the
* pump: stage k from vdd + (k-1) dv to vdd + k dv. The step dv is %STEPS% times vdd, one per window.
%SOURCES%
xstage1 in1 out1 pa pb pc pd pz 0 snip_stage
xstage2 in2 out2 pa pb pc pd pz 0 snip_stage
xstage3 in3 out3 pa pb pc pd pz 0 snip_stage
xwin1 in1 0 cparasitic c=15f
xwout1 out1 0 cparasitic c=15f
xwin2 in2 0 cparasitic c=15f
xwout2 out2 0 cparasitic c=15f
xwin3 in3 0 cparasitic c=15f
xwout3 out3 0 cparasitic c=15f

* flying capacitor and reservoir alone, each charged by a 1 V ramp, for their values at this corner
vcf cf_src 0 pwl(0 0 10n 0 20n 1)
xcf cf_src 0 cap_cmim w=%CF_W% l=%CF_L%
vcres cres_src 0 pwl(0 0 10n 0 20n 1)
xcres cres_src 0 cap_cmim w=%CRES_W% l=%CRES_L%

%IC%

* This short block run keeps a step cap of 0.1 ns: at 0.5 ns the flying capacitance that the
* model reads from it moved by 0.2% and the fitted switch resistance by 21% (model bench, tt).
.options klu
.control
set num_threads=1
save v(pa) v(pb) v(en) i(vsupply) i(vcomparator) i(vcf) i(vcres)
save i(vin1) i(vout1) i(vin2) i(vout2) i(vin3) i(vout3)
tran 0.02n %STOP%n 0 0.1n
write run.raw
.endc
.end
