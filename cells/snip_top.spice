* SNIP: core and output divider
.include snip_core.spice

.subckt snip_top vdd vss clk vref en reg vout
xcore vdd vss clk vref en reg fb vout snip_core
xdivider vout fb vss snip_divider
.ends snip_top
