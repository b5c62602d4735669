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
   * - ``reset``, ``reset_fine``, ``sample``, ``flip``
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
   * - ``power_down``
     - logic input
     - from ``lc_control``; high turns every current of the channel off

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
   * - ``sleep``
     - input, asynchronous
     - high asks for sleep at the next read boundary; low wakes the channel
   * - ``calibrate``
     - input, asynchronous
     - a pulse of at least two clock cycles asks for one recalibration at the next read boundary
   * - ``average[1:0]``
     - input
     - dark reads of a recalibration: 0 for one, 1 for four, 2 or 3 for sixteen; steady
       from before ``calibrate`` rises until three cycles after it
   * - ``reset``, ``reset_fine``, ``row_enable``, ``sample``, ``flip``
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
     - high from the end of the search until the next reset, through sleep and recalibration
   * - ``power_down``
     - output
     - to the channel, high while asleep
   * - ``asleep``
     - output
     - high from the sleep's read boundary until the first normal read after the wake

Power-up
--------

Hold ``reset_n`` low until 20 us after the supply has reached 90% of its final value.
The bias needs that long to start at the slowest ramp and corner, and a calibration
that runs on an unsettled bias keeps a wrong code until the next reset.

``reset_n`` is asserted asynchronously and released through a two-register
synchronizer, so every register of the logic leaves reset on the same clock edge
wherever the release falls. Calibration cycle 0 is registered on the third rising edge
after the release, and ``calibration_done`` rises 87 cycles after the release. The
cycles below count from calibration cycle 0:

.. list-table::
   :header-rows: 1

   * - cycles
     - step
   * - 0 to 11
     - flush: ``reset``, ``reset_fine`` and ``row_enable`` closed, so the pixel recharges to
       ``vref`` through the amplifier in unity gain; the comparator is enabled and
       auto-zeroed in cycles 0 to 9
   * - 12 to 18
     - end of the flush, as in cycles 31 to 37 of a normal read, with ``flip`` low because
       the sample-and-hold holds nothing yet
   * - 19 to 42
     - dark read of the pixel, exactly cycles 0 to 23 of a normal read
   * - 43 to 84
     - six search steps of 7 cycles in the hold of that read, MSB first: the trial code is
       applied at the start of a step and the comparator strobes in its last cycle; the
       pixel is flushed meanwhile
   * - 85
     - ``calibration_done`` rises and the half cell turns on
   * - 85 to 91
     - end of the flush, as in cycles 31 to 37 of a normal read; the comparator turns off at
       cycle 92, where the first normal read starts

The half cell stays off during the search, which keeps the largest code whose output
is at or below ``vref``. Turning it on at the end moves the output up by half a step,
so the residual lies within half a step either way. The search never samples again,
and the sample-and-hold's amplifier follows ``vref`` while sampling and ``vtrim`` only
in the hold, so a code set in the hold moves the output exactly as the same code set
before a normal read does.

Normal read
-----------

A normal read takes 38 cycles, and reads follow back to back.

.. list-table::
   :header-rows: 1

   * - cycles
     - ``reset``
     - ``reset_fine``
     - ``row_enable``
     - ``sample``
     - ``flip``
   * - 0 to 1
     - high
     - high
     - low
     - low
     - low
   * - 2 to 7
     - low
     - high
     - low
     - low
     - low
   * - 8
     - low
     - low
     - low
     - low
     - low
   * - 9 to 18
     - low
     - low
     - high
     - low
     - low
   * - 19
     - low
     - low
     - low
     - low
     - low
   * - 20 to 23
     - low
     - low
     - low
     - high
     - low
   * - 24
     - low
     - low
     - low
     - low
     - high
   * - 25 to 30
     - high
     - high
     - high
     - low
     - high
   * - 31 to 36
     - low
     - high
     - high
     - low
     - high
   * - 37
     - low
     - high
     - low
     - low
     - high

The held output is settled for the ADC in cycle 37, the last cycle of the hold. Each
reset that freezes a level opens in two steps. The wide switch opens first, and the
weak path (``reset_fine``, about 700 kohm of res_high_po) stays closed for 600 ns,
about three of its time constants with Cf, so the level frozen on the column is
band-limited. The pixel's own reset level is frozen the same way at the end of the
flush in cycles 31 to 37, where ``row_enable`` opens while ``reset_fine`` is still
closed.

The row switch opens a cycle before sampling starts, so the output line's kick at the
start of sampling reaches the column alone, whose charge is conserved, and never the
pixel. While the sample-and-hold neither samples nor holds (cycles 0 to 19), it clears
the output line to ``vref``, so every read starts sampling from one line level,
whatever the previous read or the line's level at power-up. In the same cycles Cs's top
plate is tied to ``vref`` through the top-plate switch, so clearing the line after a bright
hold cannot pull the top plate below ground and forward-bias its junctions. While the output is held,
the charge amplifier flushes the pixel just read, so a pixel driven far above full
scale is left at ``vref`` and leaves no ghost in the next frame. The wide reset stays
closed for six cycles of that flush, because after an overexposed read the amplifier
needs about four cycles to return from its upper rail at ss, -20 C.

A dark reference read is the first read after calibration. It sees the same interval
since its flush as the calibration's own dark read, so the dark pixel's leakage is
trimmed with the rest.

Sleep and wake
--------------

A capsule imager reads its frame in about 1.2 ms and then waits for the next flash, so
the channel sleeps between frames. Raise ``sleep`` after the last row of a frame. At the
next read boundary (the end of a normal read, of the start-up calibration or of a
recalibration) the logic asserts ``power_down`` and ``asleep`` and parks the channel with
``reset`` and ``reset_fine`` closed and every other phase low. The bias then clamps its
core, opens its start-up injection and pulls its outputs to the supply, so every
amplifier, the trim DAC and the comparator carry no current. The trim code, the half cell
and ``calibration_done`` are kept.

Stop the clock only while ``asleep`` is high. The logic's registers draw several
microamps at 10 MHz, and a clock stopped before ``asleep`` rises can freeze the logic
with the bias on. To wake the channel, restart the clock and then lower ``sleep``. The
logic takes ``sleep`` through two registers, lowers ``power_down`` on the third rising edge
after it falls, waits 100 cycles for the bias and the amplifiers' bias nodes, flushes Cf
for 12 more with ``row_enable`` low, lowers ``asleep`` and starts a normal read on the
115th rising edge after ``sleep`` falls. That first read is as good as any in continuous
readout, and its held output is valid 15.15 us after the first edge. If ``sleep`` rises
again during the wake, the wake completes, one normal read runs, and the channel sleeps at
its end, so wait for ``asleep`` to fall before you raise ``sleep`` again.

Recalibration
-------------

The start-up calibration trims on one dark read, so that read's temporal noise stays in
the code. A recalibration averages several searches. Set ``average``, turn the LEDs off,
and pulse ``calibrate``. At the next read boundary the logic runs a flush and then, for
each dark read, the read up to its hold, the six-step search in the stretched hold and the
end of the flush, as the start-up calibration does:

.. list-table::
   :header-rows: 1

   * - ``average``
     - dark reads
     - cycles
     - time at 10 MHz
   * - 0
     - 1
     - 92
     - 9.2 us
   * - 1
     - 4
     - 311
     - 31.1 us
   * - 2 or 3
     - 16
     - 1187
     - 118.7 us

Each search truncates, so its code lies half a step below the threshold on average. For
N searches whose codes sum to S the logic takes the setting in half steps as
h = floor((2S + 1.5N)/N), sets the code to h >> 1 and the half cell to bit 0 of h. One
search gives the start-up result exactly. The old setting stays in use until the last
search is done. The pixel must stay dark for the whole recalibration. A request made
during sleep or during the start-up calibration is kept and served at the next
boundary, and a recalibration goes before a pending sleep.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient. The
noise figure is an estimate from ``.noise`` (``scripts/noise.py``). Each level frozen
when a switch opens is taken as the charge that passes that switch, integrated over
all frequencies, and referred to the output through Cf (or Cpd/Cf for the pixel's own
levels). The read and hold states are solved with a noiseless DC path across Cf and
Cs that exists only in the estimate, and capacitances are simulated from the
netlist. Because the calibration uses one dark read, the temporal noise
of that read (about the channel's output noise) adds to the trim in silicon. The
transient benches are noise-free and do not show it.

Physical flow of the control logic
----------------------------------

``lc_control``, with the sequencer and the calibration but without the ngspice wrapper,
goes through the stock OpenROAD-flow-scripts flow on the sky130hd cells, from synthesis
to detailed routing. Run it with ``make flow``, which runs the ``flow`` bench of
``signoff/lucidcolumn.toml`` and takes about three minutes on two cores. The
configuration and the constraints are in ``rtl/flow/``. The block synthesizes to 29
registers and about 250 cells after repair, and is placed on a die of 80 by 80 um at 54%
utilization.

The flow repairs timing at a slow and a fast corner at once. The routed block is then
timed at each corner in a session of its own, with parasitics extracted from the routed
layout by the kit's rules for that corner and a 5% derate on cell and net delays (1.05
late, 0.95 early). The kit has no fast view above 1.95 V, so the fast corner stands
30 mV below the top of the supply range. Extrapolated from the ff views at 1.76 and
1.95 V (one point of the delay tables of ``inv_2`` and ``dfrtp_1``), those 30 mV make the
cells 2 to 3% faster, less than the early derate.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty view
     - extraction rules
   * - slow
     - ss, -40 C, 1.60 V
     - maximum
   * - fast
     - ff, -40 C, 1.95 V
     - minimum

The clock is 100 ns from a kit buffer, and ``decision`` and every output are given half
a period outside the block. ``reset_n`` is asynchronous and reaches only the two
registers of the reset synchronizer, so that path is bounded to half a period and has no
removal check. The synchronized reset to every other register is timed as a clocked path.

The figures below are from the sign-off run of commit 5e55f3d in CI, on the routed
layout with extracted parasitics. The detailed router left no violations, where the
specification allows none.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 46.57 ns
     - 48.76 ns
     - at least 0
   * - worst hold slack
     - 0.937 ns
     - 0.204 ns
     - at least 0

The worst setup path runs from ``decision`` to a trim register, and the worst hold path
is a trim register's own feedback at fast. The synchronized reset's recovery to the
sequencer has 97.3 ns of slack at slow, and its removal 0.410 ns at fast.

Verification of the control logic
---------------------------------

The control logic has two Icarus benches, which you run with ``make logic``. It calls
``signoff sim`` on the ``logic`` bench, and so ``scripts/logic.py``, which compiles both
benches with ``iverilog -g2012 -Wall``, takes every compiler warning as an error, and
prints ``failures`` and ``unknown_outputs`` for the rows ``logic_bench`` and
``logic_reset``.

The self-checking bench, ``rtl/lc_control_bench.sv``, runs ``lc_control`` around the
real-number channel model ``model/lc_channel.sv``. The ``logic`` bench runs at tt, slow and
fast, and at each corner ``scripts/logic.py`` first runs the model bench's parameter stage
through the same netlists, so the bench sees that corner's DAC table, trim gain, half cell
and settling times. The script writes one parameter file for each of 70 cases. In 64 of them the untrimmed
offset, split unevenly between the two amplifiers, puts the comparator's threshold at a
quarter, a half or three quarters of the step of one code, so that each code from 0 to
63 is the answer once. The other six lie past the DAC's range at both ends (-150, -60,
-36, 36, 60 and 150 mV), where the search must end at code 0 or 63. The comparator's
offset takes 0.15, -0.15 and 0.05 mV in turn, and every fourth case adds a dark current
of 0.4 nA. The bench works out the trial codes, the decisions and the final code from the
model's own transfer functions, called inside the model, so it judges the logic and not
the model's equations.

Each case runs four sessions. Each starts with ``reset_n`` held low for at least 1.5 us,
while the pixel leaks the charge given below, and released between clock edges.

.. list-table::
   :header-rows: 1

   * - session
     - pixel before the release
     - what follows
   * - 1
     - nothing
     - calibration and six reads (dark, a quarter of full scale, full scale, 2.2 times
       full scale, dark, dark), then ``reset_n`` falls in cycle 14 of the seventh read
   * - 2
     - full scale, 330 fC
     - calibration and three reads (dark, full scale, dark), then ``reset_n`` falls in
       cycle 5 of the fourth read
   * - 3
     - nothing
     - ``reset_n`` falls in cycle 60 of the calibration, in the search
   * - 4
     - its full well, 360 fC
     - calibration and four reads (dark, 2.2 times full scale, dark, half of full scale)

The bench checks the following, and prints each failure with its time and what it
expected.

.. list-table::
   :header-rows: 1

   * - check
     - how
   * - read and calibration phases
     - Every phase output in the middle of every cycle against the tables in Normal read
       and Power-up. The bench takes the sample-and-hold as parked (``sample`` and
       ``flip`` low) in cycles 0 to 18 of the calibration, since it holds nothing before
       the dark read, and cycle 43 as cycle 24 of a normal read.
   * - comparator
     - ``comparator_enable`` high in cycles 0 to 91 and low in every read, ``autozero``
       in cycles 0 to 9, ``strobe`` in the last cycle of each search step
   * - search
     - Code 32 up to cycle 42, the trial code of each step through that step, and the
       final code from cycle 85. The decision at each strobe must be known and equal to
       the one the bench works out.
   * - half cell
     - ``half`` low through the search, and equal to ``calibration_done`` at every change
       and in every cycle
   * - row before sample
     - ``row_enable`` low in the cycle before ``sample`` rises, in every read and in the
       calibration's dark read
   * - dark reference read
     - Within half of the largest trim step (0.53 mV) of the comparator's threshold,
       where the offset lies in the DAC's range
   * - reads
     - The output at cycle 37 of each read up to full scale within 10 uV of the bench's
       transfer, an overexposed read above ``vref`` + 1.1 V, and the dark read after it
       within 50 uV of the dark reference read
   * - reset
     - The reset state (``reset`` and ``reset_fine`` high, trim 32, every other output
       low) 1 ns after ``reset_n`` falls, before any clock edge, in every cycle in reset
       and through the two edges of the reset synchronizer after the release, then a
       calibration from cycle 0
   * - calibration length
     - ``calibration_done`` at cycle 85, 87 cycles after the release, against the
       specification's 100 cycles

Twelve more runs change the mode on one condition, a threshold in the middle of code 40's
step. They raise ``sleep`` at every cycle of a normal read, of the start-up calibration
and of a recalibration of each setting (for sixteen reads, at the first cycle of every
dark read and every cycle of the last), lower it at several points, pulse ``calibrate`` at
every cycle of a read, during sleep and during the start-up calibration, and pull
``reset_n`` low at every cycle of a four-read recalibration and during sleep with the
clock running and stopped. A run fails on a read cut short, a phase that moves while
``asleep`` is high, ``power_down`` rising anywhere but at a read boundary, a setting lost
or changed except by a whole calibration, a first read after a wake before the wait and
flush have passed, and a setting h that differs from the formula, which the bench works
out from the codes that the searches it watched ended on.

The bench ends with ``failures = N``. The bench's own plusarg ``+selftest_wrong_code``
makes it expect the code one above the right one, and the script fails unless that run
gives failures. The planted fault ``half_cell_on_last_trial`` in ``signoff/faults``
turns the half cell on with the last trial code, one step before ``calibration_done``,
and ``rounded_mean_without_half_step`` rounds a recalibration's mean without the half
step that each search loses. Three more self-tests (the half step left out of the
expected setting, a wake expected one cycle long, sleep expected through three
registers) must each give failures.

The reset test, ``rtl/lc_control_reset.sv``, starts ``lc_control`` with every register
and input unknown, as Icarus starts them, and asserts ``reset_n`` with the clock
stopped. It clocks five cycles in reset, releases ``reset_n`` between edges and runs
130 more cycles, through the calibration and the first read, with ``decision`` unknown
until the first strobe. It counts each output bit that is unknown or floating 1 ns after
``reset_n`` falls or 1 ns after any clock edge from then on, and prints
``unknown_outputs = N``.

The results below are from ``signoff sim signoff/lucidcolumn.toml logic --corner tt``
at commit 9ed28c6 with the bench counting the reset synchronizer's edges, on the model
and the RTL in Icarus 13.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - failures, 70 cases
     - 0
   * - failures of the self-test
     - 550
   * - unknown_outputs
     - 0
   * - calibration length
     - 87 cycles from the release in every session that completes
   * - run time
     - 15.9 s, one simulation at a time

With ``half_cell_on_last_trial`` applied to a copy, ``scripts/logic.py`` gave 8908
failures at the same commit.

Channel model
-------------

``model/lc_channel.sv`` is a real-number model of the analog channel in SystemVerilog for
Icarus (``iverilog -g2012``). Its logic ports are the phases of ``lc_control``, the trim code
and the comparator's decision, and it takes the pixel's photocurrent as a real input and
gives ``ca_out`` and ``out`` as real outputs. It reads every parameter from the file named
by ``+parameters=FILE``, one ``name value`` or ``name[index] value`` a line with ``#`` for
comments, and stops on a file that leaves a parameter out, gives one twice or holds a line
that it cannot read. The model bench, ``scripts/model.py``, writes that file as
``lc_channel.parameters`` in its run folder at each corner.

While its row is open, the pixel collects its photocurrent and its leakage, up to
``pixel_full``. A read moves that charge Q onto Cf, and the charge amplifier settles at ::

    ca_out = vref + ca_offset + Q/cf - (1/ca_feedback) * [integral of dv/A_ca(v)]

where the integral runs from the reset level, ``vref + ca_offset``, to ``ca_out``. A_ca is
the amplifier's open-loop gain at its output level, linear in dB between the levels of the
table and flat beyond them, and ``ca_out`` is clipped to ``ca_low`` and ``ca_high``. When
sampling ends, the sample-and-hold keeps vin = ``ca_out`` and holds ::

    out = vin + trim_gain * (dac_shift[trim] + half * dac_half) + sh_offset
              - settle_error * (vin - vref) - (1/sh_feedback) * [integral of dv/A_sh(v)]

with the integral from ``vref`` to ``out``, clipped to ``out_low`` and ``out_high``. The
factor ``trim_gain`` is the (1 + Cp/Cs) of the flip-around stage. While the sample-and-hold
neither samples nor holds, ``out`` is ``vref``. At a rising ``strobe`` the comparator decides
``out - vref + comparator_offset > 0``. Its decision is x while it is disabled or
auto-zeroing, and within ``trim_settle_ns`` of a code change or ``hold_settle_ns`` of any
other move of ``out``.

The model bench measures each parameter at the corner of its run in a block simulation
of its own, with the block's loads from the channel and its bias from ``lc_bias``, the
phases and code bits through kit buffers, and the bench's pixel, column and output line
from the fixture. No parameter is typed in or fitted to the whole-channel sweep.

.. list-table:: Parameters of the channel model
   :header-rows: 1

   * - parameter
     - unit
     - block simulation
   * - ``vref``
     - V
     - the bench's reference, 0.3 V
   * - ``cf``
     - F
     - charge amplifier with both resets and the row open: four steps of 82.5 fC into the
       summing node, 1 us apart; Cf is the charge over the swing plus the input error over
       the feedback factor, the model's own equation solved for Cf
   * - ``ca_feedback``
     - 
     - the same deck: the noise gain from a 10 mV step of ``vref`` with the row open, and
       the pixel's capacitance at ``vref`` over Cf, give Cf/(Cf + Ccol + Cin + Cpd)
   * - ``ca_offset``
     - V
     - read chain (charge amplifier, sample-and-hold and trim DAC), a normal dark read:
       ``ca_out - vref`` where sampling ends, less the pixel's leakage over the read
   * - ``gain_points``, ``gain_level[i]``, ``ca_gain_db[i]``
     - V, dB
     - gain deck: the charge amplifier reading with the pixel and its sample-and-hold load
       sampling, its level set through 100 Mohm across Cf; the gain at 1 Hz is the output
       over the differential input, at 0.3, 0.8 and 1.3 V and in 0.1 V steps to 1.6 V, or
       to 0.15 V below the supply where that is lower
   * - ``sh_gain_db[i]``
     - dB
     - gain deck: the sample-and-hold holding into its line, its level set through 1 Gohm
       to the top plate
   * - ``ca_low``, ``ca_high``, ``out_low``, ``out_high``
     - V
     - gain deck: each output's rails with 50 nA forced through its DC path
   * - ``dac_shift[code]``
     - V
     - trim DAC with the bias block: ``vtrim - vref`` at every code in a DC sweep, half cell off
   * - ``dac_half``
     - V
     - trim DAC: the half cell's shift at code 32
   * - ``trim_gain``
     - 
     - read chain, in the hold of a stretched dark read: the move of ``out`` over that of
       ``vtrim - vref`` from code 31 to 47
   * - ``sh_feedback``
     - 
     - 1/``trim_gain``, Cs/(Cs + Cp)
   * - ``sh_offset``
     - V
     - read chain, the normal dark read: held ``out`` less the sample and less
       ``trim_gain`` times ``vtrim - vref``
   * - ``settle_error``
     - 
     - read chain: 1 less the ratio of a normal read of 300 fC to the same read with
       ``row_enable`` and ``sample`` stretched four times, each less its own dark read
   * - ``hold_settle_ns``
     - ns
     - read chain: the line's settling to 0.1 mV after ``flip``, the longer of a dark and a
       300 fC read
   * - ``trim_settle_ns``
     - ns
     - read chain: the longest settling of the line or of ``vtrim`` to 0.1 mV after the
       codes 31, 47 and 48 in the stretched hold
   * - ``comparator_offset``
     - V
     - comparator with the bias block, its input driven through 10 kohm and the output line:
       minus the trip point after auto-zero, bisected in seven steps over 0.4 mV each way
   * - ``pixel_full``
     - C
     - the bench's pixel: the charge that it takes back when its row closes after five times
       the full-scale light
   * - ``pixel_leakage``
     - A
     - the bench's pixel: its current at ``vref`` from an operating point

The bench then runs the whole channel, ``lc_channel`` with every block as transistors, in
five normal reads from dark to full scale (0, 82.5, 165, 247.5 and 330 fC) after a flush,
with the trim code held at 32 and the half cell on. It runs the model over the same reads
and over a ramp from dark to full scale in 10 fC steps, and prints ``agreement_pct``, the
worst difference of the held output at the end of the hold in % of the 1.1 V full scale,
and ``inl_pct``, the model's largest distance from the line through its dark and full-scale
reads.

The figures below come from ``signoff sim`` of the model bench at commit c87d1a0, one run
at each corner, on the schematic with both OTAs extracted. Each run took 98 to 110 s on
an idle core. An earlier run at tt with the same decks took 168 s while other benches
loaded the machine.

.. list-table:: Model parameters and figures from the block simulations and the sweep
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - ``cf``
     - 300.12 fF
     - 339.85 fF
     - 262.95 fF
   * - ``ca_feedback``
     - 0.1114
     - 0.1177
     - 0.1060
   * - ``ca_offset``
     - 0.993 mV
     - 0.653 mV
     - 1.344 mV
   * - ``sh_offset``
     - -0.490 mV
     - -0.313 mV
     - -0.730 mV
   * - lowest ``ca_gain_db``, ``sh_gain_db`` up to 1.6 V
     - 89.6, 89.7 dB
     - 103.3, 103.3 dB (to 1.4 V)
     - 82.1, 82.1 dB
   * - ``trim_gain``
     - 1.338
     - 1.319
     - 1.364
   * - mean DAC step, ``dac_shift[32]``, ``dac_half``
     - 1.045, -0.024, 0.506 mV
     - 0.873, -0.066, 0.426 mV
     - 1.263, 0.016, 0.606 mV
   * - ``comparator_offset``
     - 3.1 uV
     - 3.1 uV
     - 3.1 uV
   * - ``settle_error``
     - -0.006%
     - 0.011%
     - -0.033%
   * - ``hold_settle_ns``, ``trim_settle_ns``
     - 422, 456 ns
     - 478, 521 ns
     - 346, 392 ns
   * - ``pixel_leakage``, ``pixel_full``
     - 2.7 pA, 974 fC
     - 0.60 pA, 1319 fC
     - 494 pA, 631 fC
   * - ``agreement_pct``
     - 0.110
     - 0.070
     - 0.079
   * - ``inl_pct``
     - 0.0006
     - 0.0006
     - 0.0057

The comparator's offset is the middle of the last bisection interval, 6.25 uV wide, and
sits within it at every corner. The model meets the transistors' dark read within 0.03 mV
at every corner, and lies 0.07 to 0.11% of full scale below their full-scale read. Most of
that is the integration error of the whole-channel sweep at its 5 ns step, as the design
failures note on the channel model shows. Both settling times stay below the 600 ns that
the search allows between a code change and its strobe.

The planted fault ``trim_bits_reversed`` wires the trim DAC of ``lc_channel`` with its code
bits in reverse order. The DAC decks drive ``lc_trim_dac`` directly and give the same
parameters, while the sweep's dark read falls by 43 mV at tt, and ``agreement_pct`` reads
3.94, 3.24 and 4.85 at tt, slow and fast (the faulted copy of ``signoff run --only faults``
at commit ea65f07).

The ``model_calibration`` bench compares the model's calibration with the transistors'.
At each corner it runs the parameter stage, the ``cal`` deck through the same netlists at
reltol 1e-5 (at tt the deck ``benches/recal.sp`` at the default tolerance, which adds a
recalibration of four dark reads after the start-up calibration), and the real control
logic around the model on those parameters. It prints the difference in code and in
residual for the rows ``model_calibration_code`` and ``model_calibration_residual``, and at
tt the same for the recalibration. The model also gives each read a normal draw of the
output noise and each decision one of the comparator's input noise, both from the noise
estimate of the same corner in the same run (``scripts/noise.py``'s steps, and a
``.noise`` of the preamplifier), and the bench runs 1000 draws of an offset spread over
four steps through the start-up calibration and recalibrations of 1, 4 and 16 reads,
printing the share of draws beyond 2 mV and |mean| + 3 sigma of the residual. The model's
``power_down`` input turns its amplifiers and comparator off, and a read or a decision
before its wake time, from the bias's start from the zero-current state in the parameter
stage, comes out wrong. The planted fault ``trim_shift_sign_flipped`` flips the sign of
the model's trim shift, which ``model_agreement`` at code 32 does not see, and fails
``model_calibration_code_fast``.

Two records too long for CI are made on the model. ``make linearity`` runs the model bench
at each corner, then the model over a ramp from dark to 130% of full scale in 1 fC steps,
and writes the transfer curve and its INL to ``doc/records/linearity.csv`` and
``linearity.txt``. ``make calibration-statistics`` runs the bench's parameter stage
(``--at parameter_stage=1``) over ten mismatch samples at each corner, then 1000
calibrations of ``lc_control`` around the model a corner, each with its parameters drawn
from the spread of those samples, and writes the residual dark offset of the dark
reference read as a histogram to ``doc/records/calibration_statistics.csv`` and its
summary to ``calibration_statistics.txt``.

In the linearity record made at commit a88e165, the model's INL up to full scale is
0.0006, 0.0006 and 0.0057% of full scale at tt, slow and fast, and only the fast corner's
curve clips below 130% of full scale, at 1.864 V from 410 fC. In the calibration record
made at commit e6e2802, the worst residual dark offset is -1.13, -0.95 and -1.09 mV at tt,
slow and fast, with none of the 3000 draws beyond the specification's 2 mV and no strobe
of an unsettled comparator. Both records are of the model, and the model has no temporal
noise, so the calibration record leaves out the noise of the one dark read that the
search uses.
