* snip_comparator: StrongARM latch deciding on the falling ck edge, NAND SR latch holding above

.subckt snip_comparator vdd vss ck inp inn above

* clock inverter, ckb high while deciding
* small: it drives only the tail gate, four reset gates and about 3 fF of wire
XMck1 ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMck2 ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail
* weak on purpose (W/L of 1/4): the input pair then integrates near weak inversion, which gives
* preamp gain so that latch mismatch counts less, and the winning output dips less before it
* regenerates
XMt tail ckb vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair
* 5 um2 each for 2.5 mV sigma of the pair. Area sets both the offset and most of the energy per
* decision (the tail node swings with the gates' charge), so W/L stays at 5 to keep the drains small.
XM1 dp inp tail vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 dn inn tail vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* latch NMOS
* 0.75 um2 each keeps their share of the offset near 1 mV at the input; larger loads the outputs
XM3 on op dp vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 op on dn vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* latch PMOS
* short and fairly wide so that the winning output is pulled back before it dips to the buffer threshold
XM5 on op vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 op on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switches on the outputs and on the input pair drains
* near minimum: 25 ns of reset is ample, and less drain area is less energy per cycle
XM7 on ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 op ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 dp ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 dn ckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
* Each output sees one equal inverter whatever the held state, so the latch has no memory.
* The first inverter is skewed low (weak PMOS, strong NMOS) so that the common-mode dip of
* both outputs early in a decision never reaches the SR latch as a glitch.
XMb1 onb on vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2 onb on vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3 opb op vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb4 opb op vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch of two minimum inverters, set and reset by NMOS pull-downs
* A static latch with no series stack: the inner node of a NAND stack floats whenever its top
* device is off, and the falling gate below then kicked it to -0.23 V (comparator bench, tt),
* which counts against the 1.5 V terminal limit at fast. The 1 um set and reset devices win
* against the 0.3 um latch PMOS by about four to one.
XM11 above aboveb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 above aboveb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13 aboveb above vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 aboveb above vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM15 aboveb onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 above opb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
XCw1 ckb vss cparasitic c=3f
XCw2 tail vss cparasitic c=1f
XCw3 dp vss cparasitic c=1f
XCw4 dn vss cparasitic c=1f
XCw5 op vss cparasitic c=1.5f
XCw6 on vss cparasitic c=1.5f
XCw7 onb vss cparasitic c=0.5f
XCw8 opb vss cparasitic c=0.5f
XCw11 above vss cparasitic c=1f
XCw12 aboveb vss cparasitic c=1f

.ends snip_comparator
