* class-AB folded-cascode OTA
.subckt lc_ota inp inn out ibias vdd vss

* bias diode, 0.5 uA/um at 4 uA
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, four copies of the bias diode, separate instances so each takes its own mismatch draw
* Four units, not five, so the amplifier stays under 60 uA at ff, 85 C, where the bias runs 13% high.
XMPT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 4.8 uA
XMPT2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 4.8 uA
XMPT3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 4.8 uA
XMPT4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 4.8 uA

* input pair, four fingers a side, gm/ID near 18, 100 um2 a side for 1 mV sigma
XMP1A foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1B foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1C foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1D foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2A foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2B foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2D foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* folding sinks, long and in strong inversion for offset, Vdsat 0.19 V at ff with 85 mV to spare
* Their ratio to the reference leaves 3.7 uA in each folded branch at tt, 0.38 of the half tail, so mismatch never halves it.
XMN1 foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24/6 at 13.4 uA, gm/ID 12
XMN2 foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24/6 at 13.4 uA, gm/ID 12

* folding cascodes, weak inversion for low Vdsat
XMNC1 mirror vcn foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at 3.7 uA, gm/ID 20
XMNC2 gaten vcn foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at 3.7 uA, gm/ID 20

* top mirror, L = 2 for offset, dense enough that its gate voltage holds both mirror devices saturated at ff
XMP3 topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/2 at 3.7 uA, gm/ID 11
XMP4 topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/2 at 3.7 uA, gm/ID 11
XMPC3 mirror vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/0.5, gm/ID 16
XMPC4 gatep vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/0.5, gm/ID 16

* floating class-AB control, replicated in the bias stacks below
XMPAB gaten vabp gatep vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.5, as its replica
XMNAB gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.5, as its replica

* push-pull output, the PMOS as two separate halves, weak inversion so it stays saturated at 0.16 V from vdd
XMPOA out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1, half of 8 uA quiescent
XMPOB out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1, half of 8 uA quiescent
XMNO out gaten vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.5 at 8 uA quiescent, gm/ID 20

* Miller compensation on each output gate, 0.6 pF each so the read loop still crosses 1.3 MHz at ss, -20 C
* Take the capacitors to the output gates, not to the cascode sources, so the cascodes' noise stays out of the output above the loop band.
* Each 31 um resistor, about 27 kohm, puts a left-half-plane zero near the reset loop's crossing and keeps 64 degrees at every corner.
XCCN ccn out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF
XCCP ccp out sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF
XRZN gaten ccn vss sky130_fd_pr__res_high_po w=0.35 l=31 $ about 27 kohm
XRZP gatep ccp vss sky130_fd_pr__res_high_po w=0.35 l=31 $ about 27 kohm

* sink reference, half a bias unit into a diode at the sinks' length
XMPR1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/1, half a unit, 2.9 uA
XMNR nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=6 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ 5.3/6, sinks at 4.5 times its current

* n-cascode bias, a wide lvt diode in weak inversion over a dense long regular diode, all saturated
* The folding nodes sit at the regular diode's drain, 0.20 V at ss and 0.28 V at ff.
XMPR2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1, an eighth of a unit
XMNCB vcn vcn vcnlow vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.5 lvt, weak inversion so the regular diode below stays saturated
XMNCL vcnlow vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/4, Vov near 0.1 V above the sinks'

* p-cascode bias, an output replica diode at the output's density over a weak-inversion diode
* The replica makes the top mirror's drain follow the output device's source-gate voltage,
* so the output-side cascode keeps its margin at ff, 85 C, where that voltage is smallest.
XMPCL vcphigh vcphigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.64 l=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/1, output density at 0.22 uA
XMPCB vcp vcp vcphigh vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at a third of the cascodes' current density, sets the output-side cascode's drop
XMNR2 vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/6, 0.22 uA

* class-AB n-side bias, replica branch in series with the control device's twin
XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1.6/1, 1.4 uA
XMNAD vabn vabn abn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMNAB
XMNOD abn abn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a tenth of the output NMOS

* class-AB p-side bias, replica branch in series with the control device's twin
XMPOD abp abp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ a tenth of the output PMOS
XMPAD vabp vabp abp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of XMPAB
XMNR3 vabp nbias vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=6 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ 1.22/6, 0.6 uA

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
