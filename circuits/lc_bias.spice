* beta multiplier bias
.subckt lc_bias vdd vss ca sh comparator dac power_down

* core mirror, 8/8 for supply rejection and matching
XPA nref pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference diode, 0.5 uA, large so its offset is small against the 57 mV on the resistor
XNR0 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated side, four units for a ratio of 4
XND0 ndeg nref src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1 ndeg nref src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 ndeg nref src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND3 ndeg nref src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode, holds the degenerated drains near the reference drain
XNDC pcore ncas ndeg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 118 kohm, sets 0.5 uA with the 57 mV between the two sides
XRS src vss vss sky130_fd_pr__res_high_po w=0.69 l=252

* start-up sense, three long devices in series as a weak pull-up
* Keep its gate on nref, so that it draws less once the core runs. On ncas it lets go
* of kick before the core has started on a 1 us ramp.
XPK1 kmid nref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2 kmid2 nref kmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK3 kick nref kmid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down, strong enough at the slowest nref
XNK kick nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up injection, pulls the pmos gate down only while kick is high
XNS pcore kick inject vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series switch, opens the injection in power-down, regular for low leakage and twice XNS's width
XNSS inject power_down_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate, 0.25 uA into two long diodes in series
XPC ncas pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC1 ncas ncas nstack vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC2 nstack ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs, units of 0.5 uA as in the reference diode

* ca, 14 units for settling in 1 us at ss, -20 C, and a cascode at 1 uA/um as on every output
XMCA00 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA01 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA02 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA03 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA04 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA05 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA06 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA07 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA08 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA09 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA10 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA11 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA12 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA13 dca nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCA ca ncas dca vss sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* sh, 14 units, so the flip recovers within the read at ss, -20 C with the 0.8 pF Miller capacitors
XMSH00 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH01 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH02 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH03 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH04 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH05 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH06 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH07 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH08 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH09 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH10 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH11 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH12 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSH13 dsh nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSH sh ncas dsh vss sky130_fd_pr__nfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* comparator, 4 units
XMCO00 dcomparator nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCO01 dcomparator nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCO02 dcomparator nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCO03 dcomparator nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCO comparator ncas dcomparator vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dac, 2 units
XMDA00 ddac nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDA01 ddac nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCDA dac ncas ddac vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* Clamp the core at zero current and open the start-up injection, since an armed start-up
* held against the clamped core would carry about 100 uA. Every switch that is off in normal
* operation is regular and 1 um long, so that its leakage at ff, 85 C moves no bias current.

* complement of power_down, minimum inverter on a static load
XPDN power_down_b power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter, regular for low leakage in sleep
XPDP power_down_b power_down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reference diode to vss, so the core mirrors and every output sink turn off
XOFFNREF nref power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cascode gate to vss, so every cascode turns off
XOFFNCAS ncas power_down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* core pmos gate to vdd, so XPA, XPB and XPC turn off
XOFFPCORE pcore power_down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull every output to vdd as well. The bias diodes they feed (each OTA's diode, the DAC's
* iunit with about 12 pF, the comparator's diode) then turn off at once instead of decaying
* through their own subthreshold current for much of the sleep, and every sleep leaves the
* same state to wake from.
* pulls the OTA's 1 pF of decoupling to within 50 mV of vdd in 0.26 us at slow
XOFFCA ca power_down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pulls the OTA's 1 pF of decoupling to within 50 mV of vdd in 0.26 us at slow
XOFFSH sh power_down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum width, the comparator's diode is small
XOFFCO comparator power_down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pulls the DAC's 12 pF to within 50 mV of vdd in 0.58 us at slow, well inside any sleep
XOFFDA dac power_down_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates, a block of about 60 x 60 um
CWNREF nref vss 10f
CWPCORE pcore vss 3f
CWNCAS ncas vss 4f
CWNDEG ndeg vss 2f
CWSRC src vss 2f
CWNSTACK nstack vss 0.5f
CWKICK kick vss 1f
CWKMID kmid vss 0.5f
CWKMID2 kmid2 vss 0.5f
CWDCA dca vss 3f
CWDSH dsh vss 3f
CWDCOMPARATOR dcomparator vss 2f
CWDDAC ddac vss 1f
CWPOWERDOWN power_down vss 2f
CWPOWERDOWNB power_down_b vss 3f
CWINJECT inject vss 0.5f
.ends
