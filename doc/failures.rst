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
   is switched instead, and the bias reaches the tails through a transmission gate.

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
