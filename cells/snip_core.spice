* SNIP core: clock generator with the run decision, three pump stages and the comparator

.subckt snip_core vdd vss clk vref en reg fb vout
xclkgen vdd vss clk en reg above ck pa pb pc pd pz snip_clkgen

* pump
xstage1 vdd mid1 pa pb pc pd pz vss snip_stage
xstage2 mid1 mid2 pa pb pc pd pz vss snip_stage
xstage3 mid2 vout pa pb pc pd pz vss snip_stage

* regulation
xcomparator vdd vss ck fb vref above snip_comparator

* estimated wire loads
* The phase lines run past all six flying capacitors, about 300 um each.
xwpa pa vss cparasitic c=40f
xwpb pb vss cparasitic c=40f
xwpc pc vss cparasitic c=25f
xwpd pd vss cparasitic c=25f
xwpz pz vss cparasitic c=25f
xwm1 mid1 vss cparasitic c=15f
xwm2 mid2 vss cparasitic c=15f
xwout vout vss cparasitic c=15f
xwfb fb vss cparasitic c=5f
xwab above vss cparasitic c=3f
xwck ck vss cparasitic c=10f
.ends snip_core
