* azul-tock discriminator

.subckt discriminator out vth hit load_a load_b ibias_disc vdd vss

* bias
Xrefdiode ibias_disc ibias_disc vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
* The sink is drawn longer than its diode so that the tail keeps the spread
* over the corners that it had with 0.5 uA on the pin (about 69 nA here).
Xrefsink pgate ibias_disc vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=5 ad=0.319 as=0.319 pd=2.78 ps=2.78
* two unit fingers in series, a quarter of a tail unit's W/L
Xpupper pstack pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpdiode pgate pgate pstack vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* off dummy finger between the diode's drain and the next tail unit
Xpdummy pgate vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, six 10/2 units as their twelve 5 um fingers, 1.46 uA at typical
* The fingers are written one by one as drawn, because a 10 um device falls in
* another model bin than the diode's 5 um fingers and gives 14% less tail.
* At ss, -20 C and 1.62 V the tail is left with about 0.11 V, so the units stay in weak inversion where that still saturates them.
Xtail1 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail2 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail3 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail4 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail5 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail6 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail7 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail8 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail9 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail10 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail11 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xtail12 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* 15 um2 per side, about 2.1 mV of offset, wide and short for weak inversion:
* 49 fF of gate at fast, against 58 fF for 15/1; n-well on the common source
Xinput load_a out common common sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xthreshold load_b vth common common sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load
* 0.5/8.35 has the W/L, and so the low gm, of 0.6/10 with 70% of its gate,
* which shortens the mirror's time constant. By area its mismatch is about 1.2
* times that of 0.6/10. Drawn, load_a and load_b carry about 17 and 9 fF of
* wiring. The drawn trim DAC hides its unit stacks and sink lines behind a
* cascode per bit, so it adds only its switches and buses. With it at code 8
* the block answers 30 mV of overdrive in 41 to 59 ns over the corners, while a
* 1 fC hit stays above the threshold for 50 to 72 ns.
Xdiode load_a load_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmirror load_b load_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* W/L of 2 trips near 0.66 V, well below load_a, to shorten the swing on load_b. This costs about -0.9 mV of systematic offset.
Xgain stage2 load_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit's W/L at half the length, about 0.39 uA on a light node once fired
Xload stage2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load_b clamps
* The ceiling holds load_b near 1.1 V once fired, so the threshold device stays saturated and the common source does not jump into vth. It sits in the pair's n-well.
Xceiling vss vss load_b common sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The floor follows load_a and holds load_b about 0.5 V below it at rest, so the mirror stays saturated and a hit has a short way to the trip point. It is 2 um wide to lift that rest level, which shortens the swing and keeps the DAC's unit stacks on load_b nearer saturation. It is off well before load_b gets there.
Xfloor vdd load_a load_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
Xinvp hit stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn hit stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends discriminator
