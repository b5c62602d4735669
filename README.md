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

Every figure is from the schematic, with every block as transistors and the logic in
Icarus, from the sign-off run of commit 70a8e01 in CI (`signoff run
signoff/lucidcolumn.toml` at tt, slow and fast, ten fixed mismatch seeds for the dark
offset and the comparator). A range gives the least and the greatest figure over
corners, samples and configurations. Rows marked open are not met yet and stand in
`signoff/pending` with the parts not built yet; the last four rows are the design's own
budgets. `doc/frame_tt.png` shows the frame bench at tt from the same run.

| row | limit | result | bench and corners | status |
| --- | --- | --- | --- | --- |
| main_typical | at most 1 % of full scale | 0.1088 (tt) | `frame`, tt | met |
| main | at most 1 % of full scale | 0.0928 (slow) to 0.1887 (fast) | `frame`, fast, slow, tt | met |
| swing | at least 1.1 V | 1.238 (slow) to 1.591 (fast) | `swing`, fast, slow, tt | met |
| settling | at most 1000 ns | 566.7 (fast) to 934.3 (slow) | `settle`, fast, slow, tt | met |
| dark_offset | at least -2 and at most 2 mV | -2.261 (tt sample 1) to 0.6899 (slow sample 2) | `cal`, fast, slow, tt | open |
| calibration_time | at most 100 cycles | 86 (fast) to 86 (tt) | `cal`, fast, slow, tt | met |
| noise | at most 800 uV rms | 881.8 (slow) to 1624 (fast) | `noise`, fast, slow, tt | open |
| power | at most 470 uW | 188.4 (tt) | `frame`, tt | met |
| startup | at most 20 us | 0 (fast ramp=100u) to 4.839 (slow ramp=1u) | `startup`, fast, slow, tt | met |
| stability_charge_amp | at least 60 degrees | 59.86 (fast) to 89.46 (slow) | `loop_ca`, fast, slow, tt | open |
| stability_sample_hold | at least 60 degrees | 63.01 (fast) to 72.58 (slow) | `loop_sh`, fast, slow, tt | met |
| model_agreement | at most 1 % of full scale | not built | `model` | pending |
| inl | at most 0.1 % of full scale | not built | `model` | pending |
| logic_bench | at most 0 failures | not built | `logic` | pending |
| logic_reset | at most 0 outputs | not built | `logic` | pending |
| flow_routing | at most 0 violations | not built | `flow` | pending |
| flow_setup | at least 0 ns | not built | `flow` | pending |
| flow_hold | at least 0 ns | not built | `flow` | pending |
| settled_read | at most 0.1 % of the read | 0.02581 (tt) to 0.05234 (slow) | `settle`, fast, slow, tt | met |
| comparator_offset | at least -400 and at most 400 uV | -28.38 (tt sample 3) to 24.35 (tt sample 1) | `comparator`, tt | met |
| dac_step | at least 0.7 and at most 1.3 mV | 0.8257 (slow) to 1.218 (fast) | `dac`, fast, slow, tt | met |
| dac_range | at least 22 mV | 25.27 (slow) to 39.14 (fast) | `dac`, fast, slow, tt | met |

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

`make test` runs every bench of `signoff/lucidcolumn.toml` at the three corners, with
ten mismatch samples a corner for the dark offset: 22 minutes on 8 cores in CI for commit 70a8e01, and 26 to 28 minutes when other simulations shared the machine. One `cal` run, the longest
that is repeated (33 times), took 2 min 22 s of one core at tt
(`signoff sim signoff/lucidcolumn.toml cal --corner tt --samples 0`, with other
simulations sharing the machine), and one `frame` run about 7 minutes.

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
