lucidcolumn datasheet
=====================

The channel reads one column of a passive-pixel imager by recharge sampling and trims
its own dark offset at power-up. Every figure below is from the schematic, with every
block as transistors and the control logic running in Icarus inside ngspice, at the
specification's corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high
resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors).
Mismatch rows use fixed seeds. The table is written by ``scripts/datasheet.py`` from
the figures of a sign-off run, and names that run.

.. include:: datasheet_table.rst

The noise figure is an estimate from ``.noise`` in the read and hold states plus the
kT/C of each reset and sampling event, because ngspice has no periodic noise
analysis. The transient benches are noise-free, so the residual dark offset does not
include the temporal noise of the one dark read that the calibration uses, which is
about the channel's output noise.

Rows that are not met, and parts not built yet, are listed in ``signoff/pending``.
