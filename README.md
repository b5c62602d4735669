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

Every figure below is from the sign-off run of commit 7c48eaa on a clean clone (`.ci/run`,
which runs `signoff run` on the four configurations in `signoff/` at tt, slow and fast),
which ended «VERDICTS». The charge amplifier's and the sample-and-hold's OTAs
(`layout/lc_ota.py`), the charge amplifier's feedback network (`lc_feedback`,
`layout/lc_feedback.py`) and the sample-and-hold's switches, phase logic and Cs
(`lc_sample_switches`, `layout/lc_sample_switches.py`) are simulated extracted from their
drawn layouts (capacitance only) in every bench. The bias block, trim DAC and comparator
are their schematics, and the logic runs in Icarus. The rows marked drawn OTA, drawn
feedback network and drawn switches judge each drawn cell's loop in its own
configuration. The `model_agreement` row compares the real-number model with that same
whole channel, and `inl` is a figure of the model alone. The `logic` rows come from the
RTL in Icarus, and the `flow` rows from the routed logic on sky130hd, where each slack is
printed first at the slow corner and then at the fast one, both under signoff's tt. A
range gives the least and the greatest figure over corners, mismatch samples (ten fixed
seeds a corner, with the nominal run) and configurations. Rows below the line are the
design's own budgets. The stretch row `inl` gates nothing. `signoff/pending` lists the
rows that are not met, with their figures and the attempts made. The table predates the
sleep and recalibration modes; their figures are in the datasheet's section on them and
in the design review.

<!-- results table, written by scripts/results_table.py -->
| row | limit | result | bench | status |
| --- | --- | --- | --- | --- |
| main_typical | at most 1 % of full scale | 0.0222 (tt) | `frame`, tt | met |
| main | at most 1 % of full scale | 0.0222 (tt) to 0.039 (fast) | `frame`, tt, slow, fast | met |
| swing | at least 1.1 V | 1.175 (slow) to 1.498 (fast) | `swing`, tt, slow, fast | met |
| settling | at most 1000 ns | 439.8 (fast) to 743.4 (slow) | `settle`, tt, slow, fast | met |
| dark_offset | at least -2, at most 2 mV | -0.8845 (fast sample 5) to 0.5274 (slow sample 2) | `cal`, tt, slow, fast, 10 seeds | met |
| calibration_time | at most 100 cycles | 87 (tt) | `cal`, tt, slow, fast | met |
| noise | at most 800 uV rms | 442 (slow) to 603.5 (fast) | `noise`, tt, slow, fast | met |
| power | at most 470 uW | 296.6 (tt) | `frame`, tt | met |
| startup | at most 20 us | 0 (tt ramp=100u) to 6.693 (slow ramp=1u) | `startup`, tt, slow, fast | met |
| stability_charge_amp | at least 60 degrees | 77.6 (fast) to 92.85 (tt) | `loop_ca`, tt, slow, fast | met |
| stability_charge_amp, drawn OTA | at least 60 degrees | 77.6 (fast) to 92.85 (tt) | `loop_ca` on the OTA's own configuration, tt, slow, fast | met |
| stability_charge_amp, drawn feedback network | at least 60 degrees | 77.6 (fast) to 92.85 (tt) | `loop_ca` on lc_feedback's own configuration, tt, slow, fast | met |
| stability_sample_hold | at least 60 degrees | 102.7 (slow) to 107.8 (tt) | `loop_sh`, tt, slow, fast | met |
| stability_sample_hold, drawn switches | at least 60 degrees | 102.7 (slow) to 107.8 (tt) | `loop_sh` on lc_sample_switches' own configuration, tt, slow, fast | met |
| model_agreement | at most 1 % of full scale | 0.1665 (slow) to 0.4015 (fast) | `model`, tt, slow, fast | met |
| inl | at most 0.1 % of full scale | 0.0001 (slow) to 0.0028 (fast) | `model`, tt, slow, fast | printed (stretch) |
| logic_bench | at most 0 failures | 0 (tt) | `logic`, tt | met |
| logic_reset | at most 0 outputs | 0 (tt) | `logic`, tt | met |
| flow_routing | at most 0 violations | 0 (tt) | `flow`, tt | met |
| flow_setup | at least 0 ns | 46.57 (tt) to 48.76 (tt) | `flow`, tt | met |
| flow_hold | at least 0 ns | 0.2042 (tt) to 0.937 (tt) | `flow`, tt | met |
| | | | | |
| settled_read | at most 0.1 % of the read | 0.0001623 (tt) to 0.001826 (slow) | `settle`, tt, slow, fast | met |
| settling_margin | at most 900 ns | 439.8 (fast) to 743.4 (slow) | `settle`, tt, slow, fast | met |
| settling_margin_mismatch | at most 900 ns | 673.6 (slow sample 5) to 798.3 (slow sample 1) | `settle`, slow, 10 seeds | met |
| restart | at most 20 us | 6.017 (fast) to 6.754 (slow) | `restart`, tt, slow, fast | met |
| top_plate_low | at least -0.3 V | -0.08454 (fast) to 0.06482 (slow) | `frame`, tt, slow, fast | met |
| dark_offset_mean | at least -0.3, at most 0.3 mV | -0.2748 (fast, mean of 10 samples) to 0.08985 (slow, mean of 10 samples) | `cal`, tt, slow, fast, 10 seeds | met |
| untrimmed_offset | at least -22, at most 22 mV | -4.214 (slow sample 10) to 8.198 (fast sample 5) | `cal`, tt, slow, fast, 10 seeds | met |
| dark_offset_line_low | at least -2, at most 2 mV | -0.4589 (tt) to 0.5247 (slow) | `frame`, tt, slow, fast | met |
| dark_after_full | at least -0.5, at most 0.5 mV | -0.0029 (fast) to -0.0006 (slow) | `frame`, tt, slow, fast | met |
| dark_after_overexposed | at least -0.5, at most 0.5 mV | -0.0026 (fast) to 0.017 (slow) | `frame`, tt, slow, fast | met |
| held_ripple_frame | at most 1 mV | 0.002173 (slow) to 0.004092 (fast) | `frame`, tt, slow, fast | met |
| held_ripple_swing | at most 1 mV | 0.005487 (slow) to 0.1239 (fast) | `swing`, tt, slow, fast | met |
| stability_charge_amp_mismatch | at least 66 degrees | 75.32 (fast sample 8) to 95.76 (tt sample 4) | `loop_ca`, tt, slow, fast, 10 seeds | met |
| saturation_margin | at least 50 mV | 31.75 (slow sample 4) to 80.77 (slow sample 10) | `loop_ca`, slow, fast, 10 seeds | open, pending |
| stability_sample_hold_mismatch | at least 60 degrees | 93.12 (slow sample 1) to 109.7 (tt sample 7) | `loop_sh`, tt, slow, fast, 10 seeds | met |
| comparator_offset | at least -400, at most 400 uV | -18.31 (tt sample 1) to 13.92 (tt sample 6) | `comparator`, tt, 10 seeds | met |
| dac_step | at least 0.7, at most 1.3 mV | 0.8722 (slow) to 1.263 (fast) | `dac`, tt, slow, fast | met |
| dac_range | at least 22 mV | 22.9 (slow sample 1) to 42.31 (fast sample 5) | `dac`, tt, slow, fast, 10 seeds | met |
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

Draw the OTA and the two leaves of the signal path, which writes `build/layout/lc_ota.gds`,
`lc_feedback.gds` and `lc_sample_switches.gds` and their pictures in `doc/`:

```
make layout
```

Run the tests, which are the script tests and `signoff run` on every configuration in
`signoff/`:

```
make test
```

`make test` runs every bench of `signoff/lucidcolumn.toml` at the three corners, with
ten mismatch samples a corner for the dark offset, both loop benches and the bias's wake
from `power_down`, and ten at slow for settling. The frame bench sleeps and wakes the
channel, the sleep bench takes its current over a 100 ms sleep, the logic bench runs on
the model bench's parameters of each corner, and the model calibration bench compares
the model's start-up calibration and a four-read recalibration with the transistors and
runs the model's calibration statistics with noise. Five planted faults run with them. It
also checks, extracts and runs the loop bench of each drawn cell in its own
configuration (`lucidcolumn_ota`, `lc_feedback` and `lc_sample_switches`), with the
planted layout faults of the OTA and the feedback network. For commit 7c48eaa the whole
of CI took 25 min 5 s on 8 cores and 157.7 CPU-minutes, timed with `/usr/bin/time` on a
clean clone, against 164.3 CPU-minutes for commit 8166d69 on the same machine, and one `cal` run, the one repeated most (33 times), took about 100 s.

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
| `layout/` | the gdstk scripts of the drawn OTA, feedback network and sample-and-hold switches, and the drawing module they share |
| `scripts/` | measurement, noise and datasheet scripts |
| `tests/` | tests of the scripts, with their known-answer inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the specification's limits, the pending list and the planted faults |
| `doc/` | user guide, datasheet, design review, design failures, gm/ID tables, plots, and the model's records |
