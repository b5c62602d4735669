* class-AB folded-cascode OTA
.subckt lc_ota inp inn out ibias vdd vss

* bias diode, 6.6 uA from the charge amplifier's bias output and 5.2 uA from the sample-and-hold's at tt
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, four copies of the bias diode, separate instances so each takes its own mismatch draw
* The charge amplifier's bias runs 36% above tt at ff, 85 C and 24% below it at ss, -20 C.
XMPT1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 6.8 uA
XMPT2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 6.8 uA
XMPT3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 6.8 uA
XMPT4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1 at 6.8 uA

* input pair, four fingers a side, gm/ID near 18, 100 um2 a side for 1 mV sigma
XMP1A foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1B foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1C foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1D foldn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2A foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2B foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2D foldp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* folding sinks, long and in strong inversion for offset
* Their ratio to the reference leaves 5.6 uA in each folded branch at tt, 0.4 of the half tail, so mismatch never halves it.
XMN1 foldn nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24/6 at 19 uA
XMN2 foldp nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24/6 at 19 uA

* folding cascodes, weak inversion for low Vdsat
XMNC1 mirror vcn foldn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at 5.6 uA
XMNC2 gaten vcn foldp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at 5.6 uA

* top mirror, L = 2 for offset, Vdsat 0.17 V at tt and 0.23 V at ff, 85 C
XMP3 topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/2 at 5.6 uA
XMP4 topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/2 at 5.6 uA
XMPC3 mirror vcp topn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/0.5
XMPC4 gatep vcp topp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20/0.5

* floating class-AB control, replicated in the bias stacks below
* Keep these short, because they carry the signal between the output gates.
* Drawn at 24/1 and 8/2 they cost the reset loop 12 degrees at ff, 85 C.
XMPAB gaten vabp gatep vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12/0.5, 4.5 mV sigma, as its twin
XMNAB gatep vabn gaten vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5, 3.9 mV sigma, as its twin

* push-pull output, the PMOS as two separate halves, weak inversion so it stays saturated at 0.16 V from vdd
* The charge amplifier's quiescent current is 11 uA at ss, -20 C, 19 uA at tt and 28 uA at ff, 85 C.
XMPOA out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1, half of 19 uA quiescent
XMPOB out gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/1, half of 19 uA quiescent
XMNO out gaten vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.5 at 19 uA quiescent

* Miller compensation on each output gate, 0.8 pF each, for the reset loop's margin at ff, 85 C
* Take the capacitors to the output gates, not to the cascode sources, so the cascodes' noise stays out of the output above the loop band.
* Each 19 um resistor, about 17 kohm, puts a left-half-plane zero near the reset loop's crossing.
* A longer one moves the pole of the resistor and the output gate toward that crossing at ff, 85 C, a shorter one the zero above the flush loop's at ss, -20 C.
XCCN ccn out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XCCP ccp out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XRZN gaten ccn vss sky130_fd_pr__res_high_po w=0.35 l=19 $ about 17 kohm
XRZP gatep ccp vss sky130_fd_pr__res_high_po w=0.35 l=19 $ about 17 kohm

* sink reference, about 0.6 of a bias unit into a diode at the sinks' length
* Draw it long. Its mismatch moves the folded branches about three times as much, and the output's quiescent current with them.
XMPR1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2 ad=3.335 as=3.335 pd=23.58 ps=23.58 $ 11.5/2, 4.3 uA at tt
XMNR nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=6 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ 5.3/6, sinks at 4.5 times its current

* n-cascode bias, a wide lvt diode in weak inversion over a dense long regular diode, all saturated
* The folding nodes sit at the regular diode's drain, 0.20 V at ss and 0.28 V at ff.
XMPR2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1, an eighth of a unit
XMNCB vcn vcn vcnlow vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.5 lvt, weak inversion so the regular diode below stays saturated
XMNCL vcnlow vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/4, Vov near 0.1 V above the sinks'

* p-cascode bias, an output replica diode over a weak-inversion diode
* The replica makes the top mirror's drain follow the output device's source-gate voltage,
* so the output-side cascode keeps its margin at ff, 85 C, where that voltage is smallest.
XMPCL vcphigh vcphigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.64 l=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64/1 at 0.26 uA, a third of the output's density at tt
XMPCB vcp vcp vcphigh vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 at a third of the cascodes' current density, sets the output-side cascode's drop
XMNR2 vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/6, 0.26 uA at tt

* class-AB n-side bias, replica branch in series with the control device's twin
* This side sets the quiescent current, with XMNAB carrying most of the folded branch and XMPAB 0.1 to 0.4 uA.
* An even split would need several microamps more at ff, 85 C, past the supply budget.
XMPR3 vabn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 11/2, 4.1 uA at tt, long for matching
XMNAD vabn vabn abn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMNAB
XMNOD abn abn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 0.175 of the output NMOS, for a quiescent current that holds the output pole over mismatch

* class-AB p-side bias, replica branch in series with the control device's twin
XMPOD abp abp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.2 of the output PMOS, above 3 um so it shares the drawn halves' model bin
XMPAD vabp vabp abp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twin of XMPAB
XMNR3 vabp nbias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=6 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.2/6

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
