* class-AB folded-cascode OTA
.subckt lc_ota inp inn out ibias vdd vss

* bias diode, 0.5 uA/um at 4 uA
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, five times the bias diode
XMPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, four fingers a side, gm/ID near 16, 100 um2 a side for 1 mV sigma
XMP1A foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1B foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1C foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1D foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2A foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2B foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2D foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* folding sinks, long and in strong inversion so their offset stays below the pair's, Vdsat under 0.2 V
XMN1 foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folding cascodes, weak inversion for low Vdsat
XMNC1 mirror vcn foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 gaten vcn foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top mirror, low-voltage cascode, L = 2 for offset with Vdsat under 0.2 V
XMP3 topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP4 topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPC3 mirror vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC4 gatep vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-AB control, replicated in the bias stacks below
XMPAB gaten vabp gatep vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNAB gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull output, sized to stay saturated from 0.24 V to vdd - 0.16 V at about 10 uA
XMPO out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNO out gaten vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode Miller compensation, 0.88 pF into each folding node
XCCN foldp out sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8
XCCP topp out sky130_fd_pr__cap_mim_m3_1 w=20.8 l=20.8

* sink reference, a quarter of each sink
XMPR1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.6 as=1.6 pd=11.58 ps=11.58
XMNR nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* n-cascode bias, self-cascode stack that puts the folding nodes near 0.22 V
XMPR2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCB vcn vcn vcnlow vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNCL vcnlow vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-cascode bias, self-cascode stack that leaves the top mirror about 0.25 V
XMPCB vcp vcp vcphigh vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPCL vcphigh vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNR2 vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=6 ad=0.44 as=0.44 pd=3.62 ps=3.62

* class-AB n-side bias, an eighth of the output device in series with the control device
XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAD vabn vabn abn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOD abn abn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* class-AB p-side bias, an eighth of the output device in series with the control device
XMPOD abp abp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMPAD vabp vabp abp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR3 vabp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=6 ad=0.44 as=0.44 pd=3.62 ps=3.62

* wire estimates
CWTAIL tail vss 3f
CWFOLDN foldn vss 3f
CWFOLDP foldp vss 3f
CWMIRROR mirror vss 3f
CWTOPP topp vss 3f
CWGATEP gatep vss 3f
CWGATEN gaten vss 3f

.ends
