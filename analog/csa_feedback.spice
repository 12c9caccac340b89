* azul-tock CSA feedback, Cf and Krummenacher network with leakage loop

.subckt csa_feedback in out x xg vbl ibias_krum vdd vss

* feedback capacitor, bottom plate on the driven output
* The smallest plate, 2 um square, is 9.5 fF by the model. Drawn, the top
* plate's fringe to the bottom plate adds 0.55 fF and the wiring from in to
* out about 0.3 fF, so the extracted Cf is 10.4 fF.
Xcf in out sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Krummenacher pair
* 15 um2 per side, about 2.2 mV of pair offset, W/L 15 in weak inversion. It is
* the largest term of the dispersion, and out can carry the gate at 10 fF of Cf.
* The wells go to vdd, not to the common source. Tied to the source, the gate
* to well capacitance of the device on out kicks the common source during a
* hit and the device on vbl dumps the extra charge back into in.
Xpair_out x out common vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xpair_vbl in vbl common vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail, two units of 30 nA
* Each unit is two 0.84x20 um pfets in series, W/L 1/48 for strong inversion at
* 30 nA and 34 um2 so the tail matches its diode to about 0.8 percent.
Xtail_1_a tail_1_1 vbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_1_b common vbk tail_1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_2_a tail_2_1 vbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_2_b common vbk tail_2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail diode
Xtail_diode_1_a tail_diode_1_1 vbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_diode_1_b vbk vbk tail_diode_1_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_diode_2_a tail_diode_2_1 vbk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtail_diode_2_b vbk vbk tail_diode_2_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference, 0.2 uA
* W/L 6.7 times that of a sink unit, absolute IK only
Xref ibias_krum ibias_krum vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=20 ad=0.2407 as=0.2407 pd=2.24 ps=2.24

* tail bias, two sink units
* Each unit is four 0.5x20 um nfets in series, W/L 1/160 and 40 um2, so the
* IK/2 sink matches the tail bias to about 0.5 percent.
Xtail_src_1_a vbk ibias_krum tail_src_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_1_b tail_src_1_1 ibias_krum tail_src_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_1_c tail_src_1_2 ibias_krum tail_src_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_1_d tail_src_1_3 ibias_krum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_2_a vbk ibias_krum tail_src_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_2_b tail_src_2_1 ibias_krum tail_src_2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_2_c tail_src_2_2 ibias_krum tail_src_2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtail_src_2_d tail_src_2_3 ibias_krum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IK/2 sink on x, one unit
Xsink_a x ibias_krum sink_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsink_b sink_1 ibias_krum sink_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsink_c sink_2 ibias_krum sink_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsink_d sink_3 ibias_krum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating capacitor on x
* 120 um2 nfet, about 1 pF at the 0.8 V that x sits at
Xcap_x vss x vss vss sky130_fd_pr__nfet_01v8 w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58

* leakage sink
* A short 1/1 top over three 0.5/20, W/L about 1/120. The low gm keeps the
* baseline step after a hit small through x, and the short top device keeps
* its own noise near that of one long device above a few MHz, where the
* inner nodes of an all-long stack short the lower devices.
Xleak_a in xg leak_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xleak_b leak_1 xg leak_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xleak_c leak_2 xg leak_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xleak_d leak_3 xg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58


.ends csa_feedback
