* The cells of bench jitter, cut down to a few devices of each block
* csa_amp, extracted by Magic
.subckt csa_amp in out ibias_csa vdd vss
X0 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 out vcn drain_input vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X2 drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X4 drain_load vcp out vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29
+ w=8 l=0.5
X5 vss in drain_input vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X6 vbp_raw vdd vbp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
Cw0 drain_input out 1.0753e-15
.ends csa_amp

* csa_feedback, extracted by Magic
.subckt csa_feedback in out x xg vbl ibias_krum vdd vss
X0 in xg leak_1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 x out common vdd sky130_fd_pr__pfet_01v8 ad=0.54375 pd=4.04 as=1.0875 ps=8.08 w=3.75 l=1
X2 common vbl in vdd sky130_fd_pr__pfet_01v8 ad=1.0875 pd=8.08 as=0.54375 ps=4.04 w=3.75 l=1
X3 common vbk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=20
X4 vss x vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10
X5 leak_1 xg vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X6 x ibias_krum sink_1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X7 in out sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends csa_feedback

* discriminator, extracted by Magic
.subckt discriminator out vth hit vdd vss
X0 first out tail vdd sky130_fd_pr__pfet_01v8 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.5
X1 hit first vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends discriminator
