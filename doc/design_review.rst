Design review
=============

The plan was reviewed before design by readers who had only the requirements and the
plan, each working concrete failing cases through it (R1 to R13, C1 to C4). The first
transistor-level landing was then read netlist by netlist and simulated block by block,
with more seeds and crossings than CI runs (D1 to D6), and the revised plan was given
to one more reader (E1 to E5). Findings met while building the revision are F1 to F8.
The table keeps each finding with its fix and the test or run that covers it. The
reviews of the drawn OTA and of the drawn signal path follow in a table of their own.

Results are from the sign-off run of commit 7d7cea5 in CI (``signoff run`` on
``signoff/lucidcolumn.toml`` and ``signoff/lucidcolumn_ota.toml`` at tt, slow and fast).
Both OTAs are simulated extracted from the drawn layout (capacitance only) and every
other block as its schematic, except where a result says otherwise. Mismatch ranges
are over ten fixed seeds a corner, together with the nominal run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and its result
   * - R1
     - high
     - The calibration's first read after power-up finds the dark pixel leaked toward 0 V, about 210 fC, above full scale. The charge amplifier saturates and leaves the pixel about 15 mV short of vref, which the trim carries as a 68 mV error.
     - The calibration starts with a 12-cycle flush with ``reset`` closed, so the pixel recharges to vref through the amplifier in unity gain and Cf never overloads.
     - ``cal`` starts with the pixel at 0 V: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2). ``frame`` reads a dark pixel after a full-scale one: dark_after_full -0.118 (slow) to 0.0202 mV (fast).
   * - R2
     - high
     - A search that only compares truncates, so the residual spans a whole step times (1 + Cp/Cs), 1.3 to 1.44 mV on one side.
     - A half-step DAC cell turns the truncation into rounding. The half cell is off during the search and on from ``calibration_done`` (finding C1).
     - ``cal``: dark_offset_mean at tt -0.0919 mV, slow 0.134 mV, fast -0.103 mV (means of 10 samples). ``logic``: the self-checking bench of ``lc_control`` around the channel model checks ``half`` against ``calibration_done`` in every cycle of 70 cases, 0 failures at commit 9ed28c6, and catches the planted fault that turns the half cell on with the last trial (8908 failures).
   * - R3
     - high
     - Trial codes applied in the hold see another gain than a normal read.
     - Withdrawn in the review of the first landing: the summing node's charge is conserved in sampling and in the hold alike, so a code change moves the output by the same (1 + Cp/Cs) times the change of ``vtrim`` either way. The search now changes only the code in the hold of one dark read (D4, E3).
     - ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - R4
     - high
     - Input offset storage with a gain of 10 leaves 0.75 to 1.1 mV sigma, which breaks the 2 mV residual at 3 sigma.
     - Output offset storage in three of four preamplifier stages, total gain about 1300 at tt.
     - ``comparator`` bench, row comparator_offset (own budget, 400 uV): -18.3 (tt sample 1) to 13.9 uV (tt sample 6) (schematic; the comparator has no OTA).
   * - R5
     - high
     - The charge amplifier's reset level is multiplied by (Ccol + Cin)/Cf, about 7 at Cf = 150 fF, for 840 to 940 uV in total.
     - Cf is 300 fF with a 1.2 pF bench pixel, so the gain is about 3.8; the reset opens in two steps (D2).
     - ``noise``, each term in its log: output noise 493 (slow) to 653 uV rms (fast).
   * - R6
     - high
     - At the flip the bottom plate drops from up to 1.4 V to the parked amplifier output and drives the floating top plate to about -0.8 V.
     - The output line and the bottom plate are precharged from ``ca_out`` while sampling, and the flip closes a weak switch before the strong one.
     - ``swing`` records the top plate's minimum in the hold at full scale and at 130% in its log; swing 1.23 (slow) to 1.54 V (fast).
   * - R7
     - medium
     - At 85 C the dark pixel leaks about 0.4 nA; a read 7.4 us after the trimmed one carries about 10 mV more.
     - The dark reference read is a flush followed by a read after the same interval as in the calibration.
     - ``cal`` at the fast corner, whose pixel is the kit diode with its leakage: dark_offset at fast -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - R8
     - medium
     - The swing of 0.30 to 1.40 V is exactly 1.1 V, so any compression near the top fails at 1.62 V.
     - The amplifiers keep their gain from 0.24 to 1.46 V at 1.62 V, and ``swing`` reads in 5% steps above 80% of full scale and interpolates the 1% crossing.
     - ``swing``: 1.23 (slow) to 1.54 V (fast).
   * - R9
     - medium
     - Input pairs sized for gm alone give about 2.9 mV sigma each, so the untrimmed offset can reach 23 mV against a DAC range that shrinks at the corners.
     - Pairs and folding sinks sized for about 1.2 mV sigma; the DAC keeps at least 22 mV each way.
     - Row untrimmed_offset (own, at most 22 mV each way, code 32 with the half cell off): -5.36 (slow sample 9) to 8.41 mV (fast sample 1). ``dac`` (schematic): dac_range 23.1 (slow sample 1) to 44.0 mV (fast sample 5), dac_step 0.872 (slow) to 1.26 mV (fast).
   * - R10
     - medium
     - About 600 devices with a 0.1 ns step at three corners and ten seeds take hours of CPU.
     - Decks set their own step, the calibration deck starts from an operating point with ``reset_n`` low, and one ``cal`` run is held to 3 minutes.
     - With the extracted OTAs, the 33 ``cal`` runs took 62 to 97 s each and the three ``frame`` runs 425 to 458 s under the load of CI (from the run folders' file times). The whole of CI, timed with ``time``: 12 min 28 s on 8 cores for commit 7d7cea5.
   * - R11
     - low
     - The start-up row did not say where the 20 us starts.
     - From the supply crossing 90% of its final value to the last time any bias current leaves 2% of its final value.
     - ``startup`` at every ramp and corner: 0 (tt ramp=10u) to 4.84 us (slow ramp=1u).
   * - R12
     - medium
     - The row switch's charge injection was sampled at one point in a normal read and long after in the search.
     - ``row_enable`` falls before sampling starts in every read (D4).
     - ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - R13
     - medium
     - The charge amplifier was still settling from the reset switch's injection when a normal read sampled it, while the search re-sampled a settled level.
     - The search no longer samples again (D4), and the two-step reset settles the injection through the weak path before the row closes.
     - ``settle``: settled_read 0.0315 (slow) to 0.0700 % of the read (fast).
   * - C1
     - high
     - The half cell switched on during the search and off at the end keeps a code 0.5 to 1.5 steps below the best.
     - The half cell is off during the search and turns on with ``calibration_done``.
     - ``rtl/lc_calibration.sv``; ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - C2
     - medium
     - A settling bench that measures each amplifier against its own final value passes a level that the row switch froze before the charge amplifier had settled.
     - ``settle`` also compares the held read with the same read with ``row_enable`` and ``sample`` stretched four times, less an equally stretched dark read; own row settled_read, 0.1%.
     - ``settle``: settled_read 0.0315 (slow) to 0.0700 % of the read (fast).
   * - C3
     - high
     - With ``reset_n`` released as soon as the supply is valid, calibration can finish before the bias has started and keep a wrong code.
     - ``reset_n`` must stay low until 20 us after the supply reaches 90% (user guide), and ``frame`` starts from a supply ramp and releases ``reset_n`` then.
     - ``frame``: main 0.0201 (tt) to 0.0771 % of full scale (fast).
   * - C4
     - medium
     - An overexposed pixel is not reset by its read, because the clipped amplifier cannot hold the column, and leaves about 38% of full scale in the next frame.
     - The charge amplifier flushes the pixel just read during the hold, with ``reset``, ``reset_fine`` and ``row_enable`` closed (see F3).
     - ``frame`` reads a pixel at 2.2 times full scale and then a dark one: dark_after_overexposed -0.0069 (slow) to 0.0663 mV (tt).
   * - D1
     - high
     - The sample-and-hold's hold switches were regular-threshold gates, about 98 kohm near 0.9 V at ss, -20 C, 1.62 V, so the hold loop fell to 14 degrees and a 60% read rang 97 mV through the hold.
     - The strong hold switch is lvt, nfet 10/0.15 and pfet 20/0.35, and the weak one lvt too; the strong switch has at most 972 ohm from 0.3 to 1.4 V at slow (schematic). About 10 kohm of res_high_po isolates the line from the hold loop (F5).
     - ``loop_sh`` in the hold from 0.3 to 1.4 V in 0.1 V steps at every corner, with the switch's resistance in its log: stability_sample_hold 89.9 (slow) to 98.9 degrees (slow); over seeds, stability_sample_hold_mismatch 68.6 (fast sample 5) to 104 degrees (tt sample 5). Held output's peak-to-peak over the last 300 ns of each hold: held_ripple_frame 3.80e-05 (slow) to 0.00157 mV (tt), held_ripple_swing 0.00174 (slow) to 0.00575 mV (fast).
   * - D2
     - high
     - The OTA's output noise plateau above the loop's crossing was frozen whole by a reset switch that opens in tens of picoseconds, about 290 uV at the column at tt.
     - Each reset that freezes a level opens in two steps, ``reset`` and then ``reset_fine``, a minimum switch in series with 700 um of res_high_po (620 kohm at ff, 85 C, low res). The OTA's Miller capacitors go to the output gates through about 27 kohm, so the cascodes' noise stays out of the output; its unity-gain output noise fell from 401 to 234 uV at tt (schematic, scratch .noise deck).
     - ``noise`` at every corner: 493 (slow) to 653 uV rms (fast). ``loop_ca`` in both fine-reset configurations: stability_charge_amp 64.0 (fast) to 88.6 degrees (tt). ``settle``: settling 585 (fast) to 998 ns (slow).
   * - D3
     - high
     - The noise estimate read low: no DC path across Cf or Cs in the read and hold states, and only sqrt(kT Cpd)/Cf for the pixel.
     - Each frozen term is the charge through the opening switch integrated over all frequencies; the pixel terms are the pixel node's noise in the state that the row freezes; the read and hold states have a noiseless DC path that exists only in the estimate.
     - ``noise`` prints every term and the operating point in its log: 493 (slow) to 653 uV rms (fast). Known-answer test on a switch, 10 kohm and 1 pF: 63.3 aC against sqrt(kT C) = 64.4 aC, and the factor-of-2 case is refused (``tests/test_noise.py``).
   * - D4
     - high
     - With the row switch closed when sampling started, the output line's kick reached the pixel, and the trim depended on the line's level before the read: about -1.6 mV at tt.
     - ``row_enable`` opens a cycle before ``sample`` rises in every read, the search changes only the code in the hold of one normal dark read, the sample-and-hold clears the line between reads (F1) and the comparator keeps its bias on (F2).
     - ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2); dark_offset_mean tt -0.0919 mV, slow 0.134 mV, fast -0.103 mV (means of 10 samples). ``frame``: dark_after_full -0.118 (slow) to 0.0202 mV (fast), dark_after_overexposed -0.0069 (slow) to 0.0663 mV (tt); dark_offset_line_low (line from 0 V at power-up) -0.218 (tt) to 0.226 mV (fast), against ``cal`` whose line powers up near 1.7 V.
   * - D5
     - medium
     - The OTA's tail and output PMOS each took one mismatch draw (``m=``), and the folded branch carried about 3 uA.
     - Separate instances for the tail (four) and the output PMOS (two halves); the folded branch carries 3.1 uA at tt (schematic), and the class-AB bias was resized so the output stage's quiescent current holds over mismatch (see the design failures).
     - ``loop_ca`` and ``loop_sh`` over ten seeds at every corner: stability_charge_amp_mismatch 61.9 (fast sample 5) to 90.0 degrees (tt sample 6); stability_sample_hold_mismatch 68.6 (fast sample 5) to 104 degrees (tt sample 5).
   * - D6
     - medium
     - At ff, 1.98 V, 85 C the output-side p-cascode had 0.184 V across it against 0.173 V of saturation voltage.
     - The p-cascode bias is a diode-connected replica of the output PMOS, so it tracks the output device's source-gate voltage; the top mirror is 16/2.
     - ``loop_ca`` prints every device's vds and vdsat at mid-scale in its log. The smallest margin ``|vds| - vdsat`` of the charge amplifier's OTA devices at mid-scale, read from the logs of the run named above with the dummies (``|vds|`` under 1 mV) left out, is 90 mV at slow and 58 mV at fast at nominal, so the 50 mV target is met there. Over the ten seeds it falls to 70 mV at slow and 25 mV at fast, so it is not held under mismatch, which no row of the project judges.
   * - E1
     - high
     - R in parallel with Cf puts a pole below a zero in the feedback factor: 200 kohm gives 45 degrees with the pixel attached at ff.
     - The weak path is 700 um of res_high_po, at least 600 kohm at the fast corner.
     - ``loop_ca`` with and without the pixel in the fine reset, within stability_charge_amp 64.0 (fast) to 88.6 degrees (tt); the OTA drawn and extracted, 64 (fast) to 88.6 degrees (tt).
   * - E2
     - high
     - A long-channel weak switch carries about 200 fC of channel charge, 340 mV at ``ca_out``.
     - A minimum switch on the column side in series with the resistor.
     - untrimmed_offset -5.36 (slow sample 9) to 8.41 mV (fast sample 1), inside dac_range 23.1 (slow sample 1) to 44.0 mV (fast sample 5).
   * - E3
     - high
     - In the hold, a code change also moves the charge of the OTA's inverting-input side sampled at the code present while sampling, 0.65 mV for a 12 mV trim.
     - The sample-and-hold's OTA follows vref while sampling and ``vtrim`` only in the hold, through two minimum nfet switches.
     - ``cal``: dark_offset_mean tt -0.0919 mV, slow 0.134 mV, fast -0.103 mV (means of 10 samples) (own row, within 0.3 mV).
   * - E4
     - medium
     - The hold switch's resistance peaks at a level that moves with corner, so a 0.3 V grid of loop points misses it.
     - Every switch in the hold loop is sized for its worst level at every corner.
     - ``loop_sh`` steps the hold level by 0.1 V and prints the switch's resistance at each level: stability_sample_hold 89.9 (slow) to 98.9 degrees (slow).
   * - E5
     - medium
     - Opening the row before sampling freezes the pixel's share of the charge, about 250 uV at the output, and no term covered it.
     - The noise estimate adds the freeze at the row's opening and integrates every pixel term over all frequencies.
     - ``noise``, term c in its log; output noise 493 (slow) to 653 uV rms (fast).
   * - F1
     - high
     - Found in design: the calibration's dark read sampled ``ca_out`` 1.2 mV above a normal dark read at tt, because its output line powered up near 1.7 V and the charge amplifier had not recovered from pulling the line down when sampling ended.
     - The sample-and-hold clears the line to vref whenever it neither samples nor holds, so every read starts sampling from one level.
     - ``frame``: dark_after_full -0.118 (slow) to 0.0202 mV (fast); dark_offset_line_low -0.218 (tt) to 0.226 mV (fast); ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - F2
     - high
     - Found in design: the comparator switched its bias diode off when ``comparator_enable`` fell, which kicked the shared bias block's mirror gates; the first dark read after calibration sat 1.2 mV below the next ones, -1.35 mV at tt.
     - The preamplifier keeps its 2 uA diode on and switches only its stages.
     - ``cal``: dark_offset -0.794 (fast sample 1) to 0.843 mV (fast sample 2).
   * - F3
     - high
     - Found in design: after an overexposed read the OTA leaves its upper rail slowly, and with three cycles of wide reset in the flush the next dark read was 22 mV high at tt.
     - The wide reset stays closed for six cycles of the flush, and a read takes 38 cycles.
     - ``frame``: dark_after_overexposed -0.0069 (slow) to 0.0663 mV (tt).
   * - F4
     - medium
     - Found in design: with the OTA extracted, ``frame`` ran past its 20-minute time-out.
     - The clock starts ten cycles before ``reset_n`` is let go, and ``frame`` and ``cal`` take steps of at most 10 ns; the residual at tt moved by under 1 uV.
     - ``frame`` runs of 425 to 458 s against their 30-minute time-out and ``cal`` runs of 62 to 97 s against 10 minutes, in the run named above.
   * - F5
     - high
     - Found in design: the output line's 2 pF loaded the sample-and-hold's output stage inside the hold loop, whose pole falls with the stage's quiescent current under mismatch at slow; slow sample 10 held 57.3 to 59.9 degrees, and the crossing of slow transistors with low passives 59.8 degrees.
     - The hold loop feeds back from Cs's bottom plate, and about 10 kohm of res_high_po joins it to the line, so the line adds a zero near the crossing instead of a load; no current flows at DC, so the held level is unchanged.
     - ``loop_sh``: stability_sample_hold_mismatch 68.6 (fast sample 5) to 104 degrees (tt sample 5). ``make crossings`` at commit f42d81f: stability_sample_hold at least 81.8 degrees (slow transistors with low passives). ``settle``: settling 585 (fast) to 998 ns (slow).
   * - F6
     - medium
     - Found in design: at slow sample 1 the DAC spanned 20.3 mV above ``vref`` against 22, because the bias current ran 13.7% low there and the four-unit sink reference set an offset of -1.9 mV at code 32.
     - Units of W/L 1/16, an eight-unit sink reference with cascodes at L = 1, and a 17.8 kohm resistor of twice the width for a 1.04 mV step at tt.
     - ``dac``: dac_range 23.1 (slow sample 1) to 44.0 mV (fast sample 5), dac_step 0.872 (slow) to 1.26 mV (fast).
   * - F7
     - high
     - Found in design: with ``clock`` and ``reset_n`` taken straight into the logic's input bridge to save simulation time, ``frame`` read the same 165 fC 2.3 mV apart in two reads (main 0.52% at tt) and dark_offset_mean at slow read 0.39 mV in the sign-off run of commit 0e6a829, on the same circuit. With a 2 ns maximum step instead of 10 ns the same deck gave main 0.028%, so the error came from the long steps without the buffers' edges.
     - The kit buffers on ``clock`` and ``reset_n`` stay in the fixture.
     - ``frame``: main 0.0201 (tt) to 0.0771 % of full scale (fast); with the buffers and a 2 ns maximum step, 0.046% at tt (scratch copy of the sign-off deck). ``cal``: dark_offset_mean at slow 0.134 mV (mean of 10 samples).
   * - F8
     - medium
     - Found at the control logic's flow: ``reset_n`` went straight to the asynchronous clear of every register. A release close to a rising clock edge can let the sequencer's cycle counter and the search leave reset on different edges, and a calibration that starts misaligned keeps a wrong code until the next reset. The flow could only bound the path and drop the removal check.
     - A two-register synchronizer in ``lc_control`` asserts the logic's reset at once and releases it two edges after ``reset_n``. Calibration cycle 0 moves two cycles later, to the third rising edge after the release, and ``calibration_done`` rises 87 cycles after it. ``cal`` and ``frame`` take their read times from that edge.
     - ``logic``: the reset state through the synchronizer's two edges and the calibration from cycle 0 in every session, 0 failures, commit 9ed28c6. ``flow``: setup slack 46.6 ns and hold slack 0.204 ns at worst with the synchronizer, ``signoff sim`` at commit ae0fd06. ``cal`` at tt: calibration_time 87 cycles, dark_offset_mean -0.0919 mV (10 samples); ``frame`` at tt: main 0.0217%, ``signoff sim`` at commit ae0fd06. In the sign-off run of commit 5e55f3d in CI, fast sample 8 ended one code lower than before the change (dark_offset 0.790 to -0.857 mV, its decision at a step's edge), which moved dark_offset_mean at fast from -0.103 to -0.268 mV against the bound of -0.3 mV. Every other sample kept its code.

Review of the drawn OTA and the drawn signal path
-------------------------------------------------

The landing that drew the OTA and added the model, logic and flow was read netlist by
netlist, layout by layout and bench by bench, and the plan for the modes and the drawn
signal path was given to one more reader. The findings below are the ones this landing
covers. Results are from the sign-off run of commit 7c48eaa on this machine (``.ci/run``
on a clean clone, ``signoff run`` on every configuration in ``signoff/``), with both
OTAs, ``lc_feedback`` and ``lc_sample_switches`` extracted and every other block as its
schematic, unless a result says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and its result
   * - S1
     - high
     - ``settling`` was 997.9 ns at slow against 1000 ns, with the normal read opening the row for exactly 1000 ns, and the drawn signal path still to come.
     - The charge amplifier's bias rises from 8 to 14 units and the sample-and-hold's to 14, with 0.8 pF Miller capacitors, 17 kohm zero resistors and a class-AB quiescent current about 1.4 times larger. ``settle`` interpolates the 1 mV crossing and reads a dark pixel first. Power at tt rises from 170 to 296.6 uW of 470.
     - ``settle`` with both leaves and both OTAs extracted, own rows settling_margin and settling_margin_mismatch (900 ns): settling_margin 439.8 (fast) to 743.4 ns (slow), settling_margin_mismatch 673.6 (slow sample 5) to 798.3 ns (slow sample 1).
   * - S2
     - medium
     - ``stability_charge_amp`` was 64.0 degrees at fast and 61.9 over seeds, and the OTA's smallest saturation margin 25 mV at fast over seeds.
     - The compensation and quiescent current of S1 were chosen on the reset loop at fast and the flush loop at slow over seeds; the loop bench writes its mid-scale operating point to a file and ``scripts/saturation.py`` prints the smallest margin.
     - ``loop_ca``: stability_charge_amp_mismatch, raised to 66 degrees: 75.3 (fast sample 8) to 95.8 degrees (tt sample 4); stability_charge_amp 77.6 (fast) to 92.9 degrees. saturation_margin (50 mV at slow and fast over seeds): 31.8 (slow sample 4) to 80.8 mV (slow sample 10), 6 of 20 seeds below 50 mV, unmet after three recorded attempts and listed in ``signoff/pending``.
   * - L1
     - high
     - The OTA's capacitor bank covered 0.87 of inn's gate area against 0.74 of inp's, and the folding sinks 0.58 against 0.41.
     - The bank sits beside the rows. ``layout/lc_ota.py`` prints every matched group's centroid and coverage by met3, met4 and MIM and stops when the sides differ by 0.01 um or 0.01. The n-cascodes are two 2 um fingers each about one axis.
     - ``tests/test_layout.py``: a copy with a swapped pair of input fingers stops the script, as do capacitors over the rows; every group of the drawn OTA has coverage 0.000 on both sides. ``lucidcolumn_ota``: DRC clean, LVS match, the planted fault caught by LVS, stability_charge_amp 77.6 (fast) to 92.9 degrees. The n-cascodes were split after that run; with them split, ``signoff run`` on ``lucidcolumn_ota`` passes, ``settle`` at slow gives 720 and 744 ns (797 ns over seeds) and ``loop_ca`` at fast 73.0 degrees over seeds (``signoff sim``, on the commit that splits them).
   * - L2
     - medium
     - inp's straps crossed the inn and tail tracks (1.61 fF to nbias against 0.09 fF), and gatep ran beside foldn for 38.6 um (3.60 fF against 0.18 fF).
     - Input tracks between two vdd shields with straps of equal length and crossings, and a decoupled bias between the output gates and the folding nodes, which the script checks.
     - ``scripts/coupling.py`` on the extraction (helper run of ``signoff extract`` on the redrawn OTA): inp and inn to nbias 0.086 and 0.080 fF, gatep to foldn and foldp 0.11 fF each, the largest difference of the inputs to any net 0.05 fF.
   * - B1
     - medium
     - ``startup`` loaded each bias output with one stand-in diode, where the trim DAC hangs about 90 unit gates and each OTA its bias network and 1 pF decoupling.
     - Each output drives the block it feeds (the OTAs' bias inputs with their decoupling and the hold switch's ramp, the trim DAC and the comparator), and a new bench ``restart`` starts the bias from the zero-current state with the supply present.
     - ``startup`` at every ramp and corner: 0 (tt, 100 us ramp) to 6.69 us (slow, 1 us ramp). ``restart`` (own row, 20 us): 6.02 (fast) to 6.75 us (slow).
   * - N2
     - medium
     - The park switch freezes the charge of the OTA's inverting-input island, which the summing-node switch puts onto Cs, and no noise term covered it.
     - The noise estimate probes the amplifier's inverting input in the sampling state and adds its charge over Cs as term f.
     - ``noise``, term f in its log: 166 uV at tt, 116 at slow, 222 at fast; output noise 442 (slow) to 604 uV rms (fast).
   * - K1
     - low
     - Comments disagreed with sizes and operating points, ``lc_trim_dac`` and ``lc_bias`` had no wire estimates, and the first read of ``settle`` was an overexposed pixel.
     - Comments of ``lc_ota`` and ``lc_bias`` from an operating point of the channel's bias at each corner, wire estimates in both blocks, and the settle bench's pixel starting at vref.
     - Read against the operating point of commit 7c48eaa at tt, slow and fast (scratch deck of the bias with both OTAs): tail unit 6.8 uA and quiescent current 19 uA at tt.
   * - P1
     - medium
     - CI took 303 CPU-minutes, and the transient decks allowed steps at which their figures still moved.
     - Each transient deck was run once at half its maximum step at tt: ``cal`` at 5 ns moved the residual by 0.3 uV, ``frame`` at 5 ns moved main by 0.006% of full scale and the dark level by 0.6 uV, and ``settle`` at 1 ns moved settled_read from 0.048% to 0.0013%, so ``settle`` now takes 1 ns steps (0.5 ns moved it by 0.0013%). The transient decks solve with KLU, one ``cal`` run at tt from 168 to 110 s with the same figures.
     - CPU time of ``.ci/run`` on clean clones, one after the other on this 8-core machine with ``/usr/bin/time``: 157.7 CPU-minutes (9463 s, 25 min 5 s) at commit 7c48eaa, then 164.3 CPU-minutes (9860 s, 25 min 18 s) at commit 8166d69, although 7c48eaa adds two configurations and ten ``settle`` seeds.
   * - M3
     - high
     - Splitting the parents breaks the strong hold switch's ramp, the noise estimate's probes and every configuration that lists one leaf.
     - ``lc_sample_switches`` has ``ibias``; ``lc_feedback`` brings out ``weak`` and ``lc_sample_switches`` brings out ``topref`` and ``top``, and the noise estimate probes them in the parents; every configuration, the noise and model benches and ``benches/crossings.toml`` list all three cells.
     - Every configuration in CI: ``lc_feedback`` and ``lc_sample_switches`` SIGNOFF PASS with their loops at 77.6 to 92.9 and 102.7 to 107.8 degrees and the planted fault of ``lc_feedback`` (the weak switch's drain left off its spine) caught by LVS, ``lucidcolumn_ota`` SIGNOFF PASS, ``lucidcolumn`` SIGNOFF OPEN with saturation_margin alone open.
   * - J1
     - medium
     - Clearing the line after a bright hold pulled Cs's floating top plate to -0.60 V (``frame`` at tt), forward-biasing its junctions.
     - A latch set by the track phase and cleared by the hold phase keeps the top-plate switch closed whenever the sample-and-hold neither samples nor holds.
     - ``frame``, own row top_plate_low (-0.3 V): -0.085 (fast) to 0.065 V (slow).
   * - L3
     - high
     - The npc strip under the gate contacts enclosed the outer contact of a 0.15 um gate by 0.09 um against 0.1 um (licon.15), 6 places in ``lc_feedback`` and 9 in ``lc_sample_switches``; the sign-off DRC does not run the kit's front-end rules.
     - The strip reaches 0.1 um past the outer gate or its contact, whichever lies further out (``layout/drawing.py``); only npc moves, and Magic's extraction of both leaves is unchanged.
     - The kit's KLayout deck with its front-end rules on, run by hand on the layouts of commit 7368399 (not in CI): licon.15 in 0 places in each of the three cells. ``.ci/run`` on a clean clone of that commit: every configuration's DRC and LVS pass.

Review of the model and the modes
---------------------------------

The findings below concern the model, the flow's fast corner and the sleep and
recalibration modes. Results are from ``signoff sim`` runs on this machine at the commit
each names, with both OTAs, ``lc_feedback`` and ``lc_sample_switches`` extracted and every
other block as its schematic, and the logic and the model in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, and its result
   * - G1
     - high
     - ``model_agreement`` compared the model with the transistors at trim code 32 only, so a model whose trim shift had the wrong sign passed.
     - A command bench ``model_calibration`` runs the ``cal`` deck through the same netlists at each corner and the model's start-up calibration on the parameters of the same run, and compares code and residual.
     - Own rows model_calibration_code (same code) and model_calibration_residual (0.2 mV) at every corner: the same code at tt, slow and fast, and residual differences of 0.134 (tt), -0.015 (slow) and 0.021 mV (fast), ``signoff sim`` at commit 36c9d12, the ``cal`` deck at reltol 1e-5 at slow and fast and the default inside the recalibration deck at tt. At the default tolerance the slow corner took code 32 where the converged deck and the model take 33 (commit 19235b8), as the design failures note. The planted fault ``trim_shift_sign_flipped`` (the trim shift's sign flipped in the model) is aimed at the code row at fast. On a patched copy in an uppercase path, ``signoff sim`` of ``model_calibration`` at fast at commit 6421183 reads -30 codes, so the row catches it; the sign-off run of commit ee1a1ef could not, because the bench then ran without its logic (see the design failures).
   * - G2
     - medium
     - The logic bench ran on a typed-in parameter file with an ideal trim path.
     - ``logic`` is a corner bench that runs the model bench's parameter stage at its corner and every case on those parameters; the typed-in file is deleted.
     - Own row logic_bench_corners: 0 failures at tt and slow (``signoff sim`` at commit 8920e70, 205 and 203 s of CPU each, 130 to 146 s of it the parameter stage). Fast: 0 failures, 198 s of CPU (commit ee1d122).
   * - G3
     - medium
     - The model's INL followed from its equations alone, while the transistors' five sweep points bow.
     - The parameter stage takes Cf's voltage coefficient from the charge steps, and the gain table falls on with its last segment's slope above the highest simulated level instead of staying flat. The transistors' five-point INL is printed beside ``inl``.
     - Stretch row transistor_inl beside inl, ``model`` at tt (commit 8920e70): transistors 0.0307% of full scale, model 0.0002%, model_agreement 0.140%. The model still does not reproduce the transistors' bow, whose cause was not isolated; Cf's coefficient came out -14.6 ppm/V at tt.
   * - G4
     - low
     - The kit's fastest timing view is 1.95 V, 30 mV short of 1.98 V.
     - The flow derives the cells' speed-up at 1.98 V from the kit's Liberty views, 3.43% at worst (``dlygate4sd3_1``), and times the fast corner with an early derate of 0.9175 instead of 0.95.
     - ``flow`` at the logic's commit ad8af16: routed with no violation, setup slack 37.77 ns (slow) and 46.68 ns (fast), hold slack 0.890 ns (slow) and 0.185 ns (fast).
   * - N1
     - high
     - The start-up calibration's one dark read carries its temporal noise into the code, which no noise-free transient shows.
     - The model draws each read's noise and each decision's noise from the noise estimate of the same corner in the same run (the output noise, and the comparator's input noise from a ``.noise`` of its preamplifier), over 1000 draws of an offset spread over several steps.
     - ``model_calibration``: |mean| + 3 sigma of the residual over 1000 draws (model, ``signoff sim`` at commit 36c9d12): start-up calibration 2.09 (tt), 1.67 (slow) and 2.46 mV (fast), with 0.2%, 0% and 1.0% of draws beyond 2 mV; four reads 1.30, 1.10 and 1.53 mV; sixteen reads 0.81, 0.65 and 0.98 mV against the own row recalibration_16_reads of 1.2 mV, none beyond 2 mV. The read noise drawn is 517, 442 and 604 uV and the comparator's 94, 86 and 118 uV. The start-up and four-read figures are printed by stretch rows and gate nothing.
   * - M1
     - high
     - An armed start-up held against a clamped core would carry about 100 uA in sleep.
     - ``power_down`` clamps ``nref`` and ``ncas`` to vss and ``pcore`` to vdd, opens the start-up injection's source with a series switch, and pulls every bias output to vdd, with regular-threshold switches 1 um long.
     - Own row sleep_current (20 nA at tt), bench ``sleep`` (5 ms asleep, clock stopped, commit d03408a): 16.7 nA at tt, 1.2 nA at slow, 2.59 uA at fast (printed). ``restart`` starts the bias from ``power_down`` falling: 6.39 (tt), 6.75 (slow) and 6.00 us (fast), and the own row restart_mismatch over ten seeds a corner 5.50 to 6.86 us (slow sample 2), against 20 us (helper runs of ``signoff sim`` at commit 233715b). ``startup`` at slow with the 1 us ramp moved from 6.69 to 6.65 us, and ``cal`` at tt and ``loop_ca`` at tt did not move. The sleep current is not met: the OTAs' n-side bias nodes discharge through their own diodes for tens of milliseconds and the output stage conducts as ``gaten`` drifts, so the row is in ``signoff/pending``.
   * - M2
     - high
     - Averaging truncated searches and rounding to half a step leaves the setting half a step low.
     - h = floor((2S + 1.5N)/N) in half steps, the code h >> 1 and the half cell bit 0 of h; one search gives the start-up result.
     - ``logic`` checks h against the formula for every N from the codes the searches ended on; the planted fault ``rounded_mean_without_half_step`` fails it with 155384 failures (scratch copy, ``scripts/logic.py`` at tt). ``model_calibration`` at tt: the transistors' four-read recalibration gives the model's setting, code and half cell both equal, and the transistors' residual after it -0.42 mV, within the start-up band of 2 mV (own rows model_recalibration_code and recalibration_residual, commit 36c9d12).
   * - M4
     - medium
     - A wake within 10 us cannot hold at slow, and the first read is good only once the bias has settled to about 0.2%.
     - The logic waits 100 cycles after ``power_down`` falls and flushes for 12, so the first read's hold ends 15.15 us after the first edge. The frame bench sleeps and wakes the whole channel.
     - Own rows wake (20 us), wake_dark (0.3 mV) and wake_read (0.1% of full scale), ``frame``: 15.15 us at every corner. At tt the first read after the wake is 0.15 mV from the dark reference read and the half-scale read after it 0.0012% of full scale from the same read before the sleep (commit 8920e70), at slow 0.03 mV and 0.0025%. At fast the first read gathered 28.4 mV of the pixel's own dark charge over the sleep and the wake; with that taken out it is still 1.33 mV off, while the half-scale read after it is within 0.009% (commit ee1d122). wake_dark at fast is in ``signoff/pending``. The model's wake deck puts the bias within 0.2% of its final currents 10.2 us after a start from the zero-current state at tt. The aim of 10 us is not met.
   * - M5
     - medium
     - The system cannot know when ``power_down`` has arrived, and a clock stopped early freezes the logic with the bias on.
     - The output ``asleep`` is high from the sleep's read boundary until the first read after the wake; the system stops the clock only while it is high.
     - ``logic``: sleep raised at every cycle of a read, of the start-up calibration and of a recalibration, 0 failures; ``frame`` stops the clock three cycles after ``asleep`` rises and checks that it rose where read 7 ends.
