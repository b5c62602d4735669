Design failures
===============

Each failure met while designing the channel, with its cause and its fix. Figures are
from the schematic, from the bench named, at the typical corner unless another is
named.

Channel and timing
------------------

Row switch injection not settled when sampling ended
   ``cal`` left -2.6 mV of dark offset. The bench's row switch (W = 2 um) dropped about
   5 mV of charge injection onto the column when it opened, one cycle before sampling
   ended, and the charge amplifier was still settling from it when the sample was taken.
   The search re-samples the held output long after the switch opened, so it trimmed a
   settled level that no normal read sees. Fixed by a pixel row switch of minimum width,
   as an imager's pixel has, and by opening the row switch two cycles before sampling
   ends in every read.

Sample-and-hold amplifier with no time to park
   With ``flip`` held high until the next sample, the sample-and-hold's amplifier had only
   the sampling window to return from the previous output to the trim level, and missed
   its settling at slow. ``flip`` now falls at the end of cycle 23 and the amplifier parks
   in unity gain in cycles 0 to 7.

Charge amplifier still settling from the reset switch
   In ``cal`` at fast the charge amplifier was still 1.1 to 1.4 mV short of its final level
   when a normal read sampled it, because the reset switch's injection settles slowly
   with the pixel attached, while each search step re-sampled the settled level. The read
   now gives the amplifier two more cycles (``row_enable`` 2 to 11, ``sample`` 10 to 13,
   ``flip`` 14 to 23), and the calibration's dark read is two cycles longer, 86 cycles in
   all. A 6 um reset switch for more flush margin was tried and dropped: its larger
   injection raised the untrimmed offset at fast from 15 to 24 mV and the residual to
   -1.8 mV.

Sample-and-hold input switch dead at slow
   At ss, -20 C, 1.62 V a regular-threshold transmission gate leaves a signal near 0.9 V
   with neither device on, so the output line did not follow ``ca_out`` while sampling
   and ``swing`` read 0.16 V. The switch is now lvt (nfet 1/0.15, pfet 4/0.35).

Input switch width against dark offset
   The lvt input switch at nfet 1/0.15 and pfet 4/0.35 kicks the charge amplifier harder
   when sampling starts, and leaves the dark residual about 1.6 mV low at tt. Narrower
   switches (0.5 and 1 um, then 0.7 and 2 um) brought the residual at tt to -0.34 mV but
   lost the swing at slow (0.55 V) because the line no longer reached ``ca_out``. The wide
   switch is kept, and the dark-offset row is open.

Sample-and-hold ringing after the flip at slow
   At slow the flip pulled the line down by up to 0.25 V and the amplifier, at 1.4 uA of
   bias, rang for most of the hold, so mid-scale reads were 2% off. Its bias is now 4 uA,
   the same as the charge amplifier's, for about 30 uA more at tt.

Trapezoidal ringing in the start-up and frame benches
   With the step at its maximum, trapezoidal integration rang point to point on the bias
   load currents by up to 4%, and ``startup`` charged the ringing as a start-up time of
   40 us. The frame bench stalled with a time step too small on the row switch while the
   overexposed pixel was read at ff, 85 C. Both benches use gear integration.

Dark current read as slow settling
   At 85 C the dark pixel's leakage ramps ``ca_out`` by about 0.2 mV/us while the row switch
   is closed, so ``settle`` measured the charge amplifier at 2.7 us against a fixed final
   level. The band now follows the drift of the equally stretched dark read.

Comparator expressions read as redirections
   ngspice took ``>`` in a ``let`` line of the ``cal`` bench for an output redirection and
   voided the run. Comparisons in control lines use ``gt`` and ``lt``.

Reset level of the charge amplifier measured at the wrong node
   ``noise`` first took the charge amplifier's reset level at its output, where the
   output stage's wide-band noise on a few femtofarads gave 710 uV rms. The level that
   is frozen is the one on the column and the amplifier's input, so the estimate now
   integrates the noise at the column.

Line kick that depended on the previous read
   With the row switch open before sampling, the calibration's dark read still sampled
   ``ca_out`` 1.2 mV above a normal dark read at tt. Its output line powered up near
   1.7 V, and the charge amplifier had not recovered from pulling the line down to the
   dark level when sampling ended, while a normal dark read found the line near the dark
   level already. Sampling for 800 ns instead of 400 ns recovered it but took the
   sample-and-hold's settling to 1140 ns. The sample-and-hold now clears the line to
   ``vref`` whenever it neither samples nor holds, so every read starts sampling from one
   line level, and sampling stays at 400 ns.

First dark read after calibration moved by the comparator
   With the line cleared the residual at tt stayed at -1.35 mV, while later dark reads of
   the same pixel came within 0.4 mV. The preamplifier switched off its bias diode's
   supply when ``comparator_enable`` fell, so the shared bias block's cascode and mirror
   gates were kicked at the start of the dark reference read and the charge amplifier's
   and the DAC's currents drifted through it. The preamplifier now keeps its 2 uA diode
   on and switches only its stages, and the residual at tt is -0.13 mV.

Search after re-sampling withdrawn
   The first landing sampled ``ca_out`` again for every trial code. The search now runs in
   the stretched hold of one dark read timed exactly as a normal read and changes only
   the code, and the sample-and-hold's amplifier follows ``vref`` while sampling and
   ``vtrim`` only in the hold, so the sampled charge never depends on the code.

Overload recovery with a short flush
   After the read at 2.2 times full scale the charge amplifier sat at its upper rail, and
   when the flush closed the wide reset its OTA took about three cycles to slew the
   column, the pixel and Cf back, then overshot to the lower rail. With three cycles of
   wide reset in the flush the column was still 0.13 V above ``vref`` when the wide
   switch opened, the weak path could not return it, and the next dark read was 22 mV
   high in ``frame`` at tt. The wide reset now stays closed for six cycles of the flush
   and a read takes 38 cycles. In a scratch bench of the charge amplifier and the
   sample-and-hold, the dark read after the overexposed one came within 0.05 mV of the
   dark read before it at tt, slow and fast (schematic OTA).

Frame past its time-out with the OTA extracted
   With both OTAs extracted, ``frame`` at tt ran past its 20-minute time-out. The clock
   now starts ten cycles before ``reset_n`` is let go, since the logic sits in reset
   until then, and ``frame`` and ``cal`` take steps of at most 10 ns. One ``cal`` run at tt
   fell from 3 min 47 s to 2 min 33 s with the same residual to 0.1 uV.

CI past 30 minutes
   CI took 30 min 8 s on 8 cores for commit ed79b6d, and ``cal``, 33 runs of about 2 to
   4 minutes each, was the largest part of it. For commit 7d7cea5 it took 12 min 28 s,
   with ``cal`` runs of 62 to 97 s and ``frame`` runs of 425 to 458 s (from the run
   folders' file times). Between the two, the DAC bench came to sweep its codes (below)
   and the comparator's bisection to take 12 steps instead of 14, still under 1 uV; what
   else of the difference came from the machine's load was not measured.
   Taking ``clock`` and ``reset_n`` straight into the logic's input bridge, without the
   two kit buffers that fed only the logic, halved ``cal``'s Newton iterations (18462
   against 37334) and its time at tt (65 s against 113 s on an idle core, timed with
   ``time``), and was dropped. In the sign-off run of commit 0e6a829 without the
   buffers, ``frame`` read the same 165 fC 2.3 mV apart in two reads, the charge
   amplifier's output differing from the first cycle of the transfer, for main 0.52% at
   tt against 0.020% with the buffers on the same design, and dark_offset_mean at slow
   read 0.39 mV against 0.13 mV with the buffers (``cal``, ``signoff sim`` at slow, ten
   seeds). The circuit is the same in both, so the difference is the simulator's. With a
   maximum step of 2 ns instead of 10, ``frame`` at tt gave main 0.028% without the
   buffers, the two reads of 165 fC 0.05 mV apart, and 0.046% with them (scratch copies
   of the sign-off decks of commits 0e6a829 and 7d7cea5): the error without the buffers
   came from the long steps, and the figures with them hold to a few hundredths of a
   percent of full scale. Three simulator settings were tried on ``cal`` and dropped:
   ``bypass=1`` was 20% faster but moved the same residual to -1.93 mV, the loop benches
   without gmin stepping converged to other operating points, and ``trtol``,
   ``method=gear`` and a tighter ``tmax`` gave no gain. The extracted OTAs, 88 devices
   against 40 in the schematic, cost about a fifth of a ``cal`` run and stay.

lvt pfet shorter than 0.35 um
   The lvt hold switch was first drawn 20/0.15, and ngspice stopped with "could not find
   a valid modelname", because the kit's pfet_01v8_lvt has no model below L = 0.35 um.
   The pfet is 20/0.35.

Margins and the drawn signal path
---------------------------------

Settling with 2 ns of margin
   ``settle`` at slow took 997.9 ns against the 1000 ns that a read opens the row for.
   The charge amplifier settled as one pole of 146 ns, its read loop crossing near
   1.1 MHz, so the loop and not slewing set it. Fixed by 14 bias units for the charge
   amplifier instead of 8, 0.8 pF Miller capacitors instead of 0.65 pF, 17 kohm zero
   resistors instead of 27 kohm and a class-AB quiescent current about 1.4 times larger,
   with 14 units for the sample-and-hold. ``settle`` at slow then gave 667 ns for the
   charge amplifier and 752 ns for the sample-and-hold with 11 units (``signoff sim``,
   schematic leaves, both OTAs extracted), and with both leaves drawn and extracted and
   14 units 719 and 743 ns, at most 798 ns over ten seeds (``signoff sim`` at commit
   7c48eaa).

Reset loop margin lost to more bias
   The first attempt gave the charge amplifier 11 units with the compensation unchanged.
   Settling at slow fell to 780 ns, but the reset loop's crossing rose from about 25 to
   38 MHz at fast and its margin fell from 64 to 51.7 degrees (48.9 over seeds), because
   the pole of each zero resistor and its output gate's capacitance then lay near the
   crossing. A shorter resistor moved that pole up but also the zero above the flush
   loop's crossing at slow, where one seed fell to 60.7 degrees with a 15 kohm
   resistor. The larger Miller capacitors and quiescent current hold both.

Scratch reruns without the sign-off's compatibility mode
   A copy of a sign-off run deck rerun by hand gave 78.5 degrees where the sign-off run
   gave 66.9, because ngspice was started without ``ngbehavior=hsa``, which the sign-off
   runs use. Every scratch rerun now has a ``.spiceinit`` that sets it.

Saturation margin of the top mirror and its cascode
   The smallest saturation margin of the charge amplifier's OTA at mid-scale over ten
   seeds is held to 50 mV. At fast the top mirror (16/2) and its cascode share the output
   PMOS's source-gate voltage, about 0.45 V, against saturation voltages of about 0.23
   and 0.1 V, and mismatch moves the split by tens of millivolts. Three attempts were
   recorded at fast, each on the seeds that missed. A top mirror of 32/2 lowered its own
   saturation voltage but took the cascode to -20 mV at sample 6. A cascode bias diode of
   2/0.5 instead of 4/0.5 raised the mirror's drain-source voltage and left the cascode
   at 28.9 mV at sample 6. A replica diode of 0.42/1 instead of 0.64/1 left 2.3 mV at
   sample 6. The row stays unmet, with its figure in ``signoff/pending``.

Operating-point table broken by model warnings
   ``loop_ca`` printed its operating point with ``show`` into the log, where the model
   checks' warnings on the error stream could fall between a row's values. The table
   now goes to a file of its own, ``operating_point.txt``, which the saturation script
   reads.

Follower loads slowed the start-up bench
   With both OTAs as unity-gain followers on the bias outputs, one ``startup`` run with
   the 1 ms ramp took 522 s against about 2 s without them. Each OTA is now represented
   by its bias input: the diode, every gate on ``ibias`` with its drain on vss, and the
   decoupling capacitor. Start-up at slow with the 1 us ramp is 6.25 us against 4.84 us
   with the single stand-in diodes.

Settling bench's 2 ns step
   At a 2 ns maximum step ``settle`` at tt gave settled_read 0.048%, and 0.0013% at 1 ns
   and 0.0026% at 0.5 ns, with settle_ns within 2 ns of each other. The normal and the
   stretched reads differed by the steps alone. The deck now takes steps of at most 1 ns,
   which costs about a third more time.

Widening the reset switch for the reset loop
   The reset loop at fast kept 63.8 to 64.0 degrees for reset switches of 2 to 16 um and
   64.5 degrees with an ideal 1 ohm short, so the switch's resistance is not the pole
   that sets it. The switch stays 4 um and the loop was mended in the OTA (above).

Clear phase pulling the line before every hold
   The line's clear phase was park AND NOT sample, and park stays high for three delay
   stages after sampling ends, so the clear switch pulled the line and Cs's bottom plate
   135 mV toward vref just before every hold at tt (a 1 V read) and took the floating top
   plate to about 0.15 V. The clear phase now also waits for the last sample delay to
   fall.

Top plate floating between reads
   Between reads both top-plate switches were open, and clearing the line after a bright
   hold took Cs's top plate to -0.60 V in ``frame`` at tt, where its nfet junctions
   conduct. A latch set by the track phase and cleared by the hold phase now keeps the
   top-plate switch closed whenever the sample-and-hold neither samples nor holds, so the
   tie can never close between the end of sampling and the end of the hold. The top
   plate's lowest level in ``frame`` at tt is -0.049 V (``signoff sim`` at commit
   6595ede, all drawn cells extracted).

Phase logic slowed by its drawn wiring
   The drawn leaf of the sample-and-hold's switches puts 40 to 70 fF on each logic net,
   against the 2 to 5 fF that the schematic estimated, so a delay stage went from about
   1 ns to 4.5 ns at tt and 7 ns at slow. The hold now starts 29 ns after ``flip`` at slow
   instead of 4 ns, and the sample-and-hold's settling at slow went from 762 to 856 ns
   with the leaf extracted (8 bias units, before the bias change above). Open: a compact
   logic layout with shared channels would recover it.

Line coupled to the charge amplifier's output
   The drawn input switch's parallel straps put 8.4 fF between ``in`` and ``line``. When
   ``ca_out`` steps at the end of the flush, the held output moves about 0.1 mV at tt and
   0.15 mV at slow and recovers within about 100 ns, and the model's line-settling figure
   rose, with model_agreement at tt from 0.09% to 0.22% (``signoff sim``, schematic
   against extracted leaf). Open.

Device names lost in extraction
   ``loop_sh`` read the strong hold switch's resistance from its device, whose name does
   not survive extraction. It now reads a replica of the switch biased at the amplifier's
   output level, whose sizes must follow the leaf's.

Bias block missing from a leaf's own configuration
   ``loop_sh`` stopped at an unknown ``lc_bias`` in the sample-and-hold leaf's own
   configuration, and listing ``lc_bias`` there with no layout fails its row. The deck
   includes ``lc_bias`` itself, as ``loop_ca`` does.

MIM counted again by the extraction
   Magic extracts about 14 fF from ``column`` to ``out`` beside Cf's 300 fF device, the
   met4 over met3 area and edge of the plate, and 32 fF across each Miller capacitor of
   the OTA. The extracted charge amplifier's gain is about 4.5% lower than the
   schematic's, and the 1 V read of ``settle`` reads 0.93 V. Left as extracted, because
   the sign-off simulates the extraction.

OTA, charge amplifier and sample-and-hold
-----------------------------------------

Open-loop gain lost at fast
   54 to 69 dB at fast, because the p-cascode was in triode with only 0.32 V of gate drive
   on the lvt output PMOS at ff, 85 C. Fixed by a longer, narrower output PMOS, a wider
   top mirror and a retuned p-cascode bias.

Input offset too large
   Sigma 2.56 mV with a 4 x 15/0.5 input pair and 12/4 folding sinks. The pair became
   4 x 25/1 a side, the sinks 16/6 and the top mirror 24/2, for 1.18 mV sigma.

Flush loop margin
   57.5 degrees with 0.75 pF of compensation a side. Raised to 0.88 pF a side with a tail
   five times the bias diode, a 4 um reset switch and 1.25 times the output current.

Charge amplifier not settled at slow
   0.92% read error in ``settle`` with 1 pF of compensation a side; 0.88 pF a side and the
   larger tail bring it to 0.08%.

Top plate driven below ground at the flip
   The top plate fell to -0.37 V because the amplifier's low high-frequency output
   impedance, with the compensation behind it, pulled the line down. The flip now closes
   a weak switch first and a strong one after a ramp on 200 fF from a copy of the bias,
   so the delay follows the amplifier's slew time. An inverter chain for that delay
   varied from 150 to 500 ns over the corners.

Amplifier idling open-loop between reads
   The sample-and-hold amplifier sat at a rail between reads, and its nfet-only park
   switch stalled at 0.86 V. It now parks whenever ``flip`` is low, through a
   transmission gate.

Top-plate and track phases rising together
   Both rose at the start of sampling. The top-plate phase is now the NOR of the inverted
   sample and its first delay.

Wide input switch disturbing the charge amplifier
   A wide input switch dipped the charge amplifier's output by 0.3 V at the start of
   sampling and left 0.41% read error. A narrow switch (0.5/1) leaves about 0.07%.

Half-size reset dummies
   Half-size dummies on the reset switch overshot and moved the output by -10.9 mV.
   Minimum-size dummies leave -1.3 to -2.6 mV, which the calibration trims.

Bias-node noise of the OTA
   The cascode and class-AB bias nodes were undecoupled diode stacks at about 1 uA, with
   about 30 nV/rtHz up to 100 MHz, and gave a reset level of 690 uV at the column.
   About 1 pF of MIM on each bias node brings it to about 300 uV. The plateau that remains
   from 10 to 100 MHz comes from the weak-inversion cascodes in series with the cascode
   compensation; a design with about 10 uA in the cascodes met the noise at tt and slow
   but lost 5 to 10 degrees of loop margin at slow and fast, and was not kept.

OTA current at fast
   61.8 uA at fast against the 60 uA budget. Class-AB replicas 25% wider lower the
   quiescent output current to 59.2 uA.

Pixel leakage in the loop bench
   The full-scale read of ``loop_ca`` railed at ff, 85 C, from pixel leakage through its
   1 Gohm DC hold path. The path is now 100 Mohm.

Hold-loop dead band near mid-supply
   The strong and weak hold switches were regular-threshold gates, about 98 kohm near
   0.9 V at ss, -20 C, 1.62 V, which put a pole inside the hold loop and took it to 14
   degrees. They are now lvt (strong nfet 10/0.15 and pfet 20/0.35), at most 972 ohm
   over 0.3 to 1.4 V at slow, and ``loop_sh`` steps the hold level by 0.1 V.

Cascode compensation sets the noise plateau
   With the Miller capacitors on the cascode sources, the output followed those nodes,
   so the n-cascode's gate noise (about 11 nV/rtHz at 3 uA) reached the output up to the
   local loop's bandwidth, 45% of the unity-gain output noise (401 uV integrated at tt,
   scratch ``.noise`` deck). The capacitors now go to the output gates through about 27
   kohm of res_high_po, for 234 uV.

Plain Miller capacitors on the output gates
   With the capacitors on the gates and 2 to 5 um of res_high_po in series, the flush loop
   fell to 45.6 degrees and the reset loop to 50 at tt. 31 um places the zero near the
   crossing, for 64.6 to 71 degrees; 46 um helps slow but leaves 49 degrees in reset at
   fast.

OTA current at fast, again
   The bias runs 13% high at ff, 85 C and the OTA drew 70.7 uA. Four tail units instead of
   five, smaller bias branches and less quiescent output current give 53 uA.

Output-side p-cascode without room
   At ff, 85 C the p-cascode and the top mirror share the output PMOS's source-gate
   voltage, about 0.37 V, and a fixed self-cascode bias left the output-side cascode
   21 mV from its saturation voltage and the other in triode. A diode-connected output
   replica now biases the cascodes and the top mirror is 16/2, for 56 mV at nominal.
   Over ten fast seeds the margin falls to 19 to 36 mV on the top mirror, so the
   saturation target is met at nominal only.

Wider sinks add read noise
   Folding sinks widened to 24/6 for headroom run at gm/ID about 10 at ff and give 43%
   of the charge amplifier's read-state noise. Narrower sinks raised the current to
   58 uA. The sinks, the zero resistors and the read bandwidth are left to be traded
   together.

Quiescent current collapsing over mismatch
   With the OTA drawn and extracted, ``loop_ca`` fell from 60.9 degrees at nominal to
   39.1 degrees in the flush and 43.6 in reset at slow on one seed, and to 54.9 at fast,
   because the output stage's quiescent current, set by small short devices, dropped to
   about 2.3 uA at that seed. Shifting each device's threshold by one sigma showed the
   sink reference (4/1) as the largest term, whose error the folded branch triples, then
   the n-side replica source and the floating nfet pair. The sink reference is now 11.5/2,
   the n-side replica source 11/2, the floating pair and its twins 12/0.5 and 4/0.5, the
   output replicas a quarter of the output devices, and the Miller capacitors 0.65 pF.
   The worst seed now gives 66.4 degrees at slow and 61.9 at fast (extracted).

Long floating devices cost the reset loop
   The floating pair drawn 24/1 and 8/2 for matching took the reset loop at fast from
   70.4 to 57.7 degrees (schematic), because those devices carry the signal between the
   output gates. They stay at L = 0.5, and so does the output NMOS, which at 10/1 gave
   60.7 degrees against 68.4.

Floating pair left unbalanced
   The floating pfet carries 0.1 to 0.4 uA against about 3 uA in the floating nfet. The
   replica currents rise about 2.1 times from slow to fast against 1.4 to 1.75 times for
   the folded branch, and every balanced trial drew 60 to 62 uA at fast. The n side sets
   the quiescent current, which stays 4.6 to 12.3 uA from slow to fast.

Settling left with little margin
   The longer sink reference and the 0.65 pF capacitors slowed the charge amplifier at
   slow from 896 to 998 ns (``settle``, extracted); 0.62 pF gained 44 ns but left 59.9
   degrees at one fast seed. The settling row is met by 2 ns at slow.

Hold loop loaded by the line
   At slow sample 10 the OTA's output stage ran at 2.9 uA against 4.8 uA at nominal, and
   with the line's 2 pF on its output the hold loop fell to 57.3 degrees (``loop_sh``,
   extracted); the crossing of slow transistors with low res and cap gave 59.8 at 0.9 V.
   About 10 kohm of res_high_po now joins Cs's bottom plate to the line, and the loop
   closes on the bottom plate, so the line adds a zero near the crossing instead of a load.
   Slow sample 10 gives 73.9 degrees and the crossing 81.8 (``loop_sh``, scratch sweep from
   5.7 to 14 kohm gave 67.2 to 76.7 at slow sample 10). The sample-and-hold's settling at
   slow rose from 723 to 775 ns and the noise at tt fell from 600 to 569 uV.

Bottom-plate net renamed under the noise estimate
   The noise estimate finds Cs by its net ``out`` in the sample-and-hold. A first version
   of the isolation resistor put the bottom plate on a new net, and the estimate, called on
   that netlist, stopped with no capacitor found. The bottom plate keeps the name ``out``
   and the port to the line is ``line``.

Noise estimate
--------------

Voltage at one node taken as the frozen level
   The first estimate took each reset level as one node's voltage noise, counted only
   sqrt(kT Cpd)/Cf for the pixel and solved the read and hold states with no DC path
   across Cf or Cs, so those nodes sat at a rail. Corrected, the first landing gave
   about 1.0, 1.4 and 1.8 mV at slow, tt and fast against the printed 0.88, 1.20 and
   1.62. The estimate now integrates the charge through each opening switch over all
   frequencies, takes the pixel terms from the pixel node in the state that the row
   switch freezes, and adds a noiseless path across Cf and Cs in the read and hold
   states.

Output line's kT/C above 1 GHz
   The output line's RC sections carry their own kT/C above 1 GHz, and a band ending at
   10 GHz left 4% of the hold term uncovered. The estimate integrates to 1 THz and
   refuses a spectrum with more than 2% in its first or last decade.

Pixel leakage shot noise
   With the row open, the operating point drove the pixel's 85 C leakage through the
   off row switch, whose shot noise grows without bound as charge toward DC (91% of the
   column charge fell in the first decade at fast). The pixel is held at ``vref`` through
   a noiseless 1 Mohm path, used only in the estimate, while its row is open.

Kit switch noise reads low
   The kit nfet's thermal noise as a closed switch reads about 13% low in power in
   ``.noise`` (59.7 aC against 64.4 aC in the known-answer test). Switch-dominated terms
   read slightly low, and the known-answer test keeps a resistor in series with the
   switch.

Layout of the OTA
-----------------

Dummies not dropped by LVS
   A MOS is dropped as a dummy only when its gate, drain and source are one net. Dummies
   with the gate on a rail and the diffusion on a signal net stayed in the layout (10
   nfet groups against 8 in the schematic). Each dummy now takes its neighbour's
   diffusion net on all three terminals.

Latch-up rule LU.2
   n-channel rows about 46 um wide with taps only at their ends left n-diffusion more
   than 15 um from a p-tap in Magic's full rules. A tap strip above every row joins the
   end taps.

Area of a separate capacitor bank
   With the MIMs beside the rows the cell was 15,148 um2. The MIMs now sit over the rows
   and spines, and the input pair and the mirror are one row each. The bank later moved off the rows
   again for matching (below).

Coupling between the folding nodes
   Alphabetically adjacent spines gave 18.9 fF from one folding node to the other in the
   extracted netlist. A hand-written spine order puts a rail or a decoupled bias between
   moving nets, for 9.2 fF.

Folding-node wiring took the phase margin
   The first placement put the input pair on the top row with the folding spines at the
   far left, about 77 fF on each folding node, and the extracted ``loop_ca`` fell to 58.6
   degrees in reset at fast and 59.1 in the flush at slow. The input pair now sits
   directly under the sinks and cascodes, the folding spines next to the rows with the
   sink bias between them, and the Miller resistors left of the spines, for 52 fF.

Netlist comments read as nodes
   The layout script reads the OTA's connections from its netlist, and took the words of
   a ``$`` comment as nodes and the last one as the model. It now drops everything after
   ``$``.

Model bins follow the finger width
   Splitting the OTA's bias diode and tail into 4 um fingers moved them into another model
   bin (the kit's edges are at 1, 3, 5 and 7 um) from the other mirrors on ``ibias``, and
   the sample-and-hold's settling at slow went from 775 to 958 ns. Matched devices keep
   the schematic's finger width, and the class-AB p-side replica is 3.2 um, above 3 um, so
   it shares the bin of the output PMOS's 4 um fingers.

Capacitor bank over the matched rows
   With the MIMs over the rows, the bank's edge covered 0.87 of inn's gate area against
   0.74 of inp's, and the folding sinks 0.58 against 0.41. The bank now sits left of the
   rows, over the spines and resistors, and the script stops when a matched group's sides
   differ in centroid or in coverage by met3, met4 and MIM. The cell grew from 7346 to
   11073 um2.

Unequal input straps
   Each inp strap crossed the inn and tail tracks and each inn strap crossed nothing, for
   1.61 fF from inp to nbias against 0.09 fF, and gatep ran beside foldn in one channel
   for 3.60 fF. The input tracks now sit between two vdd shields, every strap reaches the
   farther input track, and a decoupled bias lies between the output gates and the folding
   nodes, for 0.086 against 0.080 fF and 0.11 fF.

n-cascodes split once settling had margin
   XMNC1 and XMNC2 were first one 4 um finger each, side by side, because 2 um fingers
   about one axis cost the charge amplifier 2 ns of settling at slow when it had none to
   spare. Once the bias change had given settling its margin they were split: settling at
   slow moved from 719 to 720 ns, and the worst seed of the loop at fast from 75.3 to 73.0
   degrees (``signoff sim``).

Matching check that caught the LVS fault first
   A coverage check over the input straps stopped the script on the planted fault's seven
   against nine straps, so the fault never reached LVS. The check now compares the input
   tracks, and LVS catches the fault.

Gate contacts on minimum gates
   A poly contact placed straight on a 0.15 um gate left too little poly around it in
   Magic's rules (licon.1 and licon.8, 28 places in the feedback leaf). Each gate contact
   now sits on a 0.27 by 0.33 um poly pad.

Nitride poly cut short of the outer gate contacts
   The npc strip under a row's gate contacts reached 0.1 um past the outer gates' poly,
   which on a 0.15 um gate left 0.09 um of npc beyond the contact: licon.15 of the kit's
   KLayout deck, with its front-end rules on, in 6 places in the feedback leaf and 9 in
   the sample-and-hold leaf. The strip now reaches 0.1 um past the outer contacts too.

Comparator
----------

Kickback onto floating storage nodes
   With the offset-storage capacitors driving the StrongARM latch directly, kickback
   pumped the floating nodes by 44 mV in three strobes and decided the result. A last
   preamplifier stage with a DC path now drives the latch.

Latch input pair too large
   W = 8, L = 0.5 latch inputs kicked the preamplifier outputs by more than 100 mV. A
   smaller pair and 41 fF on the outputs fixed it.

Stored level lost to simulator tolerances
   With ngspice's default tolerances the stored level was off by about 0.25 mV and the
   latch decided on numerical error. The comparator bench sets reltol = 1e-5,
   vntol = 1e-8 and abstol = 1e-14.

Metastable set-reset latch in the operating point
   The latch came out of the operating point metastable and drew 17 uA. The bench strobes
   once early.

StrongARM offset
   Driven hard by the preamplifier, the StrongARM's own offset sigma was 19 to 31 mV.
   Large lvt cross-coupled pairs bring it to about 10 mV, and more preamplifier gain
   covers the rest.

Preamplifier gain limited by headroom
   Resistor-loaded stages reached a gain of about 4 each, and the last stage's offset
   left 330 to 570 uV sigma. Current-sink loads with resistive common-mode sensing and a
   fourth stage give 40 uV sigma.

Bias switch leaking when off
   An lvt pass switch at the bias diode's drain leaked 0.4 uA at fast. The diode's source
   was switched instead, and the bias reaches the tails through a transmission gate. The
   source switch was later removed (see the first dark read after calibration).

Gain lost at fast
   Stage gains fell to about 3.5 at fast, for 423 uV at 3 sigma. L = 1 pairs and 750 kohm
   resistors in stages 2 and 3 give 103 uV.

Bias and trim DAC
-----------------

Start-up measurement at the last time point
   ``startup`` measured the final currents at the last point of the run and the measure
   fell outside the interval. The final value is taken 1 us before the end.

Start-up injection that stayed on
   With its pull-up gated from vss, the start-up sense beat its pull-down above 1.7 V, so
   the injection stayed on and the current rose by up to 40%. The pull-up is gated from
   the reference and the pull-down is stronger (4/0.5).

Supply sensitivity of the beta multiplier
   The current moved 4% between 1.4 and 1.7 V, too much for the 2% band of ``startup`` on
   a 1 ms ramp. A cascode on the degenerated side brings it to 0.6% per 100 mV.

Bias mismatch
   About 10% sigma with 4/4 devices. The core and mirrors at L = 8 and the PMOS core at
   8/8 give about 5%.

Slow start-up with small output units
   With 0.25 uA output units the reference gate carried about 10 pF and start-up at slow
   took 40 us. Units of 0.5 uA and a larger injection device give 4 to 6 us.

Start-up released too early
   A pull-up gated from the cascode node let go of the start-up early on a 1 us ramp and
   start-up took 40 us. The pull-up is back on the reference gate, as three devices in
   series.

DAC sink without a cascode
   The 32-unit sink ran 4% weak at vtrim = 0.3 V, so code 32 read a step high. A cascoded
   sink with a matched cascoded reference leaves under 0.4 LSB.

DAC current at fast
   8.8 uA at fast with units of iunit/12. Units of iunit/16 draw 6.9 uA.

DAC range short at one seed
   At slow sample 1 the range above ``vref`` was 20.3 mV against 22 (``dac``, sign-off run
   of commit ed79b6d). Two terms took it: the step, 0.72 mV against 0.83 at nominal,
   because ``iunit`` from the bias runs 13.7% low at that seed, and the DAC's own offset
   at code 32, -1.9 mV, set by the four-unit sink reference. Units of W/L 1/16, an
   eight-unit sink reference and cascodes at L = 1 cut the offset from 0.98 to 0.38 LSB
   sigma at tt over 40 seeds (scratch operating points), but left 21.8 mV at slow sample 1
   with the old resistor. A wider resistor of 17.8 kohm (w = 1.41 um) raises the step by 5%
   and halves its mismatch, for 23.1 mV at slow sample 1 and a nominal step of 0.87 to
   1.26 mV from slow to fast. The step over fast seeds still reaches 1.36 mV, because the
   bias current's spread over corners and seeds is about 1.84 to 1, where 22 mV at slow
   and 1.3 mV at fast allow 1.83.

DAC code sweep as operating points
   A DC sweep or one operating point per code was no faster than the transient, since
   every point fell back to gmin stepping. The ``dac`` bench steps the codes at 0.35 us,
   about five filter time constants, with a 20 ns maximum step, and takes the half cell
   from two operating points: 6.4 s against 27.9 s at tt seed 3 on the same DAC, with
   the same figures to 0.01 mV.

Control logic
-------------

Die too small for the control logic
   On a die of 60 by 60 um the flow stopped in global placement at 103% utilization
   (GPL-0301), in the first run of the flow by hand. The logic synthesizes to 225 cells
   and 2140 um2 on sky130hd, about twice the size that the die was drawn for. The die is
   now 80 by 80 um, and the routed block sits at 54% utilization.

Parameter names compared as vectors in Icarus
   The logic bench first read its copy of the channel model's parameters with a ``case``
   statement on the parameter's name. Icarus 13 compiled it with ``-Wall`` and no warning,
   and at run time printed an operand width mismatch for every line and did not match the
   names as strings, so the bench stopped on its own count of the values it needs. The
   reader now compares names with ``if`` and ``==``, as the model does, and
   ``scripts/logic.py`` also refuses any run that prints a simulator error.

Channel model
-------------

Pixel leakage counted twice
   The model bench first took the charge amplifier's offset from a dark read, whose
   sample already held the pixel's leakage since the end of the last flush, and the
   model then added the leakage again. At fast, where the pixel leaks 0.49 nA at ``vref``,
   the model read 3.4 mV above the transistors in the dark and ``agreement_pct`` came to
   0.34. The offset is now the dark sample less the leakage over the 20 cycles in which
   the model collects it.

Sample read after sampling ended
   The first cut took ``ca_out`` 1 ns after ``sample`` fell, where the opening input and
   top-plate switches already kick it by about 10 mV at 1 V. The sample is now taken at
   the edge of ``sample``, before the kick.

Model bench over its time budget
   One run at tt took 3 min 5 s on a lightly loaded machine. The gain table took 60 s of
   it, because every level ran an operating point and then an ``ac`` analysis that solved
   its own operating point again, each through gmin stepping. The ``ac`` analysis now
   keeps its operating point (``option keepopinfo``) for the level, the table holds six
   levels up to 1.6 V instead of fifteen up to the supply, the whole-channel sweep starts
   from a flush of 11 cycles instead of a whole read, the DAC's codes are one DC sweep,
   and the comparator's bisection takes seven steps, 6.25 uV apart. A run at tt now takes
   2.5 to 3 min.

Integration error in the whole-channel sweep
   The transistor sweep runs at ngspice's default tolerances with a 5 ns maximum step,
   as the swing bench does, and its full-scale read comes out 0.07 to 0.11% of full
   scale above the model. A scratch copy of the read chain at tt with a 1 ns step and
   ``reltol=1e-5`` gave 999.56 mV for 300 fC, against 1000.35 mV from the same copy at
   the sweep's settings and 999.51 mV from the model with its Cf of 300.12 fF. A 2 ns step took the sweep's
   full-scale read at tt from 0.11% above the model to 0.04% below it, for about 25% more
   time. Most of ``agreement_pct`` is therefore the sweep's own integration error, and the
   sweep keeps its 5 ns step.

Sleep and recalibration
-----------------------

Placement of the larger control logic failed
   With the sleep synchronizer, the calibration request and the sum of sixteen codes the
   logic grew to 62 registers, and the flow stopped in detailed placement (DPL-0036) at 86%
   utilization of the 70 um core. The die is now 100 um on a side.

Model's comparator unsettled at the first search step
   The logic bench failed at every corner once it ran on the parameters of the model
   bench. The model's hold settling time was measured over the whole hold, so it caught a
   0.1 mV kick when the flush opens the wide reset at cycle 31, 701 ns after the flip,
   and the first search step strobes 600 ns after the flip. The settling is now measured
   up to cycle 30.9. At slow the 1 V read still settled in 686 ns, while the dark read,
   the only read that the comparator judges, settled in 372 ns, so the model now takes
   the dark read's time for its comparator.

Rounding fault not caught
   The bench's first dither pattern for the sixteen searches, j(j + 5), gave the same sum
   of codes every time, so a recalibration that rounded without the half step gave the
   right setting. The searches' thresholds now follow a hash of the read's number.

Stale outputs in the reset sweep
   The bench's monitor kept the outputs it had seen before a reset and reported reads cut
   short that the logic never started. The monitor is cleared at reset.

Sleep current still falling after a short sleep
   The frame bench first measured 907 nA at tt after 5 us of sleep, falling by about a
   fifth in a microsecond. The bias outputs reach the supply at once, but the n-side bias
   nodes of both OTAs (``nbias``, ``vcn``, ``vabn``) are decoupled with about 1 pF each and
   discharge through their own diodes, so every device gated by them keeps drawing from
   the supply for a long time. Over a longer sleep ``gaten`` drifts from 0.32 V toward
   1.75 V while ``gatep`` sits about 0.15 V below the supply, so the output stage conducts
   on the way: 16.7 nA at 5 ms, a peak near 30 nA around 33 ms at tt, and about 99 nA still
   rising at 100 ms at slow. The sleep current is now taken by its own bench over a 100 ms
   sleep. The fix, a power-down clamp of the output gates in ``lc_ota``, needs a port and
   the drawn OTA's layout, and the row stays in ``signoff/pending``.

Latch metastable at the restart bench's operating point
   Once ``restart`` started from ``power_down`` high without ``uic``, the comparator's hold
   latch among the bias loads settled at mid-supply and drew about 49 uA. A ``.nodeset``
   did not hold it, and an ``.ic`` on the two latch nodes does. The sleep bench sets the
   same latch.

Start-up overshoot sets the wake
   When ``power_down`` falls the start-up device pulls ``pcore`` to about 0.1 V within
   nanoseconds, ``nref`` reaches 0.62 V against 0.50 V, and the outputs peak at about 4.6
   times their current. The excess decays through the beta multiplier's slow mode with a
   time constant of about 1.5 us, so every bias output is within 0.2% only 9.5 to 10.8 us
   after the fall. A start-up device of 0.42/8 cut that to 4.4 to 7.5 us, but raised
   ``startup`` at the 10 us ramp from about 4 to 7.8 us, and was left out.

Mismatch draws reshuffled by new devices
   The power-down devices of ``lc_bias`` come before every other block in the netlist, so
   every later device takes a different mismatch draw at the same seed. Nominal figures
   do not move, but per-seed figures do (``loop_ca`` at tt sample 3 moved its saturation
   margin from 46.3 to 58.8 mV with no change to the OTA).

First read after the wake charged with the pixel's dark current
   ``wake_dark`` read 29.7 mV at fast. The charge amplifier took 36 mV of charge in the
   transfer of the first read after the wake, because the dark pixel had collected its
   leakage, about 0.5 nA at 85 C, over the whole sleep and wake since its last flush. The
   frame bench now measures each read's charge through an ammeter at the pixel and takes
   the pixel's extra dark charge out of that read, and leaves the reads after the wake out
   of the frame's line.

Transient decks not converged at the default tolerance
   The read chain's dark read in the model's parameter stage lay 0.75 mV above the same
   deck at ``reltol=1e-5``, and the ``cal`` deck's residual at slow 0.1 mV from it, with
   code 32 where the converged deck and the model take 33. The model takes its offsets
   from a short dark read at 1e-5, and the model calibration bench's ``cal`` deck solves
   at 1e-5 too, while the rest of the read chain and the charge steps, whose figures do
   not move, stay at the default. The
   ``cal`` bench itself still runs at the default, and its figures near a code's
   threshold carry that error.

Model calibration bench ran without its logic in a clean clone
   The bench wrote the d_cosim model line of the logic with the project's absolute path.
   ngspice lowers the case of a model line, so in a clone under ``/tmp/ciB`` the deck
   looked for ``/tmp/cib/...``, ran the whole channel with no logic, and the code row
   failed with and without the planted fault. The runs in an all-lowercase folder never
   showed it. The compiled logic is now linked into the run folder under a lowercase
   name.

Model's wake loop hung at fast
   The model waited out its wake time in a loop that never ended when ``wake_ns`` held a
   part finer than the 1 ps time precision (9518.368 ns at fast). The loop now stops
   once less than the precision remains, and a model run that hangs fails after a
   time-out.

