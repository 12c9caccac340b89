* azul-tock CSA amplifier, telescopic cascode

.subckt csa_amp in out ibias_csa vdd vss

* signal branch
* 20 um lvt, about 0.33 mS at 17 uA. Wider devices add gate to the 100 fF
* of the sensor with almost no more gm, so the slope falls.
Xinput drain_input in vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt at L 0.5, tracks the vcn diode below over corners
Xcasn out vcn drain_input vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 16 um keeps its drain small on out and still saturates at 0.1 V
Xcasp out vcp drain_load vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* load, 25.5 copies of the bias diode, about 16.4 uA at typical
* Copies, not one wide device, because a 1 um pfet carries three times the
* current per micron of a 24 um one at the same gate voltage. Each copy is
* saturated at every corner (V_SD 190 to 270 mV against V_DSAT 130 to
* 160 mV), so the mirror and not vcp sets the branch.
Xload_1 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_2 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_3 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_4 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_5 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_6 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_7 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_8 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_9 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_10 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_11 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_12 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_13 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_14 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_15 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_16 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_17 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_18 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_19 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_20 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_21 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_22 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_23 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_24 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_25 drain_load vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half a copy, two units in series, trims the ratio within the power row
Xload_half_1 half_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_half_2 drain_load vbp half_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, 0.2 uA from the pin
* Two 2/4 units each, the unit of Xref_vcp, so that the three references are
* drawn around one centroid. The kit's models bin on finger width, and one
* 4/4 device carries about 13 % more than two 2/4 units at the same gate
* voltage, so the schematic holds the units as drawn.
Xref_1 ibias_csa ibias_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_2 ibias_csa ibias_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_load_1 vbp_raw ibias_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_load_2 vbp_raw ibias_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The diode is three load units in series, so a copy carries about 0.64 uA
* from the diode's 0.2 uA.
Xload_diode_1 diode_upper vbp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode_2 diode_lower vbp_raw diode_upper vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode_3 vbp_raw vbp_raw diode_lower vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load bias filter
* The mirror multiplies the noise of the reference about 80 times, so the
* gate of the load is fed through two long triode nfets (about 1 MOhm) onto
* 0.8 pF.
Xfilter_ra vbp_raw vdd filter_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfilter_rb filter_mid vdd vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfilter_c vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcp, 0.1 uA
* A load unit on vbp and two long units in place of the PMOS cascode, in the
* wide-swing manner. The long units run at a higher current density than the
* cascode, so the load keeps 60 to 110 mV above its V_DSAT, the least at
* slow, where out needs the headroom for 10 fC.
Xref_vcp vcp_raw ibias_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica_load replica_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreplica_casp_1 replica_mid vcp_raw replica_drain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreplica_casp_2 vcp_raw vcp_raw replica_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcn, 0.1 uA
* The vcn diode keeps the input device's V_DS near 0.15 V. At 0.13 V the
* NMOS cascode's noise and the slope cost 2 % of jitter at fast. Its length
* stays at 19 um, because at 20 um ngspice fails the start-up transient at
* slow on its first timepoint.
Xsrc_vcn vcn_raw vbp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvcn_diode vcn_raw vcn_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias filters
* The short input device leaves the NMOS cascode's gate noise only ro1
* to work against, so both cascode gates are filtered like the load's.
Xfilter_vcn vcn_raw vdd vcn vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcap_vcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xfilter_vcp vcp_raw vdd vcp vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcap_vcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends csa_amp
