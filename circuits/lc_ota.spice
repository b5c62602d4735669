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

* class-AB n-side bias, a replica 25% wider than an eighth of the output device, in series with the control device
* Widen both replicas to trim the quiescent output current, which is highest at ff, 85 C, so the amplifier stays under 60 uA there.
XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAD vabn vabn abn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNOD abn abn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB p-side bias, a replica 25% wider than an eighth of the output device, in series with the control device
XMPOD abp abp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAD vabp vabp abp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR3 vabp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=6 ad=0.44 as=0.44 pd=3.62 ps=3.62

* Decouple every bias node to its source rail with about 1 pF.
* Without it the diode-stack noise reaches the output through the cascodes and the class-AB control above the loop bandwidth,
* and doubles the reset level frozen on the column.
XCDIBIAS ibias vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDNBIAS nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDVCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDVCP vcp vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDVABN vabn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDVABP vabp vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends
