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

Every figure below is from the sign-off run of commit 5e55f3d in CI (`signoff run`
on both configurations in `signoff/`, at tt, slow and fast), which ended `SIGNOFF PASS`
on both. The charge amplifier's and the sample-and-hold's OTAs are simulated extracted
from the drawn layout (`layout/lc_ota.py`, capacitance only). Every other block is its
schematic, and the logic runs in Icarus. The row marked drawn OTA judges the charge
amplifier's loop with the OTA extracted in `signoff/lucidcolumn_ota.toml`. The
`model_agreement` row compares the real-number model with that same whole channel, and
`inl` is a figure of the model alone. The `logic` rows come from the RTL in Icarus, and
the `flow` rows from the routed logic on sky130hd, where each slack is printed first at
the slow corner and then at the fast one, both under signoff's tt. A range gives the
least and the greatest figure over corners, mismatch samples (ten fixed seeds a corner,
with the nominal run) and configurations. Rows below the line are the design's own
budgets. The stretch row `inl` gates nothing. `signoff/pending` is empty.

<!-- results table, written by scripts/results_table.py -->
| row | limit | result | bench | status |
| --- | --- | --- | --- | --- |
| main_typical | at most 1 % of full scale | 0.0217 (tt) | `frame`, tt | met |
| main | at most 1 % of full scale | 0.0217 (tt) to 0.0765 (fast) | `frame`, tt, slow, fast | met |
| swing | at least 1.1 V | 1.231 (slow) to 1.539 (fast) | `swing`, tt, slow, fast | met |
| settling | at most 1000 ns | 585.4 (fast) to 997.9 (slow) | `settle`, tt, slow, fast | met |
| dark_offset | at least -2, at most 2 mV | -0.8572 (fast sample 8) to 0.8433 (fast sample 2) | `cal`, tt, slow, fast, 10 seeds | met |
| calibration_time | at most 100 cycles | 87 (tt) | `cal`, tt, slow, fast | met |
| noise | at most 800 uV rms | 492.7 (slow) to 652.6 (fast) | `noise`, tt, slow, fast | met |
| power | at most 470 uW | 170.3 (tt) | `frame`, tt | met |
| startup | at most 20 us | 0 (tt ramp=10u) to 4.839 (slow ramp=1u) | `startup`, tt, slow, fast | met |
| stability_charge_amp | at least 60 degrees | 64.02 (fast) to 88.57 (tt) | `loop_ca`, tt, slow, fast | met |
| stability_charge_amp, drawn OTA | at least 60 degrees | 64.02 (fast) to 88.57 (tt) | `loop_ca` on the OTA's own configuration, tt, slow, fast | met |
| stability_sample_hold | at least 60 degrees | 89.92 (slow) to 98.86 (slow) | `loop_sh`, tt, slow, fast | met |
| model_agreement | at most 1 % of full scale | 0.0697 (slow) to 0.1097 (tt) | `model`, tt, slow, fast | met |
| inl | at most 0.1 % of full scale | 0.0006 (tt) to 0.0057 (fast) | `model`, tt, slow, fast | printed (stretch) |
| logic_bench | at most 0 failures | 0 (tt) | `logic`, tt | met |
| logic_reset | at most 0 outputs | 0 (tt) | `logic`, tt | met |
| flow_routing | at most 0 violations | 0 (tt) | `flow`, tt | met |
| flow_setup | at least 0 ns | 46.57 (tt) to 48.76 (tt) | `flow`, tt | met |
| flow_hold | at least 0 ns | 0.2042 (tt) to 0.937 (tt) | `flow`, tt | met |
| | | | | |
| settled_read | at most 0.1 % of the read | 0.03145 (slow) to 0.06997 (fast) | `settle`, tt, slow, fast | met |
| dark_offset_mean | at least -0.3, at most 0.3 mV | -0.268 (fast, mean of 10 samples) to 0.1344 (slow, mean of 10 samples) | `cal`, tt, slow, fast, 10 seeds | met |
| untrimmed_offset | at least -22, at most 22 mV | -5.327 (slow sample 9) to 8.429 (fast sample 1) | `cal`, tt, slow, fast, 10 seeds | met |
| dark_offset_line_low | at least -2, at most 2 mV | -0.2372 (slow) to 0.2464 (fast) | `frame`, tt, slow, fast | met |
| dark_after_full | at least -0.5, at most 0.5 mV | -0.0903 (slow) to -0.0004 (fast) | `frame`, tt, slow, fast | met |
| dark_after_overexposed | at least -0.5, at most 0.5 mV | 0.0087 (fast) to 0.0478 (tt) | `frame`, tt, slow, fast | met |
| held_ripple_frame | at most 1 mV | 3.808e-05 (slow) to 0.001562 (tt) | `frame`, tt, slow, fast | met |
| held_ripple_swing | at most 1 mV | 0.001735 (slow) to 0.005751 (fast) | `swing`, tt, slow, fast | met |
| stability_charge_amp_mismatch | at least 60 degrees | 61.94 (fast sample 5) to 90.03 (tt sample 6) | `loop_ca`, tt, slow, fast, 10 seeds | met |
| stability_sample_hold_mismatch | at least 60 degrees | 68.56 (fast sample 5) to 103.6 (tt sample 5) | `loop_sh`, tt, slow, fast, 10 seeds | met |
| comparator_offset | at least -400, at most 400 uV | -18.31 (tt sample 1) to 13.92 (tt sample 6) | `comparator`, tt, 10 seeds | met |
| dac_step | at least 0.7, at most 1.3 mV | 0.8722 (slow) to 1.263 (fast) | `dac`, tt, slow, fast | met |
| dac_range | at least 22 mV | 23.05 (slow sample 1) to 44.03 (fast sample 5) | `dac`, tt, slow, fast, 10 seeds | met |
<!-- end of results table -->

## Running it

You need ngspice 45 with its `d_cosim` Icarus interface, Icarus Verilog 13, GNU make,
Python 3.11 with the pinned packages of `requirements.txt`, Magic, Netgen and KLayout
for the layout checks, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for
the logic's flow, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool
that judges the project against its limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure left is on the
pending list, `signoff/pending`.

Set up and run the main job, the whole channel calibrating and reading its pixel
pattern at the typical corner, with a plot in `doc/frame_tt.png`:

```
make setup
make frame
```

Draw the OTA, which writes `build/layout/lc_ota.gds` and the picture
`doc/lc_ota_layout.png`:

```
make layout
```

Run the tests, which are the script tests and `signoff run` on every configuration in
`signoff/`:

```
make test
```

`make test` runs every bench of `signoff/lucidcolumn.toml` at the three corners, with
ten mismatch samples a corner for the dark offset and both loop benches, and the model,
logic and flow benches with their three planted faults. It then checks and extracts the
drawn OTA and runs its loop bench and its planted fault. For commit 5e55f3d the whole of
CI took 18 min 15 s on 8 cores, timed with `time`. Under that load one `cal` run, the
one repeated most (33 times), took 67 to 109 s, one `frame` run 466 to 486 s, one
`model` run 130 to 138 s, the `flow` bench 148 s and the `logic` bench 24 s (from the
run folders' file times).

You can run the model, logic and flow benches alone with `make model` (the model against
the transistors at tt), `make logic` and `make flow`.

After a sign-off run, `make results` writes the table above into this README from
`build/signoff`. After a crossings run too, `make datasheet RUN="the sign-off run of
commit ... in CI" CROSSINGS_RUN="make crossings at commit ..."` writes the datasheet's
tables and plots, naming both runs.

Two records too long for CI run on the model, and write their results with the command
and commit that made them to `doc/records/`, failures too. `make linearity` gives the
transfer curve and INL at each corner, and `make calibration-statistics` the residual
dark offset of 1000 calibrations a corner over offset and mismatch draws.

`make crossings` runs each block's shortest bench outside CI at the crossings of the
specification's ranges and writes `doc/crossings_table.rst`.

## Layout of the repository

| folder | holds |
| --- | --- |
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice testbenches, one for each figure, their shared fixture, and the crossings configuration |
| `rtl/` | the control logic, its bench, reset test and flow configuration |
| `model/` | the real-number model of the channel and its Icarus benches |
| `layout/` | the gdstk script of the drawn OTA |
| `scripts/` | measurement, noise and datasheet scripts |
| `tests/` | tests of the scripts, with their known-answer inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the specification's limits, the pending list and the planted faults |
| `doc/` | user guide, datasheet, design review, design failures, gm/ID tables, plots, and the model's records |
