* azul-tock threshold trim DAC, written by tools/make_trim_dac.py

.subckt trim_dac trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd vss

* reference cells
* The unit is ibias_trim over the 17 reference cells, 11.8 nA, for a
* 135 e- step. A code step moves one unit from one side of the discriminator
* load to the other. Retune with REF_CELLS in the generator.
* Every cell here and in the bits is the same stack of four 0.5/20 devices, W/L
* 1/160 and 40 um2, for about 0.15 V of overdrive at the unit current.
* W is 0.5 rather than 0.42 because the ss models reject a 0.42/20 device.
* The gate line carries about 9 pF, so after power-up the currents take
* tens of microseconds to settle while ibias_trim charges it.
Xref1_1 ref_drain ibias_trim ref1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref1_2 ref1_1 ibias_trim ref1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref1_3 ref1_2 ibias_trim ref1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref1_4 ref1_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref2_1 ref_drain ibias_trim ref2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref2_2 ref2_1 ibias_trim ref2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref2_3 ref2_2 ibias_trim ref2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref2_4 ref2_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref3_1 ref_drain ibias_trim ref3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref3_2 ref3_1 ibias_trim ref3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref3_3 ref3_2 ibias_trim ref3_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref3_4 ref3_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref4_1 ref_drain ibias_trim ref4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref4_2 ref4_1 ibias_trim ref4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref4_3 ref4_2 ibias_trim ref4_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref4_4 ref4_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref5_1 ref_drain ibias_trim ref5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref5_2 ref5_1 ibias_trim ref5_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref5_3 ref5_2 ibias_trim ref5_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref5_4 ref5_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref6_1 ref_drain ibias_trim ref6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref6_2 ref6_1 ibias_trim ref6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref6_3 ref6_2 ibias_trim ref6_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref6_4 ref6_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref7_1 ref_drain ibias_trim ref7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref7_2 ref7_1 ibias_trim ref7_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref7_3 ref7_2 ibias_trim ref7_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref7_4 ref7_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref8_1 ref_drain ibias_trim ref8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref8_2 ref8_1 ibias_trim ref8_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref8_3 ref8_2 ibias_trim ref8_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref8_4 ref8_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref9_1 ref_drain ibias_trim ref9_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref9_2 ref9_1 ibias_trim ref9_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref9_3 ref9_2 ibias_trim ref9_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref9_4 ref9_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref10_1 ref_drain ibias_trim ref10_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref10_2 ref10_1 ibias_trim ref10_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref10_3 ref10_2 ibias_trim ref10_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref10_4 ref10_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref11_1 ref_drain ibias_trim ref11_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref11_2 ref11_1 ibias_trim ref11_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref11_3 ref11_2 ibias_trim ref11_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref11_4 ref11_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref12_1 ref_drain ibias_trim ref12_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref12_2 ref12_1 ibias_trim ref12_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref12_3 ref12_2 ibias_trim ref12_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref12_4 ref12_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref13_1 ref_drain ibias_trim ref13_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref13_2 ref13_1 ibias_trim ref13_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref13_3 ref13_2 ibias_trim ref13_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref13_4 ref13_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref14_1 ref_drain ibias_trim ref14_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref14_2 ref14_1 ibias_trim ref14_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref14_3 ref14_2 ibias_trim ref14_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref14_4 ref14_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref15_1 ref_drain ibias_trim ref15_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref15_2 ref15_1 ibias_trim ref15_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref15_3 ref15_2 ibias_trim ref15_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref15_4 ref15_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref16_1 ref_drain ibias_trim ref16_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref16_2 ref16_1 ibias_trim ref16_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref16_3 ref16_2 ibias_trim ref16_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref16_4 ref16_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref17_1 ref_drain ibias_trim ref17_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref17_2 ref17_1 ibias_trim ref17_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref17_3 ref17_2 ibias_trim ref17_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xref17_4 ref17_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference cascode
* It holds the reference cells' drains where the bit cascodes hold the sink
* lines, about 0.2 V, so every unit matches the reference within 0.2% over the
* corners (0.5% low without it). Four fingers at the bit cascodes' density.
Xcascode_ref1 ibias_trim ibias_trim ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=3 ad=0.5176 as=0.5176 pd=4.15 ps=4.15
Xcascode_ref2 ibias_trim ibias_trim ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=3 ad=0.5176 as=0.5176 pd=4.15 ps=4.15
Xcascode_ref3 ibias_trim ibias_trim ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=3 ad=0.5176 as=0.5176 pd=4.15 ps=4.15
Xcascode_ref4 ibias_trim ibias_trim ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=3 ad=0.5176 as=0.5176 pd=4.15 ps=4.15

* bit 0, one unit
Xunit0_1_1 sink0 ibias_trim unit0_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit0_1_2 unit0_1_1 ibias_trim unit0_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit0_1_3 unit0_1_2 ibias_trim unit0_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit0_1_4 unit0_1_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, two units
Xunit1_1_1 sink1 ibias_trim unit1_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_1_2 unit1_1_1 ibias_trim unit1_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_1_3 unit1_1_2 ibias_trim unit1_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_1_4 unit1_1_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_2_1 sink1 ibias_trim unit1_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_2_2 unit1_2_1 ibias_trim unit1_2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_2_3 unit1_2_2 ibias_trim unit1_2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit1_2_4 unit1_2_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, four units
Xunit2_1_1 sink2 ibias_trim unit2_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_1_2 unit2_1_1 ibias_trim unit2_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_1_3 unit2_1_2 ibias_trim unit2_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_1_4 unit2_1_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_2_1 sink2 ibias_trim unit2_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_2_2 unit2_2_1 ibias_trim unit2_2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_2_3 unit2_2_2 ibias_trim unit2_2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_2_4 unit2_2_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_3_1 sink2 ibias_trim unit2_3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_3_2 unit2_3_1 ibias_trim unit2_3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_3_3 unit2_3_2 ibias_trim unit2_3_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_3_4 unit2_3_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_4_1 sink2 ibias_trim unit2_4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_4_2 unit2_4_1 ibias_trim unit2_4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_4_3 unit2_4_2 ibias_trim unit2_4_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit2_4_4 unit2_4_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, eight units
Xunit3_1_1 sink3 ibias_trim unit3_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_1_2 unit3_1_1 ibias_trim unit3_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_1_3 unit3_1_2 ibias_trim unit3_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_1_4 unit3_1_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_2_1 sink3 ibias_trim unit3_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_2_2 unit3_2_1 ibias_trim unit3_2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_2_3 unit3_2_2 ibias_trim unit3_2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_2_4 unit3_2_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_3_1 sink3 ibias_trim unit3_3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_3_2 unit3_3_1 ibias_trim unit3_3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_3_3 unit3_3_2 ibias_trim unit3_3_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_3_4 unit3_3_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_4_1 sink3 ibias_trim unit3_4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_4_2 unit3_4_1 ibias_trim unit3_4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_4_3 unit3_4_2 ibias_trim unit3_4_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_4_4 unit3_4_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_5_1 sink3 ibias_trim unit3_5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_5_2 unit3_5_1 ibias_trim unit3_5_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_5_3 unit3_5_2 ibias_trim unit3_5_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_5_4 unit3_5_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_6_1 sink3 ibias_trim unit3_6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_6_2 unit3_6_1 ibias_trim unit3_6_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_6_3 unit3_6_2 ibias_trim unit3_6_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_6_4 unit3_6_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_7_1 sink3 ibias_trim unit3_7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_7_2 unit3_7_1 ibias_trim unit3_7_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_7_3 unit3_7_2 ibias_trim unit3_7_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_7_4 unit3_7_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_8_1 sink3 ibias_trim unit3_8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_8_2 unit3_8_1 ibias_trim unit3_8_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_8_3 unit3_8_2 ibias_trim unit3_8_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xunit3_8_4 unit3_8_3 ibias_trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit cascodes
* 0.42/3 lvt per unit, on the gate line, holds each sink line 0.20 to 0.23 V
* above vss over the corners. The cascode then stays saturated with load_b at
* 0.30 V, and load_a and load_b see its drain and the switches rather than the
* sink line and the unit stacks. A longer one adds its own gate to load_b while
* load_b sits low, and a shorter one lifts the sink lines and passes more of the
* stacks' capacitance through its lower output resistance. Bit 3 is two fingers
* that share the drain.
Xcascode0_1 tap0 ibias_trim sink0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcascode1_1 tap1 ibias_trim sink1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcascode2_1 tap2 ibias_trim sink2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcascode3_1 tap3 ibias_trim sink3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcascode3_2 tap3 ibias_trim sink3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* steering switches
* 0.5/0.15 drops under 2 mV at 0.6 V with all eight units of bit 3
Xsteer_b0 load_b trim0 tap0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_a0 load_a trim0_n tap0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_b1 load_b trim1 tap1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_a1 load_a trim1_n tap1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_b2 load_b trim2 tap2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_a2 load_a trim2_n tap2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_b3 load_b trim3 tap3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsteer_a3 load_a trim3_n tap3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit complements, minimum size
Xinv_p0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p3 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_n3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_dac
