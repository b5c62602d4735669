* charge amplifier feedback network
.subckt lc_feedback column out weak reset reset_fine vdd vss

* feedback capacitor, 300 fF
XCF column out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* phase inverters
XMPI1 resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI1 resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPI2 closed resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 closed resetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPF1 fineb reset_fine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF1 fineb reset_fine vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPF2 fine fineb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2 fine fineb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drive the dummies from a third inverter, so they turn on only after the switch has opened.
XMPI3 dummy closed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI3 dummy closed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset switch, 4 um, which costs the reset and flush loops under half a degree against an ideal short
XMSW column closed out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep the dummies at minimum size. Half-size dummies overcompensate by about 11 mV at the output,
* because most of the switch's channel charge flows back to the amplifier's output while the switch is still opening.
XMDC column dummy column vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDO out dummy out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Band-limit the reset level through a weak path once the wide switch has opened.
* 700 um of res_high_po is 620 kohm at ff, 85 C, low res, so the fine-reset loop keeps its margin with the pixel attached.
* A long-channel switch of that resistance would inject about 200 fC, so the switch itself stays minimum, on the column side.
XMSF weak fine switched vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRF1 switched middle vss sky130_fd_pr__res_high_po w=0.35 l=350
XRF2 middle out vss sky130_fd_pr__res_high_po w=0.35 l=350

.ends
