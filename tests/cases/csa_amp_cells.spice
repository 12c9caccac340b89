* csa_amp cut down to one device of each kind, numbered as an extracted netlist numbers them
.subckt csa_amp in out ibias_csa vdd vss
X0 drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X1 drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X2 out vcn drain_input vss sky130_fd_pr__nfet_01v8_lvt
+ w=10 l=0.5
X3 out vcp drain_load vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5
X4 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X6 in out sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends csa_amp
