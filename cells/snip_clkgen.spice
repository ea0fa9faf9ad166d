* snip_clkgen: four-phase clock generator with run gating and capacitor drivers

.subckt snip_clkgen vdd vss clk run ck pa pb pc pd pz

* clock input buffer
* small, since it only drives the NAND pair, two window gates and the ck buffer
XMI1P cn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI1N cn clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2P cb cn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMI2N cb cn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwcn cn vss cparasitic c=3f
XCwcb cb vss cparasitic c=3f

* ck buffer
* sized for the comparator and controller clock pins (about 30 fF) plus wire
XMCKP ck cn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCKN ck cn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwck ck vss cparasitic c=10f

* NAND pair
* minimum length, so that the dead time is set by the chains
XMNA1P n1 cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2P n1 b6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1N n1 cb na1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2N na1 b6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB1P n2 cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB2P n2 a6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB1N n2 cn nb1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB2N nb1 a6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwn1 n1 vss cparasitic c=3f
XCwn2 n2 vss cparasitic c=3f

* phase A delay chain
* Minimum width and long L keep the chain current low, and the mobility and threshold
* shifts of long devices cancel between the slow and fast corners, so the taps hardly
* move. The 2.9 um stage sets the aux-pulse delay, the last three set pz and the dead time.
XMA1P a1 n1 vdd vdd sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA1N a1 n1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2P a2 a1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2N a2 a1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA3P a3 a2 vdd vdd sg13_lv_pmos w=0.6u l=2.9u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA3N a3 a2 vss vss sg13_lv_nmos w=0.15u l=2.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA4P a4 a3 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA4N a4 a3 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA5P a5 a4 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA5N a5 a4 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA6P a6 a5 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA6N a6 a5 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwa6 a6 vss cparasitic c=5f

* phase B delay chain, a copy of A
XMB1P b1 n2 vdd vdd sg13_lv_pmos w=0.45u l=0.5u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB1N b1 n2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB2P b2 b1 vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2N b2 b1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB3P b3 b2 vdd vdd sg13_lv_pmos w=0.6u l=2.9u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB3N b3 b2 vss vss sg13_lv_nmos w=0.15u l=2.9u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB4P b4 b3 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB4N b4 b3 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB5P b5 b4 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB5N b5 b4 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB6P b6 b5 vdd vdd sg13_lv_pmos w=0.45u l=0.6u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB6N b6 b5 vss vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwb6 b6 vss cparasitic c=5f

* main phase windows, on with the NAND output and off at tap 2
* the NMOS are wide so that the slow tap-2 edge does not stretch the turn-off
XMWA1P wa n1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWA2P wa a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWA1N wa n1 wan vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMWA2N wan a2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMWB1P wb n2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWB2P wb b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWB1N wb n2 wbn vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMWB2N wbn b2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCwwa wa vss cparasitic c=3f
XCwwb wb vss cparasitic c=3f

* run input buffer, minimum load on the controller's flop
XMRIP runb run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRIN runb run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* flop clock
* sclk = NOR(zh, cn) rises only when the internal pz falls with the clock high, which is
* inside T4, so en can change only after every gated signal is off
XMS1P sn1 zh vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS2P sclk cn sn1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS1N sclk zh vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2N sclk cn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS3P sclkb sclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS3N sclkb sclk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* run flop, master open while sclk is low
* small devices, weak 0.5 um keepers
XMT1N runb sclkb m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT1P runb sclk m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM1P m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMM1N m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM2P m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMM2N m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2N m3 sclk m1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2P m3 sclkb m1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, open while sclk is high
* At power-up sclk is low and the strong forward inverter wins over the weak keeper, so
* s1 stays low and en comes up 0 (parked) until the first sample.
XMT3N m2 sclk s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT3P m2 sclkb s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM3P s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMM3N s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM4P s3 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMM4N s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4N s3 sclkb s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4P s3 sclk s1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCws1 s1 vss cparasitic c=2f

* en buffer, drives seven gate inputs across the block within the pz low time
XMENP en s2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENN en s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwen en vss cparasitic c=10f

* pa predrivers
* gpa falls through the 2 um NMOS (gate on vdd), which sets the rising edge, and gna
* rises through the 2 um PMOS, which sets the falling edge. Long devices vary little
* between the slow and fast corners. The opposite edges are fast, so one output device
* is off well before the other turns on.
XMGA1P gpa wa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA2P gpa en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA1N gpa wa ga1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGA2N ga1 en ga2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGA3N ga2 vdd vss vss sg13_lv_nmos w=1.1u l=2u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMHA3P ha2 vss vdd vdd sg13_lv_pmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMHA1P gna wa ha2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHA2P gna en ha2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHA1N gna wa ha1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHA2N ha1 en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCwgpa gpa vss cparasitic c=10f
XCwgna gna vss cparasitic c=10f

* pa output
* about 40 ohm each way at slow (PMOS 42, NMOS 36), low enough that the flying
* capacitors' charge settles inside the edge
XMOAP pa gpa vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMOAN pa gna vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCwpa pa vss cparasitic c=10f

* pb predrivers, a copy of pa
XMGB1P gpb wb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB2P gpb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB1N gpb wb gb1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGB2N gb1 en gb2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGB3N gb2 vdd vss vss sg13_lv_nmos w=1.1u l=2u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMHB3P hb2 vss vdd vdd sg13_lv_pmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMHB1P gnb wb hb2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHB2P gnb en hb2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHB1N gnb wb hb1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHB2N hb1 en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCwgpb gpb vss cparasitic c=10f
XCwgnb gnb vss cparasitic c=10f

* pb output, a copy of pa
XMOBP pb gpb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMOBN pb gnb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCwpb pb vss cparasitic c=10f

* pd, low from tap 3 of phase A until the clock falls
* the aux pulse ends on cb itself, the earliest sign that T1 is ending
XMDA1P dg cb vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA2P dg a3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA3P dg en vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA1N dg cb ds1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDA2N ds1 a3 ds2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDA3N ds2 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDA4P dp dg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDA4N dp dg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pd output, about 0.25 ns into six 70 fF aux capacitors
XMDA5P pd dp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDA5N pd dp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpd pd vss cparasitic c=5f

* pc, low from tap 3 of phase B until the clock rises
XMCB1P cg cn vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB2P cg b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB3P cg en vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB1N cg cn cs1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCB2N cs1 b3 cs2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCB3N cs2 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCB4P cp cg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCB4N cp cg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pc output, a copy of pd
XMCB5P pc cp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCB5N pc cp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpc pc vss cparasitic c=5f

* internal pz, high from each NAND output falling until tap 4 of that phase goes off
* wide series NMOS, so the low pulse reaches ground at slow
XMZ1P zh n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ2P zh a4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ3P zh n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ4P zh b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ1N zh n1 z1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMZ2N z1 a4 z2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMZ3N z2 n2 z3 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMZ4N z3 b4 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* pz gate
XMZ5P zn zh vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ6P zn en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ5N zn zh z5 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ6N z5 en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pz output, about 0.1 ns into six 25 fF capacitors
XMZ7P pz zn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMZ7N pz zn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpz pz vss cparasitic c=5f

.ends snip_clkgen
