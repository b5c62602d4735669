* charge amplifier loop gain
.include fixture.spice
.include ../circuits/lc_bias.spice
.include ../circuits/lc_charge_amp.spice
.include ../circuits/lc_sample_hold.spice

* supplies and references
Vdd vdd 0 {vdd}
Vref vref 0 dc 0.3 ac 1
Vrefsh vrefsh 0 dc 0.3
Vtrim vtrim 0 dc 0.3

* bias from the channel's own block, its other outputs into consumer diodes
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac 0 lc_bias
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases through kit buffers, levels set per configuration
Vreset reset_in 0 dc 0
Vfine fine_in 0 dc 0
Vrow row_in 0 dc 0
Vsample sample_in 0 dc 0
Vflip flip_in 0 dc 0
XBRST reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
XBFINE fine_in 0 0 vdd vdd reset_fine sky130_fd_sc_hd__buf_2
XBROW row_in 0 0 vdd vdd row_enable sky130_fd_sc_hd__buf_2
XBSMP sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
XBFLP flip_in 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2

* column line and pixel from the common fixture
xcolumn column column_far 0 tb_column
xpixel pixel column_far row_enable 0 tb_pixel

* Hold the operating point of the read with a slow path across Cf, far below the loop's band, and set the output level with a column current.
Rhold column ca_out 100meg
Iphoto column 0 dc 0

* amplifier and its sample-and-hold load
XCA column ca_out vref reset reset_fine ibias_ca vdd 0 lc_charge_amp
XSH ca_out line vrefsh vtrim sample flip ibias_sh vdd 0 lc_sample_hold

* output line
xline line line_far 0 tb_output_line

.control
set num_threads=1
set names = ( reset fine fine_pixel flush read_dark read_half read_full )
let high = @vdd[dc]

* Measure the return ratio from the non-inverting input, T = H / (1 - H) with H = v(column) / v(vref), exact while the amplifier responds only to its differential input.
foreach index 1 2 3 4 5 6 7
  alter Vreset dc = 0
  alter Vfine dc = 0
  alter Vrow dc = 0
  alter Vsample dc = 0
  alter Vflip dc = 0
  alter Iphoto dc = 0
  * wide reset switch in reset and flush
  if $index = 1
    alter Vreset dc = $&high
  end
  if $index = 4
    alter Vreset dc = $&high
  end
  * weak path in every state but the read
  if $index <= 4
    alter Vfine dc = $&high
  end
  * pixel attached at the end of a flush, in the flush and in the read
  if $index >= 3
    alter Vrow dc = $&high
  end
  * output valid while a pixel is flushed
  if $index = 3
    alter Vflip dc = $&high
  end
  if $index = 4
    alter Vflip dc = $&high
  end
  * sample-and-hold sampling in the read, at three output levels
  if $index >= 5
    alter Vsample dc = $&high
  end
  if $index = 6
    alter Iphoto dc = 5.5n
  end
  if $index = 7
    alter Iphoto dc = 11n
  end
  save column ca_out
  op
  let level = v(ca_out)
  let node = v(column)
  echo "config $names[$index] output $&level V column $&node V"
  * Write every device's drain-source and saturation voltage at mid-scale to a file of its own, clear of the warnings in the log.
  * Use show rather than named devices, because the drawn OTA's devices are renumbered.
  if $index = 6
    show m : vds vdsat > operating_point.txt
  end
  destroy all
  save column ca_out
  ac dec 40 1k 1g
  let loop = v(column) / (1 - v(column))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0
  meas ac phase_at_ugf find loop_phase when loop_db = 0
  let margin = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&margin"
  echo "ugf_mhz_$names[$index] = $&ugf_mhz"
  destroy all
end
.endc
.end
