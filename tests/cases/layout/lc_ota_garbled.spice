* class-AB folded-cascode OTA, cut short
.subckt lc_ota inp inn out ibias vdd vss
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=one ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPT2 tail ibias vdd vdd sky130_fd_pr
