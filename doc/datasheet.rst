lucidcolumn datasheet
=====================

The channel reads one column of a passive-pixel imager by recharge sampling and trims
its own dark offset at power-up. Every figure below is from the whole channel with both
OTAs, the feedback network (``lc_feedback``) and the sample-and-hold's switches and Cs
(``lc_sample_switches``) extracted from their drawn layouts (capacitance only), the
bias block, trim DAC and comparator as their schematics, and the control logic running
in Icarus inside ngspice, at the
specification's corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high
resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors).
Mismatch rows use fixed seeds. The table is written by ``scripts/datasheet.py`` from
the figures of a sign-off run, and names that run.

.. include:: datasheet_table.rst

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise
analysis. Each level frozen by an opening switch is the charge through that switch,
integrated over all frequencies, and the read and hold states are solved with a
noiseless DC path across Cf and Cs that exists only in the estimate. The transient
benches are noise-free, so the residual dark offset does not include the temporal
noise of the one dark read that the calibration uses, which is about the channel's
output noise.

Curves
------

The figures below are drawn by ``scripts/datasheet_plots.py`` from the sign-off run of
commit 5e55f3d in CI, before the feedback network and the sample-and-hold's switches were
drawn and before the amplifiers' bias and compensation changed for settling margin, from
the crossings run named under Crossings, and from the two records of the model that
``make linearity`` and ``make calibration-statistics`` write to ``doc/records``. They
were not drawn again from the run named above, so the curves show the earlier design.
Each caption names its run and whether it comes from the model, the schematic or the
extracted OTA.

.. include:: datasheet_figures.rst

Sleep, wake and recalibration
-----------------------------

These figures are from ``signoff sim`` runs of single benches on this machine, with both
OTAs and the two drawn leaves extracted, every other block as its schematic and the logic
and the model in Icarus. The table of the sign-off run above predates the modes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - source
   * - supply current asleep, largest from 1 ms into a 100 ms sleep, clock stopped
     - 29.8 nA
     - 98.9 nA
     - 2.59 uA
     - ``sleep`` bench, schematic with extracted cells, commit ee1d122 (slow and fast with a 200 us step at the same commit's predecessor)
   * - supply current averaged over the 100 ms sleep
     - 21.7 nA
     - 3.1 nA
     - 2.59 uA
     - as above
   * - first clock edge after ``sleep`` falls to the end of the first read's hold
     - 15.15 us
     - 15.15 us
     - 15.15 us
     - ``frame`` at commit 8920e70 (tt) and ee1d122's predecessor (slow, fast)
   * - residual after the start-up calibration, noise included, \|mean\| + 3 sigma
     - 2.09 mV
     - 1.67 mV
     - 2.46 mV
     - model, ``model_calibration`` at commit 36c9d12
   * - the same after a recalibration of 4 reads
     - 1.30 mV
     - 1.10 mV
     - 1.53 mV
     - model, as above
   * - the same after a recalibration of 16 reads
     - 0.81 mV
     - 0.65 mV
     - 0.98 mV
     - model, as above
   * - share of draws beyond 2 mV after the start-up calibration
     - 0.2%
     - 0%
     - 1.0%
     - model, 1000 draws, as above
   * - output noise and comparator input noise drawn for each read
     - 517 and 94 uV
     - 442 and 86 uV
     - 604 and 118 uV
     - noise estimate of the same run, as above

The sleep current does not meet its budget of 20 nA at tt. The bias turns off within a
microsecond, but each OTA's n-side bias nodes discharge through their own diodes for tens
of milliseconds, and the output stage conducts as its lower gate drifts. It is listed in
``signoff/pending``.

A capsule that reads 320 rows twice a second spends 1.216 ms a frame reading, at 296 uW
at tt (``frame``, commit 8920e70), which is 361 nJ. The wake takes 11.4 us of bias
current before its first read, at most 3.4 nJ at the same power. Over the remaining
0.499 s the channel draws 21.7 nA on average at 1.8 V, 19.5 nJ. A frame therefore costs
about 384 nJ and the channel averages about 0.77 uW at tt, of which about 0.04 uW is
sleep.

Channel model
-------------

The real-number model ``model/lc_channel.sv`` takes every parameter from block
simulations at the same corner, made in the same run as the whole-channel read sweep
that it is compared with (``model_agreement`` in the table). Its transfer curve and INL
are above, and its equations and parameters are in the user guide. The calibration
statistics run the real control logic around the model with offsets and mismatch drawn
from the spread of ten mismatch samples of the block simulations at each corner, so
they show the residual over far more draws than the ten seeds that CI runs on the
transistors.

Control logic
-------------

The control logic is checked by its own bench around the model, by a reset test in
Icarus, and by the kit's stock OpenROAD flow on sky130hd, timed at the slow corner (ss,
1.60 V, -40 C) and the fast corner (ff, 1.95 V, -40 C) with a 5% derate. The kit has no
view at 1.98 V, so the fast corner's early derate is 0.9175, which adds the 3.43% by which
the fastest cell speeds up from 1.95 to 1.98 V as the kit's views give it. The logic bench
runs at tt, slow and fast on the model bench's parameters of each corner. Their rows are
in the table above, and the user guide lists what each bench checks.

Drawn cells
-----------

The charge amplifier's OTA is drawn by ``layout/lc_ota.py`` with a common-centroid
input pair between shield tracks and dummies at both ends, the folding sinks, the top
mirror, the tail and the class-AB pairs matched the same way, and its compensation and
decoupling capacitors as kit MIM beside the rows, so that no upper metal or MIM lies
over a matched device. Before it writes the GDS the script prints every matched group's
centroid and its coverage by met3, met4 and MIM, side by side, and stops when the sides
differ. It takes 107.2 by 103.3 um (11073 um2). ``scripts/coupling.py`` prints the
extracted capacitance of each input, and of each folding node, to every other net.

The feedback network of the charge amplifier (Cf, the wide reset switch with its two
dummies, the weak path and the phase inverters) is drawn by ``layout/lc_feedback.py``
in 65.3 by 42.9 um, and the sample-and-hold's switches, phase logic, Cs and isolation
resistor by ``layout/lc_sample_switches.py`` in 64.8 by 113.7 um. In the sign-off run
named above each drawn cell has no error in the kit's KLayout deck or in Magic's full
rules, its LVS matches, and every bench of the channel simulates its extraction. Each
drawn cell has its own configuration with the loop that it belongs to: the charge
amplifier's loop in ``signoff/lucidcolumn_ota.toml`` and ``signoff/lc_feedback.toml``,
and the sample-and-hold's loop in ``signoff/lc_sample_switches.toml``.

.. include:: datasheet_ota_table.rst

.. include:: datasheet_feedback_table.rst

.. include:: datasheet_switches_table.rst

.. figure:: lc_ota_layout.png
   :width: 60%

   The drawn OTA as ``make layout`` writes it from ``layout/lc_ota.py``, the layout that the
   sign-off run named above checks and extracts.

.. figure:: lc_feedback_layout.png
   :width: 50%

   The feedback network as ``make layout`` writes it from ``layout/lc_feedback.py``.

.. figure:: lc_sample_switches_layout.png
   :width: 50%

   The sample-and-hold's switches and Cs as ``make layout`` writes them from
   ``layout/lc_sample_switches.py``.

Crossings
---------

Each block's shortest bench was also run outside CI at the crossings of the
specification's ranges: slow and cold, fast and hot at the low supply, slow at the high
supply, and passives against transistors. The OTA is extracted there, and the two drawn
leaves are their schematics. The table is
written by ``make crossings``, and names the commit that it ran.

.. include:: crossings_table.rst

Rows that are not met, and parts not built yet, are listed in ``signoff/pending``.
