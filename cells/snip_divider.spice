* snip_divider: rppd divider of ratio 4 with speed-up capacitors

.subckt snip_divider top tap vss

* Sixteen equal units of 257 kOhm (260 Ohm/sq, 500 um at the 0.5 um minimum width), 4.1 MOhm in all.
* That draws 0.77 uA at 3.15 V typical and 0.87 uA at res bcs and -40 C, under the 0.9 uA budget.
* Minimum width keeps the area, and so the substrate capacitance, smallest: the kit model puts
* about 24 fF (area and perimeter) at each end of a unit, 48 fF a unit, 0.58 pF on the upper leg.

* upper leg
XR1 top n1 vss rppd w=0.5u l=500u b=0
XR2 n1 n2 vss rppd w=0.5u l=500u b=0
XR3 n2 n3 vss rppd w=0.5u l=500u b=0
XR4 n3 n4 vss rppd w=0.5u l=500u b=0
XR5 n4 n5 vss rppd w=0.5u l=500u b=0
XR6 n5 n6 vss rppd w=0.5u l=500u b=0
XR7 n6 n7 vss rppd w=0.5u l=500u b=0
XR8 n7 n8 vss rppd w=0.5u l=500u b=0
XR9 n8 n9 vss rppd w=0.5u l=500u b=0
XR10 n9 n10 vss rppd w=0.5u l=500u b=0
XR11 n10 n11 vss rppd w=0.5u l=500u b=0
XR12 n11 tap vss rppd w=0.5u l=500u b=0

* lower leg
XR13 tap n13 vss rppd w=0.5u l=500u b=0
XR14 n13 n14 vss rppd w=0.5u l=500u b=0
XR15 n14 n15 vss rppd w=0.5u l=500u b=0
XR16 n15 vss vss rppd w=0.5u l=500u b=0

* Speed-up capacitors, 1 pF across the upper leg and three units of about 0.78 pF across the lower.
* Equal units in the ratio 1 to 3 do not keep the tap flat: the resistors' substrate capacitance
* takes charge from the tap for about a microsecond after any change on top, and a 10 mV step
* left the tap 12% short of its share at 1 us (divider bench, tt). To first order the upper leg
* acts as -C/6 across the leg and both legs as +C/3 from the tap to ground, so the lower units
* are cut until the tap sits on its share 1 us after a step (lower units 22.6 um square: 0.2% at
* 1 us; 25.8 um: -11.7%; 23.6 um: -3.6%). The price is a short overshoot, 13% of a step at
* 50 ns, which moves the trip point by a few millivolts at the output. Output ramps at start-up
* are slow against that microsecond, so the tap tracks them.
* Top plates face the tap.
XC1 tap top cap_cmim w=25.8u l=25.8u
XC2 tap vss cap_cmim w=22.6u l=22.6u
XC3 tap vss cap_cmim w=22.6u l=22.6u
XC4 tap vss cap_cmim w=22.6u l=22.6u

* estimated wire load of the tap route to the comparator
XCw1 tap vss cparasitic c=5f

.ends snip_divider
