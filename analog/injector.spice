* azul-tock test-charge injector

.subckt injector inj vinj in ibias_krum vdd vss

* test capacitor, top plate on in
* 2.09 um square gives 10.0 fF at nominal (2 fF/um2 on the drawn size plus 0.15 um)
Xcinj in plate sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* inj inverter
* minimum logic, pfets twice the nfet width throughout
Xinvn injb inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp injb inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold phase, nor of inj and the late pull phase
* series pfets 1.5 times wider so the nor rises close to an inverter
Xnor1na hold inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor1nb hold pull_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor1pa nor1_mid inj vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnor1pb hold pull_late nor1_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xhold1n hold_bar hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold1p hold_bar hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold2n hold_late hold_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold2p hold_late hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull phase, nor of injb and the late hold phase
Xnor2na pull injb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor2nb pull hold_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor2pa nor2_mid injb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnor2pb pull hold_late nor2_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpull1n pull_bar pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull1p pull_bar pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull2n pull_late pull_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull2p pull_late pull_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* plate to vss
* 0.84 um for a legal half-width dummy, about 0.8 kOhm
Xpulln plate pull vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull dummy, half width
* Driven one gate later than the switch, it opens just after the switch has
* let go and takes back the channel charge left on the plate. It takes back
* slightly more than the switch leaves, up to 0.3 fC of the opposite charge at
* fast, which is the harmless direction.
Xpulln_dummy plate pull_bar plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate to vinj
* The plate returns slowly, because 10 fC of the opposite charge in one step
* drives out to its lower limit and the recovery fires the discriminator. The
* switch is a follower whose gate ramps up at about 0.7 V/us, so the plate
* follows and returns 5 to 9 nA into in, well inside the Krummenacher's IK/2.
* lvt, so that the follower still brings the plate to 1.0 V with its gate at
* 1.62 V, ss and -20 C. At a few nA the width hardly matters, and 0.84 um keeps
* about 1 kOhm at vinj = 0.2 V.
Xholdn vinj rise plate vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rising ramp
* 40 fF, four times Cinj, so the plate returns about a fifth of the 30 nA
* source. Both are MIM, so the ratio holds over corners.
Xcrise vss rise sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* 0.84 um empties rise within a nanosecond, before the pull phase begins
Xrise_reset rise hold_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 4 um long for a flat current while rise climbs
Xrise_source rise bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper, rise at vdd once the timer has run out
Xrise_keep_a keep_mid done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrise_keep_b rise hold_bar keep_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp bias, on only while the timer runs
* four copies of the source, so that it mirrors a quarter of the sink
Xbias_diode_1 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_diode_2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_diode_3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_diode_4 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_on_a bias_p hold bias_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias_on_b bias_on done_b bias_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.6 times the W/L of the ibias_krum reference, 120 nA. One device rather than
* a stack of the 30 nA unit, because a stack's inner nodes discharge while it
* is off and then start the ramp at twice its current.
Xbias_sink bias_sink ibias_krum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* timer
* 30 um2 of gate, about 0.3 pF with the first done inverter, so the timer runs
* out 1.5 times later than the plate settles at slow
Xcfall vdd fall vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=5.5 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 0.5 um long, so it leaks pA at ff and 70 C, where a 2.52/0.15 um pfet leaks
* 67 nA, more than the sink
Xfall_preset fall hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the 30 nA sink unit of csa_feedback, enabled at the bottom so that its inner
* nodes start high and the timer can only run late
Xfall_sink_a fall ibias_krum fall_sink_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfall_sink_b fall_sink_1 ibias_krum fall_sink_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfall_sink_c fall_sink_2 ibias_krum fall_sink_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfall_sink_d fall_sink_3 ibias_krum fall_on vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfall_on fall_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch, so the slow first inverter leaves its crossover at once
Xfall_latch_a fall done fall_latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfall_latch_b fall_latch hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end of the ramp
* 10 um long, because fall crosses the threshold at about 0.3 V/us and the
* crossover current must stay well under a microamp
Xdone1n done fall vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdone1p done fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 um long for the slow edge of done
Xdone2n done_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone2p done_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends injector
