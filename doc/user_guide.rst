lucidcolumn user guide
======================

lucidcolumn reads one column of a passive-pixel imager by recharge sampling. A charge
amplifier holds the column at ``vref``, so closing a pixel's row switch recharges the
photodiode to ``vref`` and moves its photocharge Q onto the 300 fF feedback capacitor.
A flip-around sample-and-hold stores the result and drives the output line to the
column ADC. The output rises from the dark level as light increases, as
``vref + Q/Cf``.

At power-up the control logic flushes the dark pixel, reads it, and runs a 6-bit
successive-approximation search on a trim DAC that shifts the sample-and-hold's
reference, until the dark output equals ``vref``. Every offset of the chain (both
amplifiers, the switches' charge injection and the dark pixel's leakage over one read)
is trimmed by that one code.

Ports
-----

The channel's analog top level is ``lc_channel`` in ``circuits/lc_channel.spice``. The
control logic is ``lc_control`` in ``rtl/``.

.. list-table:: ``lc_channel``
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``vref``
     - input
     - reference, 0.30 V from a low-impedance source
   * - ``column``
     - analog
     - column line of the pixel array
   * - ``out``
     - analog output
     - output line to the column ADC, up to 2 pF
   * - ``reset``, ``sample``, ``flip``
     - logic input
     - read phases from ``lc_control``
   * - ``autozero``, ``strobe``, ``comparator_enable``
     - logic input
     - calibration comparator phases
   * - ``trim5`` to ``trim0``, ``half``
     - logic input
     - trim code, MSB first, and the half-step cell
   * - ``decision``
     - logic output
     - comparator result, high when ``out`` is above ``vref``

.. list-table:: ``lc_control``
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clock``
     - input
     - 10 MHz
   * - ``reset_n``
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - ``decision``
     - input
     - from the channel
   * - ``reset``, ``row_enable``, ``sample``, ``flip``
     - output
     - read phases; ``row_enable`` drives the selected row's switch
   * - ``autozero``, ``strobe``, ``comparator_enable``
     - output
     - comparator phases, active during calibration only
   * - ``trim[5:0]``, ``half``
     - output
     - trim code, held after calibration
   * - ``calibration_done``
     - output
     - high from the end of the search until the next reset

Power-up
--------

Hold ``reset_n`` low until 20 us after the supply has reached 90% of its final value.
The bias needs that long to start at the slowest ramp and corner, and a calibration
that runs on an unsettled bias keeps a wrong code until the next reset.

Calibration takes 86 clock cycles from the release of ``reset_n``:

.. list-table::
   :header-rows: 1

   * - cycles
     - step
   * - 0 to 11
     - flush: ``reset`` and ``row_enable`` closed, so the pixel recharges to ``vref`` through
       the amplifier in unity gain; the comparator is enabled and auto-zeroed
   * - 12 to 25
     - dark read of the pixel, sampled but not held
   * - 26 to 85
     - six search steps of 10 cycles, MSB first: the trial code is applied, the
       sample-and-hold samples again (3 cycles) and flips (6 cycles), and the comparator
       strobes in the last cycle
   * - 86
     - ``calibration_done`` rises, the half cell turns on and the comparator turns off

The half cell stays off during the search, which keeps the largest code whose output
is at or below ``vref``. Turning it on at the end moves the output up by half a step,
so the residual lies within half a step either way.

Normal read
-----------

After calibration the logic flushes the pixel once (12 cycles), then reads back to
back, 24 cycles a read.

.. list-table::
   :header-rows: 1

   * - cycles
     - ``reset``
     - ``row_enable``
     - ``sample``
     - ``flip``
   * - 0 to 1
     - high
     - low
     - low
     - low
   * - 2 to 9
     - low
     - high
     - low
     - low
   * - 10 to 11
     - low
     - high
     - high
     - low
   * - 12 to 13
     - low
     - low
     - high
     - low
   * - 14 to 22
     - high
     - high
     - low
     - high
   * - 23
     - high
     - low
     - low
     - high

The output is valid for the ADC from cycle 14 to cycle 23. From cycle 0 to cycle 9 the
sample-and-hold's amplifier parks in unity gain at the trim level, so it starts each
flip from there rather than from the previous read's output. While the output is held,
the charge amplifier flushes the pixel just read with ``reset`` and ``row_enable`` both
closed, so a pixel driven far above full scale is left at ``vref`` and leaves no ghost
in the next frame. The row switch opens two cycles before sampling ends, so its charge
injection is part of every sampled level, the calibration's included, and the charge
amplifier settles from it before the sample is taken.

A dark reference read is the first read after calibration. It sees the same interval
since its flush as the calibration's own dark read, so the dark pixel's leakage is
trimmed with the rest.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient. The
noise figure is an estimate from ``.noise`` in the read and hold states, plus the kT/C
of each reset and sampling event with capacitances simulated from the netlist
(``scripts/noise.py``). Because the calibration uses one dark read, the temporal noise
of that read (about the channel's output noise) adds to the trim in silicon. The
transient benches are noise-free and do not show it.
