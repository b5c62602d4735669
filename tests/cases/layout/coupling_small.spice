* small extracted pair, by hand
.subckt pair inp inn out vdd vss
X0 foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8.5 as=2 ps=8.5 w=8 l=1
X1 foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8.5 as=2 ps=8.5 w=8 l=1
Cw0 inn vdd 1.5f
Cw1 vdd inp 1.2e-15
Cw2 inn inp 3e-16
Cw3 foldn inn 4.75f
Cw4 inp foldp 4.70f
Cw5 inn vdd 0.5f
Cw6 foldn gatep 3.6f
Cw7 gaten foldp
+ 0.18f
Cw8 inp tail 2f
Cw9 inn inn 1f
.ends pair
