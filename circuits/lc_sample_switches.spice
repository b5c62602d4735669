* sample-and-hold switches and sampling capacitor
.subckt lc_sample_switches in line follow inn drive vref topref vtrim sample flip ibias top vdd vss

* Let the amplifier follow vref until the hold and vtrim in the hold.
* The charge sampled on its inverting-input side then never depends on the code present while sampling.
XMSREF follow holdb vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTRIM follow hold vtrim vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sampling capacitor, 0.5 pF, bottom plate on the held output, joined to the line through the isolation resistor
XCS top out sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* buffer the phases
XMPSB sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSB sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPSF sampled sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSF sampled sampleb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPFB flipb flip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFB flipb flip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay the sample phase with long devices
* A stage takes about 1 ns on its own, and 4.5 ns at tt or 7 ns at slow with the drawn wiring.
XMPD1 delay1 sampled vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND1 delay1 sampled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD3 delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD4 delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND4 delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mark the sample as taken from tracking until the hold starts, so the top plate is tied to vref
* only while the sample-and-hold neither samples nor holds, for any skew between sample and flip.
* Clearing the line after a bright hold would otherwise pull the floating top plate below ground.
* sample taken, set by the track phase and cleared by the hold phase
XMPA1 stacka track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA2 takenb taken stacka vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA1 takenb track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNA2 takenb taken vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB1 stackb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 taken takenb stackb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 taken hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB2 taken takenb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The top-plate phase falls first when tracking ends and rises one stage after sampling starts.
* Between reads it rises again once the hold has ended.
* top-plate phase, OR of tracking and the tie, from sample inverted, the first delay, taken and hold
* Widen the series pull-down, so the switch opens as fast as from one device.
XMPT1 stackt sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2 toptrack delay1 stackt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3 stacku taken vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT4 toptrack hold stacku vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 toptrack sampleb stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 toptrack delay1 stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT3 stackn taken vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT4 stackn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track phase, the delayed sample and its complement
XMPTR trackb delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNTR trackb delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPTRB track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNTRB track trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park the amplifier whenever it does not hold, so it never idles open-loop at a rail between reads.
* park phase, NAND of the buffered flip and the third sample delay
* It opens one delay stage before the hold phase closes, and closes one gate after the hold phase opens.
XMPFD flipd flipb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFD flipd flipb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPK1 park flipd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK2 park delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK1 park flipd stackk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK2 stackk delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKB parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNKB parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clear phase, NAND of park and sample inverted, then NOR with the last sample delay
* Keep the clear open until the last delay has fallen. Park stays high for three stages after sampling
* ends, and a clear in that window pulls the line and the bottom plate toward vref just before the hold.
XMPC1 clearb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 clearb sampleb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC1 clearb park stackc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC2 stackc sampleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCB stackd clearb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCD clear delay4 stackd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCB clear clearb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNCD clear delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold phase, NOR of flip inverted and the last sample delay
XMPH1 stackh flipb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH2 hold delay4 stackh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH1 hold flipb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNH2 hold delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPHB holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNHB holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Time the strong hold switch from a copy of the amplifier's bias charging 200 fF, so the delay follows the amplifier's slew time across corners.
* The drawn ramp node carries about 60 fF more, and the switch closes about 190 ns into the hold at tt and 270 ns at slow.
* ramp source, a quarter of the bias diode
XMPRAMP ramp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp reset while not holding
XMNRAMP ramp holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCRAMP ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ramp threshold, then restore the polarity
XMPL1 late1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL1 late1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL2 late late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL2 late late1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* strong hold phase, AND of hold and its late copy so it still opens at once
XMPS1 strongb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS2 strongb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS1 strongb hold stacks vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS2 stacks late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPST strong strongb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNST strong strongb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plate to vref while tracking and between reads, small since its charge is a fixed offset that the trim removes
* Its vref side is a port of its own, so the noise estimate can probe the switch's charge.
XMSTOP top toptrack topref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* park the amplifier in unity gain on its own node, a gate that passes any level the idle output reached
XMSPARKN drive park inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSPARKP drive parkb inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keep the input switch narrow, a few kohm into 2.5 pF, so the line draws its charge from the charge amplifier over about 10 ns.
* A wide switch dips the charge amplifier output by 0.3 V at the start of sampling, and its loop needs over 400 ns to recover to 1 mV.
* Use lvt devices: with regular ones a signal near 0.9 V finds neither side on at ss, -20 C, 1.62 V.
XMSINN in track line vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINP in trackb line vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clear the line to vref whenever it neither samples nor holds.
* Every read then starts sampling from one level, so the charge amplifier's recovery from the line's kick
* never depends on the previous read or on the line's level at power-up.
* An nfet suffices, because its source is the vref side; minimum size keeps the kick into vref short.
XMSCLR line clear vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* flip the capacitor around the amplifier, summing-node switch as small as the top-plate switch
XMSFTOP top hold inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Join the amplifier to the bottom plate through a weak switch first, so the loop can follow while the amplifier slews its compensation capacitance to the line level.
* A strong switch at once drags the line toward the parked level and the top plate 0.4 V below ground.
* lvt, so it passes every level at the slow corner
XMSWN drive hold out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWP drive holdb out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Make the strong hold switch lvt and wide, because it sits inside the hold loop.
* Regular devices leave a dead band near 0.9 V at ss, -20 C, 1.62 V, a pole that took the loop to 14 degrees.
XMSFN drive strong out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSFP drive strongb out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Isolate the line from the hold loop with about 10 kohm between the held output on Cs's bottom plate and the line.
* The loop then feeds back from the bottom plate, and the line's 2 pF adds a zero near the crossing
* instead of a load on the output stage, whose pole falls with its quiescent current under mismatch at slow.
* No current flows at DC, so the held level is unchanged, and the line follows with a time constant near 25 ns.
XRISO out line vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 9.9 kohm at tt, 8.2 to 10.9 kohm over corners

.ends
