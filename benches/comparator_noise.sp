* SNIP comparator noise estimate from .noise, and the integration time of a decision

* The placeholders are filled in by comparator_noise.py: the run's header and netlist, the
* divider's top at the trip point, and
* snip_divider of that netlist as snip_divider_quiet, its rppd units made noiseless resistors of
* {runit} (%UNITS% units in series).
.include %HEADER%
.include %NETLIST%
.param runit=257k
%QUIET%

* input pair and tail as at the start of integration
* ngspice has no DC state of snip_comparator with its tail on and the drains still high (with
* ck low the drains run down and the latch resolves), so these three devices are copies. Names,
* models and sizes must follow the cell: comparator_noise.py and its test compare them.
.subckt noise_pair vdd vss inp inn dp dn
XMt tail vdd vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1 dp inp tail vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 dn inn tail vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends noise_pair

* supply and reference
vsup vdd 0 {vdd}
vref ref 0 0.75

* pair behind the divider of the cell
* The noise is referred to vin, in series with the tap, so the divider's own noise counts at
* the input as it is. The drains are held at vdd and their difference current read by a
* noiseless transresistance of 1 Ohm.
vtop top 0 %TOP%
xdiv top tap 0 snip_divider
vin tap inp dc 0 ac 1
rref ref inn 100
xpair vdd 0 inp inn dp dn noise_pair
vdp vdd dp 0
vdn vdd dn 0
hdp outp 0 vdp 1
hdn outn 0 vdn 1

* the same behind the quiet divider
vtopq topq 0 %TOP%
xquiet topq tapq 0 snip_divider_quiet
vinq tapq inpq dc 0 ac 1
rrefq ref innq 100
xpairq vdd 0 inpq innq dpq dnq noise_pair
vdpq vdd dpq 0
vdnq vdd dnq 0
hdpq outpq 0 vdpq 1
hdnq outnq 0 vdnq 1

* comparator and divider for the integration time, as in the comparator bench
vsupc supplyc 0 dc {vdd}
rsupc supplyc vddc 10
vlogic logic 0 dc {vdd}
vclk ckin 0 pulse({vdd} 0 25n 0.3n 0.3n 24.7n 50n)
xp1 ck1 ckin logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn1 ck1 ckin 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xp2 ck ck1 logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn2 ck ck1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
vrefc refc 0 pulse(0.749 0.751 62.5n 0.3n 0.3n 49.7n 100n)
rrefc refc innc 100
vtopc topc 0 %TOP%
xdivc topc inpc 0 snip_divider
xcmp vddc 0 ck inpc innc above snip_comparator
xp3 aboveb above logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xn3 aboveb above 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

* KLU breaks .noise, so the sparse solver is named here whatever the run's options say.
.options sparse
.control
set num_threads=1
set ok = 1

* quiet units at the value of the rppd units
op
let ohms = v(top)/(-i(vtop))
let ratio = v(tap)/v(top)
if ohms < 1e5 | ohms > 1e8 | ratio < 0.1
  echo "error: divider operating point not found"
  set ok = 0
end
let unit = ohms/%UNITS%
set ohms = $&ohms
set ratio = $&ratio
alterparam runit = $&unit
reset

* The divider's whole noise at the input, from the difference of the two spectra. It ends at
* 10 MHz because above that only the pair is left, and a small difference in the pair's bias
* would then outweigh the divider.
noise v(outp, outn) vin dec 20 10 10meg
noise v(outpq, outnq) vinq dec 20 10 10meg
setplot noise3
let excess = noise1.inoise_spectrum^2 - inoise_spectrum^2
let area = integ(excess)
let divider = sqrt(abs(area[length(area) - 1]))*1e6
set divider = $&divider

* Each run below is a single frequency, whose plot is current only until the next run.
* white part at 100 MHz, with 30 and 300 MHz to show that it is flat there
noise v(outp, outn) vin lin 1 100meg 100meg
let white = inoise_spectrum*1e9
set white = $&white
noise v(outpq, outnq) vinq lin 1 100meg 100meg
let white = inoise_spectrum*1e9
set whitequiet = $&white
noise v(outp, outn) vin lin 1 30meg 30meg
let white = inoise_spectrum*1e9
set whitelow = $&white
noise v(outp, outn) vin lin 1 300meg 300meg
let white = inoise_spectrum*1e9
set whitehigh = $&white

* The rppd check is made at 2 kHz, above the flicker of the units and well below the pole of
* the divider's resistance with its capacitors (near 60 kHz at tt). The kit's rppd (r3_cmc) is
* noisy in .noise: at tt its units add 112.5 nV/rtHz here, the thermal noise of their 0.76 MOhm.
* comparator_noise.py fails the run when they add much more or less.
noise v(outp, outn) vin lin 1 2k 2k
let check = inoise_spectrum*1e9
set check = $&check
noise v(outpq, outnq) vinq lin 1 2k 2k
let check = inoise_spectrum*1e9
set checkquiet = $&check

* Integration time: from the falling ck edge (50%) until the drains' common mode is 0.4 V below
* its value at that edge, about where the latch NMOS turn on. The reference steps 1 mV either
* side of the tap mid-reset, so the four decisions alternate.
save v(logic) v(ck) v(xcmp.dp) v(xcmp.dn)
tran 0.02n 200n 0 0.1n
let common = (v(xcmp.dp) + v(xcmp.dn))/2
let half = v(logic)[0]/2
let sum = 0
let count = 0
let k = 1
while k <= 4
  let edge = -1
  meas tran edge when v(ck)=$&half fall=$&k
  let start = -1
  meas tran start find common at=$&edge
  let level = start - 0.4
  let crossing = -1
  meas tran crossing when common=$&level fall=1 from=$&edge
  if edge > 0 & start > 0.8 & crossing > edge & crossing < edge + 10n
    let sum = sum + crossing - edge
    let count = count + 1
  end
  let k = k + 1
end
if count < 4
  echo "error: $&count of 4 decisions reached the latch level"
  set ok = 0
  let count = 1
end
let integration = sum/count*1e9

if $ok = 1
  echo "white_nv = $white"
  echo "white_quiet_nv = $whitequiet"
  echo "white_30mhz_nv = $whitelow"
  echo "white_300mhz_nv = $whitehigh"
  echo "check_nv = $check"
  echo "check_quiet_nv = $checkquiet"
  echo "divider_uv = $divider"
  echo "divider_ohm = $ohms"
  echo "tap_ratio = $ratio"
  echo "integration_ns = $&integration"
end
.endc
.end
