# lucidcolumn

lucidcolumn is a self-calibrating column readout channel for the passive-pixel imager
of a capsule-endoscope chip, on SKY130 at 1.8 V. It reads a pixel by recharge
sampling: a charge amplifier holds the column at `vref`, so closing the row switch
resets the photodiode and moves its charge onto a 300 fF feedback capacitor. A
flip-around sample-and-hold drives the result onto the output line of the column ADC.
At power-up the SystemVerilog control logic flushes a dark pixel, reads it, and trims
the dark output to `vref` with a 6-bit successive-approximation search on a trim DAC.

```
 pixel ─ column ─┬─[charge amplifier]─ ca_out ─[sample-and-hold]─ out ─┬─ output line (ADC)
 (row switch)    │  lc_charge_amp                lc_sample_hold   ▲     │
                 │  Cf 300 fF                    Cs 0.5 pF        │     └─[comparator]── decision
                 │                                                │ vtrim   lc_comparator    │
        vref ────┴────────────────────────────[trim DAC]──────────┘                          │
                                               lc_trim_dac ◄── trim[5:0], half ◄─[lc_control]◄┘
           [lc_bias: beta multiplier] ── bias currents to every block       clock, reset_n
```

Every block is a hand-written transistor-level subcircuit in `circuits/`, sized from
the gm/ID tables in `doc/gmid/` (made by `make gmid`). The control logic is in `rtl/`
and runs inside ngspice through `d_cosim` with Icarus Verilog. The user guide,
`doc/user_guide.rst`, gives the ports, the power-up rule and the read timing.

## Results

RESULTS_TABLE

## Running it

You need ngspice 45 with its `d_cosim` Icarus interface, Icarus Verilog 13, GNU make,
Python 3.11, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that
judges the project against its limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure left is on the
pending list, `signoff/pending`.

Set up and run the main job, the whole channel calibrating and reading its pixel
pattern at the typical corner, with a plot in `doc/frame_tt.png`:

```
make setup
make frame
```

Run the tests, which are the script tests and `signoff run` on every configuration in
`signoff/`:

```
make test
```

RUN_TIME

## Layout of the repository

| folder | holds |
| --- | --- |
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice testbenches, one for each figure, and their shared fixture |
| `rtl/` | the control logic |
| `scripts/` | measurement, noise and datasheet scripts |
| `tests/` | tests of the scripts, with their known-answer inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits, the pending list and the planted faults |
| `doc/` | user guide, design review, design failures, gm/ID tables, plots |
