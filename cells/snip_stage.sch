v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump stage, written by cells/snip_stage_sheet.py from the device table in cells/snip_stage_sch.py; edit the table, not this sheet.} -320 -1450 0 0 0.5 0.5 {}
L 4 -360 -1480 3120 -1480 {}
L 4 3120 -1480 3120 1380 {}
L 4 3120 1380 -360 1380 {}
L 4 -360 1380 -360 -1480 {}
T {branch A} 40 -1320 0 0 0.4 0.4 {}
T {branch B} 40 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -120 0 0 {name=Cf_a model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
T {3.5 pF: start-up resistance at slow
against ripple at fast; up from 2.5 pF so
that Cg, Cz and the drawn wiring stay
within 5% of it at fast} 1150 -145 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -740 3 1 {name=Mo_a l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles a packet in about 3 ns at slow
with 0.8 V of drive} 1925 -715 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -960 1 0 {name=Mc_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {presets c to out while x is low; only
charges 25 fF} 2225 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -960 3 1 {name=Mk1_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with Mk2, holds c within two thresholds of
x when a start-up burst step meets the
push; at 2 um the start-up gate-bulk of Mo
is 1.46 V, against 1.64 V at 0.5 um} 1215 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -960 3 1 {name=Mk2_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second diode of the clamp} 1575 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -970 2 1 {name=Cc_a model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
T {35 fF, pushes c down by about 0.7 VDD} 1960 -1050 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -740 3 1 {name=Mi_a l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same drive as Mo} 525 -715 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -960 1 0 {name=Mp_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls g up with x on the rising edge; at
0.5 um Mi conducted back 140 fC a cycle} 725 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -960 3 1 {name=Mq_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {presets g to in within the 1.2 ns pz
pulse; at 0.5 um g stayed 0.24 V above in
at slow} 155 -935 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 -970 2 1 {name=Cg_a model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, pushes g down by about 0.7 VDD
against the 7 fF of drawn wiring on g} 540 -1050 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -1180 1 0 {name=Mzh_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds z at x while x is high, so Mq stays
off then} 725 -1155 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -1180 3 1 {name=Mzc_a l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clamp one threshold below in; long so
it does not undo the pz edge} 155 -1155 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 -1190 2 1 {name=Cz_a model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, so the pz edge takes z a threshold
below in even at slow; at 30 fF the 8 fF
of drawn wiring on z left it 0.19 V below
in and the extracted stage gave 1 uA at a
0.3 V step (slow); 73 fF pushed z further
above in after the edge at cold_high} 540 -1270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -340 3 1 {name=Mwi1_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well of the input side follows in} 155 -315 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -340 1 0 {name=Mwi2_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {or x, whichever is higher} 725 -315 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 -340 1 0 {name=Mwo1_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well of the output side follows out} 1575 -315 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -340 3 1 {name=Mwo2_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {or x, whichever is higher} 1215 -315 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -540 3 1 {name=Mdi_a l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeps x within a threshold of in when the
pump parks under load; 6 um holds x near
in in the first start-up cycles (stage
devices 1.46 V at tt, 1.59 V at 2 um)} 525 -515 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -540 3 1 {name=Mdo_a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeps x within a threshold of out, and
clamps the burst step} 1925 -515 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 940 -720 0 0 {name=l1 lab=x_a}
C {devices/lab_wire.sym} 360 -1160 0 0 {name=l2 lab=z_a}
C {devices/lab_wire.sym} 360 -940 0 0 {name=l3 lab=g_a}
C {devices/lab_wire.sym} 360 -320 0 0 {name=l4 lab=wi_a}
C {devices/lab_wire.sym} 1760 -940 0 0 {name=l5 lab=c_a}
C {devices/lab_wire.sym} 1370 -940 0 0 {name=l6 lab=k_a}
C {devices/lab_wire.sym} 1370 -320 0 0 {name=l7 lab=wo_a}
C {sg13g2_pr/cap_cmim.sym} 1060 120 2 1 {name=Cf_b model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
T {3.5 pF: start-up resistance at slow
against ripple at fast; up from 2.5 pF so
that Cg, Cz and the drawn wiring stay
within 5% of it at fast} 1150 89 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 740 3 0 {name=Mo_b l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles a packet in about 3 ns at slow
with 0.8 V of drive} 1925 687 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 960 1 1 {name=Mc_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {presets c to out while x is low; only
charges 25 fF} 2225 907 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 960 3 0 {name=Mk1_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with Mk2, holds c within two thresholds of
x when a start-up burst step meets the
push; at 2 um the start-up gate-bulk of Mo
is 1.46 V, against 1.64 V at 0.5 um} 1215 879 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 960 3 0 {name=Mk2_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second diode of the clamp} 1575 921 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1980 970 0 0 {name=Cc_b model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
T {35 fF, pushes c down by about 0.7 VDD} 1960 1036 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 740 3 0 {name=Mi_b l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same drive as Mo} 525 701 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 960 1 1 {name=Mp_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls g up with x on the rising edge; at
0.5 um Mi conducted back 140 fC a cycle} 725 907 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 960 3 0 {name=Mq_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {presets g to in within the 1.2 ns pz
pulse; at 0.5 um g stayed 0.24 V above in
at slow} 155 893 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 970 0 0 {name=Cg_b model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, pushes g down by about 0.7 VDD
against the 7 fF of drawn wiring on g} 540 1022 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1180 1 1 {name=Mzh_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds z at x while x is high, so Mq stays
off then} 725 1127 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 1180 3 0 {name=Mzc_b l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clamp one threshold below in; long so
it does not undo the pz edge} 155 1127 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 560 1190 0 0 {name=Cz_b model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, so the pz edge takes z a threshold
below in even at slow; at 30 fF the 8 fF
of drawn wiring on z left it 0.19 V below
in and the extracted stage gave 1 uA at a
0.3 V step (slow); 73 fF pushed z further
above in after the edge at cold_high} 540 1186 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 340 3 0 {name=Mwi1_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well of the input side follows in} 155 301 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 340 1 1 {name=Mwi2_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {or x, whichever is higher} 725 301 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 340 1 1 {name=Mwo1_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well of the output side follows out} 1575 301 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 340 3 0 {name=Mwo2_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {or x, whichever is higher} 1215 301 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 540 3 0 {name=Mdi_b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeps x within a threshold of in when the
pump parks under load; 6 um holds x near
in in the first start-up cycles (stage
devices 1.46 V at tt, 1.59 V at 2 um)} 525 459 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 540 3 0 {name=Mdo_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeps x within a threshold of out, and
clamps the burst step} 1925 487 0 0 0.22 0.22 {}
C {devices/lab_wire.sym} 940 720 2 1 {name=l8 lab=x_b}
C {devices/lab_wire.sym} 360 1160 2 1 {name=l9 lab=z_b}
C {devices/lab_wire.sym} 360 940 2 1 {name=l10 lab=g_b}
C {devices/lab_wire.sym} 360 320 2 1 {name=l11 lab=wi_b}
C {devices/lab_wire.sym} 1760 940 2 1 {name=l12 lab=c_b}
C {devices/lab_wire.sym} 1370 940 2 1 {name=l13 lab=k_b}
C {devices/lab_wire.sym} 1370 320 2 1 {name=l14 lab=wo_b}
C {sg13g2_pr/cap_cmim.sym} 2720 90 0 1 {name=Cres model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF, as large as a flying capacitor: at
0.5 pF the packet of the stage below
lifted in by 0.66 V under a preset,
floating g (1.57 V on Mi_b, start-up at
fast); 5 pF was worse at cold_high} 2660 150 0 0 0.22 0.22 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=in}
C {devices/iopin.sym} 2880 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 160 0 1 {name=p3 lab=pa}
C {devices/iopin.sym} -200 210 0 1 {name=p4 lab=pb}
C {devices/iopin.sym} -200 260 0 1 {name=p5 lab=pc}
C {devices/iopin.sym} -200 310 0 1 {name=p6 lab=pd}
C {devices/iopin.sym} -200 360 0 1 {name=p7 lab=pz}
C {devices/iopin.sym} -200 410 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 1980 -1020 0 1 {name=l15 lab=pd}
C {devices/lab_pin.sym} 1980 1020 0 1 {name=l16 lab=pc}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l17 lab=pa}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l18 lab=pb}
C {devices/lab_pin.sym} 560 -1020 0 1 {name=l19 lab=pc}
C {devices/lab_pin.sym} 560 1020 0 1 {name=l20 lab=pd}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 560 -1240 0 1 {name=l22 lab=pz}
C {devices/lab_pin.sym} 560 1240 0 1 {name=l23 lab=pz}
C {devices/lab_pin.sym} 2180 -850 0 1 {name=l24 lab=wo_a}
C {devices/lab_pin.sym} 2180 -1000 0 1 {name=l25 lab=x_a}
C {devices/lab_pin.sym} 2180 850 0 1 {name=l26 lab=wo_b}
C {devices/lab_pin.sym} 2180 1000 0 1 {name=l27 lab=x_b}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l28 lab=wi_a}
C {devices/lab_pin.sym} 480 430 0 1 {name=l29 lab=wi_b}
C {devices/lab_pin.sym} 1880 -430 0 1 {name=l30 lab=wo_a}
C {devices/lab_pin.sym} 1880 430 0 1 {name=l31 lab=wo_b}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l32 lab=wi_a}
C {devices/lab_pin.sym} 480 630 0 1 {name=l33 lab=wi_b}
C {devices/lab_pin.sym} 1170 -850 0 1 {name=l34 lab=wo_a}
C {devices/lab_pin.sym} 1170 850 0 1 {name=l35 lab=wo_b}
C {devices/lab_pin.sym} 1530 -850 0 1 {name=l36 lab=wo_a}
C {devices/lab_pin.sym} 1530 850 0 1 {name=l37 lab=wo_b}
C {devices/lab_pin.sym} 1880 -630 0 1 {name=l38 lab=wo_a}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l39 lab=wo_b}
C {devices/lab_pin.sym} 680 -850 0 1 {name=l40 lab=wi_a}
C {devices/lab_pin.sym} 680 -1000 0 1 {name=l41 lab=in}
C {devices/lab_pin.sym} 680 850 0 1 {name=l42 lab=wi_b}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l43 lab=in}
C {devices/lab_pin.sym} 110 -850 0 1 {name=l44 lab=wi_a}
C {devices/lab_pin.sym} 110 850 0 1 {name=l45 lab=wi_b}
C {devices/lab_pin.sym} 110 -230 0 1 {name=l46 lab=wi_a}
C {devices/lab_pin.sym} 110 -380 0 1 {name=l47 lab=x_a}
C {devices/lab_pin.sym} 110 230 0 1 {name=l48 lab=wi_b}
C {devices/lab_pin.sym} 110 380 0 1 {name=l49 lab=x_b}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l50 lab=wi_a}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l51 lab=in}
C {devices/lab_pin.sym} 680 230 0 1 {name=l52 lab=wi_b}
C {devices/lab_pin.sym} 680 380 0 1 {name=l53 lab=in}
C {devices/lab_pin.sym} 1530 -230 0 1 {name=l54 lab=wo_a}
C {devices/lab_pin.sym} 1530 -380 0 1 {name=l55 lab=x_a}
C {devices/lab_pin.sym} 1530 230 0 1 {name=l56 lab=wo_b}
C {devices/lab_pin.sym} 1530 380 0 1 {name=l57 lab=x_b}
C {devices/lab_pin.sym} 1170 -230 0 1 {name=l58 lab=wo_a}
C {devices/lab_pin.sym} 1170 -380 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 1170 230 0 1 {name=l60 lab=wo_b}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 110 -1070 0 1 {name=l62 lab=wi_a}
C {devices/lab_pin.sym} 110 1070 0 1 {name=l63 lab=wi_b}
C {devices/lab_pin.sym} 680 -1070 0 1 {name=l64 lab=wi_a}
C {devices/lab_pin.sym} 680 -1220 0 1 {name=l65 lab=in}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l66 lab=wi_b}
C {devices/lab_pin.sym} 680 1220 0 1 {name=l67 lab=in}
N -200 0 0 0 {}
N 0 -1160 0 -940 {}
N 0 -940 0 -720 {}
N 0 -720 0 -520 {}
N 0 -520 0 -320 {}
N 0 -320 0 0 {}
N 0 0 0 320 {}
N 0 320 0 520 {}
N 0 520 0 720 {}
N 0 720 0 940 {}
N 0 940 0 1160 {}
N 80 -1160 0 -1160 {}
N 80 -940 0 -940 {}
N 80 -320 0 -320 {}
N 80 320 0 320 {}
N 80 940 0 940 {}
N 80 1160 0 1160 {}
N 110 -1200 180 -1200 {}
N 110 -1160 110 -1070 {}
N 110 -1000 480 -1000 {}
N 110 -980 110 -1000 {}
N 110 -940 110 -850 {}
N 110 -360 110 -380 {}
N 110 -320 110 -230 {}
N 110 320 110 230 {}
N 110 360 110 380 {}
N 110 940 110 850 {}
N 110 980 110 1000 {}
N 110 1000 480 1000 {}
N 110 1160 110 1070 {}
N 110 1200 180 1200 {}
N 140 -1160 180 -1160 {}
N 140 -940 360 -940 {}
N 140 -320 360 -320 {}
N 140 320 360 320 {}
N 140 940 360 940 {}
N 140 1160 180 1160 {}
N 180 -1200 180 -1160 {}
N 180 -1160 360 -1160 {}
N 180 1160 360 1160 {}
N 180 1200 180 1160 {}
N 360 -1160 480 -1160 {}
N 360 -940 480 -940 {}
N 360 -320 650 -320 {}
N 360 320 650 320 {}
N 360 940 480 940 {}
N 360 1160 480 1160 {}
N 450 -720 0 -720 {}
N 450 -520 0 -520 {}
N 450 520 0 520 {}
N 450 720 0 720 {}
N 480 -1160 560 -1160 {}
N 480 -1000 480 -1160 {}
N 480 -940 560 -940 {}
N 480 -760 480 -940 {}
N 480 -720 480 -630 {}
N 480 -560 550 -560 {}
N 480 -520 480 -430 {}
N 480 520 480 430 {}
N 480 560 550 560 {}
N 480 720 480 630 {}
N 480 760 480 940 {}
N 480 940 560 940 {}
N 480 1000 480 1160 {}
N 480 1160 560 1160 {}
N 510 -720 940 -720 {}
N 510 -520 550 -520 {}
N 510 520 550 520 {}
N 510 720 940 720 {}
N 550 -560 550 -520 {}
N 550 -520 1060 -520 {}
N 550 520 1060 520 {}
N 550 560 550 520 {}
N 560 -1220 560 -1240 {}
N 560 -1160 650 -1160 {}
N 560 -1000 560 -1020 {}
N 560 -940 650 -940 {}
N 560 940 650 940 {}
N 560 1000 560 1020 {}
N 560 1160 650 1160 {}
N 560 1220 560 1240 {}
N 680 -1200 680 -1220 {}
N 680 -1160 680 -1070 {}
N 680 -980 680 -1000 {}
N 680 -940 680 -850 {}
N 680 -360 680 -380 {}
N 680 -320 680 -230 {}
N 680 320 680 230 {}
N 680 360 680 380 {}
N 680 940 680 850 {}
N 680 980 680 1000 {}
N 680 1160 680 1070 {}
N 680 1200 680 1220 {}
N 710 -1160 1060 -1160 {}
N 710 -940 1060 -940 {}
N 710 -320 1060 -320 {}
N 710 320 1060 320 {}
N 710 940 1060 940 {}
N 710 1160 1060 1160 {}
N 940 -720 1060 -720 {}
N 940 720 1060 720 {}
N 1060 -1160 1060 -940 {}
N 1060 -940 1060 -720 {}
N 1060 -940 1140 -940 {}
N 1060 -720 1060 -520 {}
N 1060 -720 1850 -720 {}
N 1060 -520 1060 -320 {}
N 1060 -520 1850 -520 {}
N 1060 -320 1060 -150 {}
N 1060 -320 1140 -320 {}
N 1060 -90 1060 -70 {}
N 1060 90 1060 70 {}
N 1060 320 1060 150 {}
N 1060 320 1140 320 {}
N 1060 520 1060 320 {}
N 1060 520 1850 520 {}
N 1060 720 1060 520 {}
N 1060 720 1850 720 {}
N 1060 940 1060 720 {}
N 1060 940 1140 940 {}
N 1060 1160 1060 940 {}
N 1170 -980 1240 -980 {}
N 1170 -940 1170 -850 {}
N 1170 -360 1170 -380 {}
N 1170 -320 1170 -230 {}
N 1170 320 1170 230 {}
N 1170 360 1170 380 {}
N 1170 940 1170 850 {}
N 1170 980 1240 980 {}
N 1200 -940 1240 -940 {}
N 1200 -320 1370 -320 {}
N 1200 320 1370 320 {}
N 1200 940 1240 940 {}
N 1240 -980 1240 -940 {}
N 1240 -940 1370 -940 {}
N 1240 940 1370 940 {}
N 1240 980 1240 940 {}
N 1370 -940 1500 -940 {}
N 1370 -320 1500 -320 {}
N 1370 320 1500 320 {}
N 1370 940 1500 940 {}
N 1530 -980 1600 -980 {}
N 1530 -940 1530 -850 {}
N 1530 -360 1530 -380 {}
N 1530 -320 1530 -230 {}
N 1530 320 1530 230 {}
N 1530 360 1530 380 {}
N 1530 940 1530 850 {}
N 1530 980 1600 980 {}
N 1560 -940 1600 -940 {}
N 1560 -320 2560 -320 {}
N 1560 320 2560 320 {}
N 1560 940 1600 940 {}
N 1600 -980 1600 -940 {}
N 1600 -940 1760 -940 {}
N 1600 940 1760 940 {}
N 1600 980 1600 940 {}
N 1760 -940 1880 -940 {}
N 1760 940 1880 940 {}
N 1880 -940 1980 -940 {}
N 1880 -760 1880 -940 {}
N 1880 -720 1880 -630 {}
N 1880 -560 1950 -560 {}
N 1880 -520 1880 -430 {}
N 1880 520 1880 430 {}
N 1880 560 1950 560 {}
N 1880 720 1880 630 {}
N 1880 760 1880 940 {}
N 1880 940 1980 940 {}
N 1910 -720 2560 -720 {}
N 1910 -520 1950 -520 {}
N 1910 520 1950 520 {}
N 1910 720 2560 720 {}
N 1950 -560 1950 -520 {}
N 1950 -520 2560 -520 {}
N 1950 520 2560 520 {}
N 1950 560 1950 520 {}
N 1980 -1000 1980 -1020 {}
N 1980 -940 2150 -940 {}
N 1980 940 2150 940 {}
N 1980 1000 1980 1020 {}
N 2180 -980 2180 -1000 {}
N 2180 -940 2180 -850 {}
N 2180 940 2180 850 {}
N 2180 980 2180 1000 {}
N 2210 -940 2560 -940 {}
N 2210 940 2560 940 {}
N 2560 -940 2560 -720 {}
N 2560 -720 2560 -520 {}
N 2560 -520 2560 -320 {}
N 2560 -320 2560 0 {}
N 2560 0 2560 320 {}
N 2560 0 2720 0 {}
N 2560 320 2560 520 {}
N 2560 520 2560 720 {}
N 2560 720 2560 940 {}
N 2720 0 2720 60 {}
N 2720 0 2880 0 {}
N 2720 120 2720 140 {}
