* auto-zeroed comparator preamplifier
.subckt lc_preamp inp inn outp outn autozero enable ibias vdd vss

* enable inverter
* minimum inverter, static load only
Xenable_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, twice the nfet width for equal edges
Xenable_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* auto-zero inverter for the dummies
* minimum inverter, fast so the dummies track the clamps
Xaz_n autozero_b autozero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, twice the nfet width for equal edges
Xaz_p autozero_b autozero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay the input select by about 2 ns behind the clamps. The clamps must be open
* before the first stage's input moves, or the step is stored with the offset.
* long channel, weak pull-down sets the delay
Xdelay_n select_zero autozero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, weak pull-up sets the delay
Xdelay_p select_zero autozero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay load, MIM
Xdelay_c select_zero vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* minimum inverter, restores the edge
Xselect_n select_input select_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, twice the nfet width for equal edges
Xselect_p select_input select_zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode and enable switches
* Keep the diode on while disabled and switch only the tails. The shared bias block then
* sees one load, and its other outputs stay still when the comparator turns off after
* calibration. Cutting the diode kicked the common mirror gates and moved the first
* dark read after calibration by about 1 mV.
* diode for 2 uA, long channel for mirror accuracy
Xbias_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass gate to the tails, pfet half; regular, as an lvt pfet leaks 0.4 uA when off at fast and hot
Xbias_pass_p bias_gate enable_b ibias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate to the tails, nfet half
Xbias_pass_n bias_gate enable ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up, turns the tails off when disabled; regular pfet for low leakage
Xbias_off bias_gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input select
* nfet lvt passes 0.3 V at 1.62 V, slow and cold
Xselect_in inp select_input input_plus vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same size as the input switch
Xselect_ref inn select_zero input_plus vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first stage
* tail 8 uA, four times the diode
Xtail1 tail1 bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, gm/ID 16 at 4 uA; offset is stored, so sized for gain
Xpair1_p drain1_p input_plus tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair, gm/ID 16 at 4 uA; offset is stored, so sized for gain
Xpair1_n drain1_n inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Load each side with an nfet sink whose gate sits at the midpoint of two
* resistors, so the resistors set the gain without a DC drop.
* current-source load, long channel for matching
Xload1_p drain1_p common1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current-source load, long channel for matching
Xload1_n drain1_n common1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 kohm, gain near 6 with gm 64 uS and the devices' output resistance
Xsense1_p drain1_p common1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* 200 kohm, gain near 6 with gm 64 uS and the devices' output resistance
Xsense1_n drain1_n common1 vss sky130_fd_pr__res_high_po w=0.35 l=200

* first offset storage
* 206 fF coupling, ten times the next stage's input
Xstore1_p drain1_p stage2_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 206 fF coupling, ten times the next stage's input
Xstore1_n drain1_n stage2_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* clamp to the reference, small for little injection
Xclamp1_p stage2_p autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clamp to the reference, small for little injection
Xclamp1_n stage2_n autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy, takes back the clamp's channel charge
Xdummy1_p stage2_p autozero_b stage2_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy, takes back the clamp's channel charge
Xdummy1_n stage2_n autozero_b stage2_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark1_p stage2_p enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark1_n stage2_n enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* tail 4 uA, twice the diode
Xtail2 tail2 bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, 1 um long for output resistance, small gate load on the coupling capacitors
Xpair2_p drain2_p stage2_p tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, 1 um long for output resistance, small gate load on the coupling capacitors
Xpair2_n drain2_n stage2_n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current-source load, long channel for matching
Xload2_p drain2_p common2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* current-source load, long channel for matching
Xload2_n drain2_n common2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 750 kohm, gain near 6 at fast and hot, where the output resistance falls
Xsense2_p drain2_p common2 vss sky130_fd_pr__res_high_po w=0.35 l=750
* 750 kohm, gain near 6 at fast and hot, where the output resistance falls
Xsense2_n drain2_n common2 vss sky130_fd_pr__res_high_po w=0.35 l=750

* second offset storage
* 100 fF coupling, eight times the next stage's input
Xstore2_p drain2_p stage3_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF coupling, eight times the next stage's input
Xstore2_n drain2_n stage3_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* clamp to the reference, small for little injection
Xclamp2_p stage3_p autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clamp to the reference, small for little injection
Xclamp2_n stage3_n autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy, takes back the clamp's channel charge
Xdummy2_p stage3_p autozero_b stage3_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy, takes back the clamp's channel charge
Xdummy2_n stage3_n autozero_b stage3_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark2_p stage3_p enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark2_n stage3_n enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third stage
* tail 4 uA, twice the diode
Xtail3 tail3 bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, 1 um long for output resistance, small gate load on the coupling capacitors
Xpair3_p drain3_p stage3_p tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, 1 um long for output resistance, small gate load on the coupling capacitors
Xpair3_n drain3_n stage3_n tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current-source load, long channel for matching
Xload3_p drain3_p common3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* current-source load, long channel for matching
Xload3_n drain3_n common3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 750 kohm, gain near 6 at fast and hot, where the output resistance falls
Xsense3_p drain3_p common3 vss sky130_fd_pr__res_high_po w=0.35 l=750
* 750 kohm, gain near 6 at fast and hot, where the output resistance falls
Xsense3_n drain3_n common3 vss sky130_fd_pr__res_high_po w=0.35 l=750

* third offset storage
* 206 fF coupling, four times the last stage's input
Xstore3_p drain3_p stage4_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 206 fF coupling, four times the last stage's input
Xstore3_n drain3_n stage4_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* clamp to the reference, small for little injection
Xclamp3_p stage4_p autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clamp to the reference, small for little injection
Xclamp3_n stage4_n autozero inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* half-size dummy, takes back the clamp's channel charge
Xdummy3_p stage4_p autozero_b stage4_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy, takes back the clamp's channel charge
Xdummy3_n stage4_n autozero_b stage4_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark3_p stage4_p enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the node at the reference while disabled
Xpark3_n stage4_n enable_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the latch from a last stage, not from storage capacitors. The latch's
* kickback must land on a node with a DC path, or it pumps the stored offset.
* tail 4 uA, twice the diode
Xtail4 tail4 bias_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, large for matching; its offset is divided by the first three gains
Xpair4_p outp stage4_p tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair, large for matching; its offset is divided by the first three gains
Xpair4_n outn stage4_n tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* current-source load, long channel for matching
Xload4_p outp common4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current-source load, long channel for matching
Xload4_n outn common4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 375 kohm, gain near 8 with the long pair's output resistance
Xsense4_p outp common4 vss sky130_fd_pr__res_high_po w=0.35 l=375
* 375 kohm, gain near 8 with the long pair's output resistance
Xsense4_n outn common4 vss sky130_fd_pr__res_high_po w=0.35 l=375
* pull-down, defines the output while disabled
Xpark4_p outp enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down, defines the output while disabled
Xpark4_n outn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 41 fF, absorbs the latch's kickback
Xkickback_p outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* 41 fF, absorbs the latch's kickback
Xkickback_n outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* wire estimates
Cwire_input input_plus vss 2f
Cwire_stage2_p stage2_p vss 2f
Cwire_stage2_n stage2_n vss 2f
Cwire_stage3_p stage3_p vss 2f
Cwire_stage3_n stage3_n vss 2f
Cwire_stage4_p stage4_p vss 2f
Cwire_stage4_n stage4_n vss 2f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends lc_preamp
