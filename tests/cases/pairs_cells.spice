* cells of the pair-measurement case
.subckt outer vdd out gnd
xinv vdd mid out gnd inner
xm3 out mid vdd
+ vdd sg13_lv_pmos w=1u l=0.13u
.ends outer

.subckt inner p a y n
xmp y a p p sg13_lv_pmos w=1u l=0.13u
xmn y a n n sg13_lv_nmos w=1u l=0.13u
.ends inner
