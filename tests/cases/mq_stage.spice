* snip_stage, a few devices of branch A as Magic writes them
.subckt snip_stage in out pa pb pc pd pz vss
X3 in z_a z_a wi_a sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X8 z_b in x_b wi_b sg13_lv_pmos w=1u l=0.13u
X15 in g_a x_a wi_a sg13_lv_pmos w=3u l=0.13u
X21 x_a in z_a wi_a sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X28 in z_a g_a wi_a sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=0.13u pre_layout=0
X40 g_a z_a in wi_a sg13_lv_pmos w=2u l=0.13u
X13 g_a pc cap_cmim l=6u w=6u
Cw34 g_a z_a 3.6304e-16
.ends
