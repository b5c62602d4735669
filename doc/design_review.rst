Design review
=============

The plan was reviewed before design by readers who had only the requirements and the
plan, each working concrete failing cases through it. A second reading of the plan
found four more cases (C1 to C4). The table keeps each finding with its fix and the
test or run that covers it. Results are from the schematic, from the sign-off run of
commit 70a8e01 in CI (``signoff run signoff/lucidcolumn.toml`` at every corner), and
each names its corner. Mismatch ranges are over ten fixed seeds.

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
     - The calibration starts with a 12-cycle flush with reset closed, so the pixel recharges to vref through the amplifier in unity gain and Cf never overloads.
     - ``cal`` starts with the pixel at 0 V: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV. ``frame`` reads a dark pixel after a full-scale one (read 5): read 5 at tt, +0.074% of full scale.
   * - R2
     - high
     - A search that only compares truncates, so the residual spans a whole step times (1 + Cp/Cs), 1.3 to 1.44 mV on one side.
     - A half-step DAC cell turns the truncation into rounding. The half cell is off during the search and on from ``calibration_done`` (finding C1).
     - ``cal`` residual at tt: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV. The logic bench that checks the half cell's timing is not built yet (pending).
   * - R3
     - high
     - Trial codes applied while the sample-and-hold stays in hold see another gain than a normal read, because the summing node's parasitics keep their sample-time charge.
     - Every search step samples ``ca_out`` again with the trial code and flips, as a normal read does.
     - ``cal`` judges a normal dark reference read after calibration: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV.
   * - R4
     - high
     - Input offset storage with a gain of 10 leaves 0.75 to 1.1 mV sigma, which breaks the 2 mV residual at 3 sigma.
     - Output offset storage in three of four preamplifier stages, total gain about 1300 at tt.
     - ``comparator`` bench, row comparator_offset (own budget, 400 uV): -28 to 24 uV over 10 seeds at tt.
   * - R5
     - high
     - The charge amplifier's reset level, its noise frozen on the column and input when reset opens, is multiplied by (Ccol + Cin)/Cf, about 7 at Cf = 150 fF, for 840 to 940 uV in total.
     - Cf is 300 fF with a 1.2 pF bench pixel, so the gain is about 3.8.
     - ``noise`` prints the reset-level term in its log: 1201 uV rms at tt, of which the reset level is 1162 uV; not met, listed as pending.
   * - R6
     - high
     - At the flip the bottom plate drops from up to 1.4 V to the parked amplifier output at 0.3 V and drives the floating top plate to about -0.8 V, where switch junctions conduct.
     - The output line and the bottom plate are precharged from ``ca_out`` while sampling, and the parked amplifier stays on its own node; the flip closes a weak switch before the strong one.
     - ``swing`` records the top plate's minimum at full scale and at 130%: -16 mV at 100%, -171 mV at 130% at tt.
   * - R7
     - medium
     - At 85 C the dark pixel leaks about 0.4 nA; a read 7.4 us after the trimmed one carries about 10 mV more.
     - The dark reference read is a flush followed by a read after the same interval as in the calibration.
     - ``cal`` at the fast corner, whose pixel is the kit diode with its leakage: dark_offset over 10 seeds at fast, -1.98 to 0.54 mV.
   * - R8
     - medium
     - The swing of 0.30 to 1.40 V is exactly 1.1 V, so any compression near the top fails at 1.62 V.
     - The amplifiers keep their gain from 0.24 to 1.46 V at 1.62 V, and ``swing`` reads in 5% steps above 80% of full scale and interpolates the 1% crossing.
     - ``swing``: 1.238 V at the worst corner, 1.591 V at the best.
   * - R9
     - medium
     - Input pairs sized for gm alone give about 2.9 mV sigma each, so the untrimmed offset can reach 23 mV against a DAC range that shrinks at the corners.
     - Pairs and folding sinks sized for about 1.2 mV sigma; the DAC keeps at least 22 mV each way.
     - Untrimmed offset in the ``cal`` log: 4.3 to 18.3 mV over 33 runs. DAC range from ``dac``: at least 25.3 mV each way (slow), step 0.83 to 1.22 mV.
   * - R10
     - medium
     - About 600 devices with a 0.1 ns step at three corners and ten seeds take hours of CPU.
     - Decks set their own step, the calibration deck starts from an operating point with ``reset_n`` low, and one ``cal`` run is held to 3 minutes.
     - One ``cal`` run at tt on one core: 2 min 22 s of one core, schematic, signoff sim at tt with other simulations sharing the machine.
   * - R11
     - low
     - The start-up row did not say where the 20 us starts.
     - From the supply crossing 90% of its final value to the last time any bias current leaves 2% of its final value; a bias that never starts is charged the whole run.
     - ``startup`` at every ramp: at most 4.8 us.
   * - R12
     - medium
     - The row switch's charge injection was sampled at one point in a normal read and long after in the search.
     - ``row_enable`` falls before sampling ends in every read (now two cycles before, see R13).
     - ``cal``: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV.
   * - R13
     - medium
     - Found in design: the charge amplifier was still settling from the reset switch's injection when a normal read sampled it, 1.1 to 1.4 mV short at fast, while the search re-sampled a settled level. The output line's kick at the start of sampling adds to it.
     - The read gives the amplifier two more cycles: ``row_enable`` 2 to 11, ``sample`` 10 to 13, ``flip`` 14 to 23, and the calibration's dark read is two cycles longer (86 cycles in all). The row stays open: the residual sits about 1.6 mV low at tt.
     - ``cal``: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV; dark_offset over 10 seeds at fast, -1.98 to 0.54 mV. Not met at 2 of 30 samples; listed as pending.
   * - C1
     - high
     - The half cell switched on during the search and off at the end keeps a code 0.5 to 1.5 steps below the best, up to 1.95 mV at a 1.3 mV step.
     - The half cell is off during the search and turns on with ``calibration_done``; the residual lies within half a step either way.
     - ``rtl/lc_calibration.sv``; ``cal`` residual: dark_offset over 10 seeds at tt, -2.26 to -0.87 mV.
   * - C2
     - medium
     - A settling bench that measures each amplifier against its own final value passes a level that the row switch froze before the charge amplifier had settled.
     - ``settle`` also compares the held read with the same read with ``row_enable`` and ``sample`` stretched four times, less an equally stretched dark read; own row settled_read, 0.1%.
     - ``settle``: 0.026 to 0.052% over the three corners.
   * - C3
     - high
     - With ``reset_n`` released as soon as the supply is valid, calibration can finish before the bias has started and keep a wrong code.
     - ``reset_n`` must stay low until 20 us after the supply reaches 90% (user guide), and ``frame`` starts from a supply ramp and releases ``reset_n`` then.
     - ``frame``: main error 0.093 to 0.189% of full scale over the three corners.
   * - C4
     - medium
     - An overexposed pixel is not reset by its read, because the clipped amplifier cannot hold the column, and leaves about 38% of full scale in the next frame.
     - The charge amplifier flushes the pixel just read during the hold, with ``reset`` and ``row_enable`` closed, and the row switch opens before the next read.
     - ``frame`` reads a pixel at 2.2 times full scale and then dark (read 7): read 7 at tt, +0.109% of full scale.
