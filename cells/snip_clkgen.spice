* snip_clkgen: four-phase clock generator with run gating and capacitor drivers

.subckt snip_clkgen vdd vss clk en reg above ck pa pb pc pd pz

* Several stacks below carry a small PMOS from an internal node to vdd, gated like the
* NMOS under that node. It holds the node high whenever the path to vss is off, so the
* node never floats at ground where a falling gate next to it would kick it below vss.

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
* minimum length, so that the dead time is set by the chains; minimum-width keepers
XMNA1P n1 cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2P n1 b6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1N n1 cb na1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2N na1 b6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA3P na1 b6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB1P n2 cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB2P n2 a6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB1N n2 cn nb1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB2N nb1 a6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB3P nb1 a6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwn1 n1 vss cparasitic c=3f
XCwn2 n2 vss cparasitic c=3f
XCwna1 na1 vss cparasitic c=1f
XCwnb1 nb1 vss cparasitic c=1f

* phase A delay chain
* A delay stage is a minimum-length inverter fed through long always-on devices (Q to
* vdd, M to vss) that set its current, with a MOS gate capacitor as load. The short
* switching devices add little gate-drain capacitance beside that load, so an input edge
* cannot kick the output past a rail. Delay goes as gate capacitance over channel current.
* The long devices sit on the rail side, where their channel charge goes to a quiet gate.
* Their gates sit at vdd, well above the zero-temperature point, so mobility loss wins over
* the threshold drop when hot: ss at 1.08 V and 105 C is the slowest crossing, not the
* signed-off slow corner. Most of the dead time is the fall of tap 3, so its NMOS is sized
* to hold T2 and T4 between ss hot (about 4.5 ns) and fast (about 2.2 ns). Tap 5 is left
* long: it also spaces go, which rises in T4, from the NAND output falling after it, and
* 0.15 ns less there let both kicks land on wa together (102 mV below ground at slow).
* tap 1, about 0.2 ns each way into 6 fF
XMA1P a1 n1 a1p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1Q a1p vss vdd vdd sg13_lv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1N a1 n1 a1n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA1M a1n vdd vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA1CN vss a1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1CP vdd a1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwa1 a1 vss cparasitic c=1f
* tap 2 ends the main phase, about 0.8 ns falling and 1 ns rising; the 18 fF load also
* absorbs the window NAND switching above it
XMA2P a2 a1 a2p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2Q a2p vss vdd vdd sg13_lv_pmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMA2N a2 a1 a2n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2M a2n vdd vss vss sg13_lv_nmos w=0.15u l=0.95u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA2CN vss a2 vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA2CP vdd a2 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwa2 a2 vss cparasitic c=2f
* tap 3 starts the aux pulse with its rise, about 1.9 ns into 18 fF, and its fall, about
* 1.2 ns, is the larger part of the dead time
XMA3P a3 a2 a3p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA3Q a3p vss vdd vdd sg13_lv_pmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA3N a3 a2 a3n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA3M a3n vdd vss vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA3CN vss a3 vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMA3CP vdd a3 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwa3 a3 vss cparasitic c=2f
* tap 4 ends pz, so its rise follows tap 3 closely: a plain PMOS that switches early on
* the slow tap-3 edge and holds a4 against the pz NAND; the slow fall is not timed, and
* its long NMOS only limits the crowbar current
XMA4P a4 a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA4N a4 a3 a4n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA4M a4n vdd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwa4 a4 vss cparasitic c=2f
* tap 5 sets the pz low time, about 0.5 ns falling into 6 fF
XMA5P a5 a4 a5p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA5Q a5p vss vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA5N a5 a4 a5n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA5M a5n vdd vss vss sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA5CN vss a5 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA5CP vdd a5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwa5 a5 vss cparasitic c=1f
* tap 6 enables the other NAND; plain PMOS like tap 4, and the wire crosses to that NAND
XMA6P a6 a5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMA6N a6 a5 a6n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA6M a6n vdd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMA6CN vss a6 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA6CP vdd a6 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwa6 a6 vss cparasitic c=5f

* phase B delay chain, a copy of A
XMB1P b1 n2 b1p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1Q b1p vss vdd vdd sg13_lv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1N b1 n2 b1n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB1M b1n vdd vss vss sg13_lv_nmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB1CN vss b1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1CP vdd b1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwb1 b1 vss cparasitic c=1f
XMB2P b2 b1 b2p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2Q b2p vss vdd vdd sg13_lv_pmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMB2N b2 b1 b2n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB2M b2n vdd vss vss sg13_lv_nmos w=0.15u l=0.95u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB2CN vss b2 vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB2CP vdd b2 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwb2 b2 vss cparasitic c=2f
XMB3P b3 b2 b3p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3Q b3p vss vdd vdd sg13_lv_pmos w=0.15u l=0.7u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB3N b3 b2 b3n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB3M b3n vdd vss vss sg13_lv_nmos w=0.15u l=1.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB3CN vss b3 vss vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB3CP vdd b3 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwb3 b3 vss cparasitic c=2f
XMB4P b4 b3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB4N b4 b3 b4n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB4M b4n vdd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwb4 b4 vss cparasitic c=2f
XMB5P b5 b4 b5p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5Q b5p vss vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB5N b5 b4 b5n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB5M b5n vdd vss vss sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB5CN vss b5 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5CP vdd b5 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwb5 b5 vss cparasitic c=1f
XMB6P b6 b5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMB6N b6 b5 b6n vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB6M b6n vdd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB6CN vss b6 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB6CP vdd b6 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwb6 b6 vss cparasitic c=5f

* main phase windows, on with the NAND output and off at tap 2
* The tap sits on top so that wan is held at ground when the NAND output falls first.
* 0.5 um NMOS keep the kick back into the tap small.
XMWA1P wa n1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWA2P wa a2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWA2N wa a2 wan vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWA1N wan n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWB1P wb n2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWB2P wb b2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMWB2N wb b2 wbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWB1N wbn n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCwwa wa vss cparasitic c=3f
XCwwb wb vss cparasitic c=3f

* run decision
* The register takes runb = NAND(en, NAND(reg, above)): park while en is low, run every
* cycle while reg is low, otherwise run the next cycle only while above is low. Each NMOS
* stack node has a small PMOS to vdd gated like the NMOS below it, so it is held high
* whenever the path to vss is off. In both stacks the upper device takes an input port.
* With ra on the upper device, en falling lifted its source and drain together and kicked
* ra 100 mV above vdd at cold_high, so ra drives the lower one.
XMRA1P ra reg vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRA2P ra above vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRA1N ra reg ra1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRA2N ra1 above vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRA3P ra1 above vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRB1P runb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRB2P runb ra vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRB1N runb en rb1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRB2N rb1 ra vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRB3P rb1 ra vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwra ra vss cparasitic c=1f
XCwra1 ra1 vss cparasitic c=1f
XCwrb1 rb1 vss cparasitic c=1f
XCwrunb runb vss cparasitic c=1f

* flop clock
* sclk = NOR(zh, cn) rises only when the internal pz falls with the clock high, which is
* inside T4, so go can change only after every gated signal is off. While the clock is
* low, XMS4P holds sn1 at vdd, since zh rising would otherwise kick it above the rail.
XMS1P sn1 zh vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS2P sclk cn sn1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS4P sn1 cb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1N sclk zh vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2N sclk cn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS3P sclkb sclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS3N sclkb sclk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCwsn1 sn1 vss cparasitic c=1f
XCwsclk sclk vss cparasitic c=2f
XCwsclkb sclkb vss cparasitic c=2f

* run flop, master open while sclk is low
* Small devices. The feedback gates open only while the input gates are shut, so the
* keepers never fight a write and can be minimum length, which keeps their gate-drain
* kick on m3 and s3 small.
XMT1N runb sclkb m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT1P runb sclk m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM1P m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMM1N m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM2P m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMM2N m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2N m3 sclk m1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2P m3 sclkb m1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwm1 m1 vss cparasitic c=1f
XCwm2 m2 vss cparasitic c=1f
XCwm3 m3 vss cparasitic c=1f

* slave, open while sclk is high
* At power-up sclk is low and the strong forward inverter wins over the small keeper, so
* s1 stays low and go comes up 0 (parked) until the first sample.
XMT3N m2 sclk s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT3P m2 sclkb s1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM3P s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMM3N s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM4P s3 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMM4N s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4N s3 sclkb s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4P s3 sclk s1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCws1 s1 vss cparasitic c=2f
XCws2 s2 vss cparasitic c=1f
XCws3 s3 vss cparasitic c=1f

* go buffer, drives the gated inputs across the block within the pz low time
XMENP go s2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMENN go s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwgo go vss cparasitic c=10f

* pa predrivers
* gpa falls through the 2 um NMOS (gate on vdd), which sets the rising edge, and gna
* rises through the 2 um PMOS, which sets the falling edge. Long devices vary little
* between the slow and fast corners. The opposite edges are fast, so one output device
* is off well before the other turns on; the 2 um NMOS pull gna down within 0.2 ns.
* go changes only while wa is low, so ga1 and ha1 are held at vdd while go is low. At
* slow the PMOS turns on late, hence 0.45 um on ga1, whose lower neighbour is weak.
XMGA1P gpa wa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA2P gpa go vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGA1N gpa wa ga1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGA2N ga1 go ga2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGA3N ga2 vdd vss vss sg13_lv_nmos w=1.1u l=2u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMGA4P ga1 go vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMHA3P ha2 vss vdd vdd sg13_lv_pmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMHA1P gna wa ha2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHA2P gna go ha2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHA1N gna wa ha1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHA2N ha1 go vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHA4P ha1 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwgpa gpa vss cparasitic c=10f
XCwgna gna vss cparasitic c=10f
XCwga1 ga1 vss cparasitic c=1f
XCwha1 ha1 vss cparasitic c=1f

* pa output
* about 40 ohm each way at slow (PMOS 42, NMOS 36), low enough that the flying
* capacitors' charge settles inside the edge
XMOAP pa gpa vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMOAN pa gna vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCwpa pa vss cparasitic c=10f

* pa keeper
* The output NMOS is switched off fast, ahead of the slow gpa ramp, so pa used to float for
* about 0.4 ns before each rise while the stages still drew from it (0.22 V below ground at
* cold_high start-up). The 3 um keeper holds pa until the output PMOS conducts. sa is a
* 6 um replica of that PMOS against a weak NMOS, so the keeper lets go at the PMOS threshold
* at every corner, and the crossover is about 95 fC per rise at fast. The weak NMOS brings
* the keeper back only late in the fall, which leaves the falling edge as it was.
XMKA1P sa gpa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMKA1N sa gpa vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKA2P ka sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKA2N ka sa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOAK pa ka vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCwsa sa vss cparasitic c=1f
XCwka ka vss cparasitic c=2f

* pb predrivers, a copy of pa
XMGB1P gpb wb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB2P gpb go vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGB1N gpb wb gb1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGB2N gb1 go gb2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMGB3N gb2 vdd vss vss sg13_lv_nmos w=1.1u l=2u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMGB4P gb1 go vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMHB3P hb2 vss vdd vdd sg13_lv_pmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMHB1P gnb wb hb2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHB2P gnb go hb2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHB1N gnb wb hb1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHB2N hb1 go vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHB4P hb1 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwgpb gpb vss cparasitic c=10f
XCwgnb gnb vss cparasitic c=10f
XCwgb1 gb1 vss cparasitic c=1f
XCwhb1 hb1 vss cparasitic c=1f

* pb output, a copy of pa
XMOBP pb gpb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMOBN pb gnb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XCwpb pb vss cparasitic c=10f

* pb keeper, a copy of pa's
XMKB1P sb gpb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMKB1N sb gpb vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKB2P kb sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKB2N kb sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOBK pb kb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCwsb sb vss cparasitic c=1f
XCwkb kb vss cparasitic c=2f

* pd, low from tap 3 of phase A until the clock falls
* The aux pulse ends on cb itself, the earliest sign that T1 is ending. The tap sits on
* top, where the stack below it is held at ground or vdd at every instant; its NMOS is
* 0.3 um to keep dg's rise from kicking the tap.
XMDA1P dg cb vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA2P dg a3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA3P dg go vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMDA2N dg a3 ds1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDA1N ds1 cb ds2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDA3N ds2 go vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDA6P ds2 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDA7P ds1 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDA8P ds1 cb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDA4P dp dg vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDA4N dp dg vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwdg dg vss cparasitic c=1f
XCwds1 ds1 vss cparasitic c=1f
XCwds2 ds2 vss cparasitic c=1f
XCwdp dp vss cparasitic c=1f

* pd output, about 0.25 ns into six 35 to 40 fF aux capacitors
* Their top plates (c, g) follow the flying nodes up while pd is high, and the charge comes
* back through the PMOS, so it is 12 um: with 4 um pd was lifted 167 mV above vdd at
* cold_high. The inverter in front is doubled for the larger gate.
XMDA5P pd dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMDA5N pd dp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpd pd vss cparasitic c=5f

* pc, low from tap 3 of phase B until the clock rises, a copy of pd
XMCB1P cg cn vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB2P cg b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB3P cg go vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMCB2N cg b3 cs1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB1N cs1 cn cs2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCB3N cs2 go vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMCB6P cs2 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCB7P cs1 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCB8P cs1 cn vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMCB4P cp cg vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB4N cp cg vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCwcg cg vss cparasitic c=1f
XCwcs1 cs1 vss cparasitic c=1f
XCwcs2 cs2 vss cparasitic c=1f
XCwcp cp vss cparasitic c=1f

* pc output, a copy of pd
XMCB5P pc cp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMCB5N pc cp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpc pc vss cparasitic c=5f

* internal pz, high from each NAND output falling until tap 4 of that phase goes off
* The NAND outputs, which fall first, sit at the bottom, so no node is left at ground when
* a tap falls. 0.6 um NMOS pull the low pulse to ground at slow and keep the kick back
* into the taps small.
XMZ1P zh n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ2P zh a4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ3P zh n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ4P zh b4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMZ2N zh a4 z1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ4N z1 b4 z2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ1N z2 n1 z3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMZ3N z3 n2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCwzh zh vss cparasitic c=2f

* pz gate
XMZ5P zn zh vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMZ6P zn go vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMZ5N zn zh z5 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMZ6N z5 go vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMZ8P z5 go vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCwzn zn vss cparasitic c=1f
XCwz5 z5 vss cparasitic c=1f

* pz output, about 0.1 ns into six 30 fF capacitors
* z follows the flying nodes up while pz is high, so the PMOS is 6 um (4 um let pz rise
* 97 mV above vdd at cold_high start-up) and the gate in front is a third wider.
XMZ7P pz zn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMZ7N pz zn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCwpz pz vss cparasitic c=5f

.ends snip_clkgen
