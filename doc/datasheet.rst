lucidcolumn datasheet
=====================

The channel reads one column of a passive-pixel imager by recharge sampling and trims
its own dark offset at power-up. Every figure below is from the whole channel with both
OTAs extracted from the drawn layout (capacitance only), every other block as its
schematic, and the control logic running in Icarus inside ngspice, at the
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

The figures below are drawn by ``scripts/datasheet_plots.py`` from the same sign-off run,
from the crossings run named under Crossings, and from the two records of the model that
``make linearity`` and ``make calibration-statistics`` write to ``doc/records``. Each
caption names its run and whether it comes from the model, the schematic or the
extracted OTA.

.. include:: datasheet_figures.rst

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
1.60 V, -40 C) and the fast corner (ff, 1.95 V, -40 C) with a 5% derate. Their rows are in
the table above, and the user guide lists what each bench checks.

Drawn OTA
---------

The charge amplifier's OTA is drawn by ``layout/lc_ota.py`` with a common-centroid
input pair and dummies at both ends, the folding sinks and the top mirror matched the
same way, and its compensation and decoupling capacitors as kit MIM over the rows. It
takes 72.0 by 102.0 um (7346 um2). In the sign-off run named above it has no error in
the kit's KLayout deck or in Magic's full rules, its LVS matches, and both OTAs of the
channel are simulated from its extraction. The charge amplifier's loop with the OTA
extracted is judged in its own configuration, ``signoff/lucidcolumn_ota.toml``:

.. include:: datasheet_ota_table.rst

.. figure:: lc_ota_layout.png
   :width: 60%

   The drawn OTA as ``make layout`` writes it from ``layout/lc_ota.py``, the layout that the
   sign-off run named above checks and extracts.

Crossings
---------

Each block's shortest bench was also run outside CI at the crossings of the
specification's ranges: slow and cold, fast and hot at the low supply, slow at the high
supply, and passives against transistors. The OTA is extracted there too. The table is
written by ``make crossings``, and names the commit that it ran.

.. include:: crossings_table.rst

Rows that are not met, and parts not built yet, are listed in ``signoff/pending``.
