snip divider bench

vtop src 0 dc 3.0
rsrc src top 100
xdiv top tap 0 snip_divider

.tran 1n 200n
.control
run
meas tran vt find v(top) at=100n
.endc
.end
