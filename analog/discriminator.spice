* azul-tock discriminator

.subckt discriminator out vth hit load_a load_b ibias_disc vdd vss

* bias
* long diode for a quiet 0.5 uA reference
Xrefdiode ibias_disc ibias_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.55 of the diode's width, so the p-side reference and each tail unit
* carry about 0.25 uA at typical and 0.23 uA at slow
Xrefsink pgate ibias_disc vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=4 ad=0.319 as=0.319 pd=2.78 ps=2.78
* unit in weak inversion
Xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, six units, 1.47 uA at typical
* At ss, -20 C and 1.62 V the tail is left with about 0.11 V, so the units stay in weak inversion where that still saturates them.
Xtail1 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail2 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail3 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail4 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail5 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail6 common pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* the block answers 30 mV of overdrive in 40 to 59 ns over the corners, while a
* 1 fC hit stays above the threshold for 50 to 72 ns.
Xdiode load_a load_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmirror load_b load_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second stage
* W/L of 2 trips near 0.66 V, well below load_a, to shorten the swing on load_b. This costs about -0.9 mV of systematic offset.
Xgain stage2 load_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit's W/L at half the length, about 0.5 uA on a light node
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
