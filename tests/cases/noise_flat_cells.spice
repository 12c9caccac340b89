* The cells of bench jitter, cut down to a few devices of each block
* channel, extracted by Magic
.subckt channel in hit vbl vth ibias_csa ibias_krum vdd vss
X0 xfeedback_common vbl in vdd sky130_fd_pr__pfet_01v8 ad=1.0875 pd=8.08 as=0.54375 ps=4.04 w=3.75 l=1
X1 xamp_drain_load xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 in x xfeedback_leak_1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 out xamp_vcn xamp_drain_input vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X4 xdiscriminator_first out xdiscriminator_tail vdd sky130_fd_pr__pfet_01v8 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.5
X5 xamp_drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X6 vss x vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X7 vdd xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X8 x out xfeedback_common vdd sky130_fd_pr__pfet_01v8 ad=0.54375 pd=4.04 as=1.0875 ps=8.08 w=3.75 l=1
X9 xamp_drain_load xamp_vcp out vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29
+ w=8 l=0.5
X10 xfeedback_leak_1 x vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X11 vss in xamp_drain_input vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X12 xfeedback_common xfeedback_vbk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=20
X13 xamp_vbp_raw vdd xamp_vbp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X14 x ibias_krum xfeedback_sink_1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X16 hit xdiscriminator_first vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 in out sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 xamp_drain_input out 1.0753e-15
.ends channel

* csa_amp, extracted by Magic
.subckt csa_amp in out ibias_csa vdd vss
X0 drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
.ends csa_amp
