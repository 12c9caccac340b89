* azul-tock CSA load copy's V_SD less its V_DSAT
.include defaults.spice
.include channel_top.spice

* probe copy of one load unit on vbp, its drain held at drain_load
* The extracted channel numbers its devices, so the operating point is read
* from this copy, which sees the same terminal voltages as the load.
Xprobe probe_drain xchannel.xamp_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Eprobe probe_drain 0 xchannel.xamp_drain_load 0 1

.control
save v(vdd) v(xchannel.xamp_drain_load) @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat]
op
let vsd_mv = (v(vdd) - v(xchannel.xamp_drain_load))*1e3
let vdsat_mv = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let margin_mv = vsd_mv - vdsat_mv
print vsd_mv
print vdsat_mv
print margin_mv
.endc
.end
