* StrongARM latch with set-reset hold
.subckt lc_latch inp inn strobe decision vdd vss

* strobe inverter
* sized to switch the tail and four reset devices in well under 1 ns
Xstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width for equal edges
Xstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Use a pfet input pair, because the preamplifier's outputs sit near 0.65 V.
* tail switch, regular pfet with the full supply on its gate
Xtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, about 10 mV sigma with the cross pairs, divided by the preamp's gain
Xpair_p stack_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, about 10 mV sigma with the cross pairs, divided by the preamp's gain
Xpair_n stack_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* pfet half, lvt so it conducts early; large, as its mismatch dominates
Xcross_pp node_p node_n stack_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet half, lvt so it conducts early; large, as its mismatch dominates
Xcross_pn node_n node_p stack_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet half, large, as its mismatch dominates
Xcross_np node_p node_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet half, large, as its mismatch dominates
Xcross_nn node_n node_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge low
* reset switch
Xreset_sp stack_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset switch
Xreset_sn stack_n strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset switch
Xreset_np node_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset switch
Xreset_nn node_n strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Invert both nodes with equal loads. node_n rises when inp is above inn.
* minimum inverter
Xset_n set_b node_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for equal edges
Xset_p set_b node_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
Xclear_n clear_b node_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for equal edges
Xclear_p clear_b node_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NAND set-reset latch
* series nfet, doubled width
Xhold_na1 hold set_b hold_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series nfet, doubled width
Xhold_na2 hold_na hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pfet
Xhold_pa1 hold set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pfet
Xhold_pa2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series nfet, doubled width
Xhold_nb1 hold_b clear_b hold_nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series nfet, doubled width
Xhold_nb2 hold_nb hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pfet
Xhold_pb1 hold_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pfet
Xhold_pb2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter
* drives the logic's input bridge
Xout_n decision hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width for equal edges
Xout_p decision hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire estimates
Cwire_tail tail vss 2f
Cwire_stack_p stack_p vss 1f
Cwire_stack_n stack_n vss 1f
Cwire_node_p node_p vss 2f
Cwire_node_n node_n vss 2f
.ends lc_latch
