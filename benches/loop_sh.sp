* sample-and-hold loop gain
.include fixture.spice
.include ../circuits/lc_bias.spice
.include ../circuits/lc_sample_hold.spice

* supplies and references
Vdd vdd 0 {vdd}
* Excite both references: the amplifier follows vref while parked and vtrim in the hold.
Vref vref 0 dc 0.3 ac 1
Vtrim vtrim 0 dc 0.3 ac 1

* bias from the channel's own block, its other outputs into consumer diodes
xbias vdd 0 ibias_ca ibias ibias_comparator ibias_dac 0 lc_bias
xload_ca ibias_ca ibias_ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input from the charge amplifier's level through its output resistance
Vin source 0 dc 0.3
Rin source in 1k

* phases through kit buffers, levels set per configuration
Vsample sample_in 0 dc 0
Vflip flip_in 0 dc 0
XBSMP sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
XBFLP flip_in 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2

* Hold the operating point of the hold state with a slow path from the line to the floating top plate, far below the loop's band.
* The flattened net name xsh.top reaches the top plate, and a current from it sets the line level.
Rhold line xsh.top 1G
Ihold xsh.top 0 dc 0

XSH in line vref vtrim sample flip ibias vdd 0 lc_sample_hold

* Copy the strong hold switch at the amplifier's output level, fully on, to log its resistance.
* Extraction renumbers the drawn devices, so the switch itself cannot be reached by name.
* The sizes must follow the switch in lc_sample_switches.
Ereplica replica 0 xsh.drive 0 1
xreplica_n replica vdd replica 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_p replica 0 replica vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output line
xline line line_far 0 tb_output_line

.control
set num_threads=1
let high = @vdd[dc]

* Measure the return ratio from the non-inverting input, T = H / (1 - H) with H = v(inn) at a unit input, exact while the amplifier responds only to its differential input.
* Step the hold level from 0.3 to 1.4 V in 0.1 V steps, because the hold switch's resistance peaks at a level that moves with corner.
let levels = vector(13)
let index = 0
while index < 13
  alter Vsample dc = 0
  alter Vflip dc = $&high
  alter Ihold dc = 0
  let level_set = 0.2 + 0.1*index
  if index = 0
    alter Vflip dc = 0
    set config = park
  else
    let current = (level_set - 0.3)*1e-9
    alter Ihold dc = $&current
    set config = hold
  end
  save line xsh.inn xsh.drive xsh.top
  op
  let level = v(line)
  let drive = v(xsh.drive)
  let summing = v(xsh.inn)
  let switch_ohm = 1/(@m.xreplica_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xreplica_p.msky130_fd_pr__pfet_01v8_lvt[gds])
  echo "config $config line $&level V drive $&drive V summing node $&summing V hold switch $&switch_ohm ohm"
  set level_text = "$&level"
  destroy all
  ac dec 40 1k 1g
  let loop = v(xsh.inn) / (1 - v(xsh.inn))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0
  meas ac phase_at_ugf find loop_phase when loop_db = 0
  let margin = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  echo "phase_margin_deg = $&margin"
  echo "config $config line $level_text V ugf $&ugf_mhz MHz margin $&margin degrees"
  destroy all
  let index = index + 1
end
.endc
.end
