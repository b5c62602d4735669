* Start-up calibration, its dark reference read, then a recalibration of four reads and its dark read
.include fixture.spice
.include ../circuits/lc_charge_amp.spice
.include ../circuits/lc_sample_hold.spice
.include ../circuits/lc_comparator.spice
.include ../circuits/lc_channel.spice

.param period=100n
.param release=250n
* the logic's first cycle follows the two edges of its reset synchronizer
.param first_edge={release + period/2 + 2*period}
.param done_time={first_edge + 85*period}
.param dark_read={first_edge + 92*period}
.param residual_time={dark_read + 37*period + 50n}
* Ask for the recalibration in the middle of the dark read, half a cycle off the clock's
* edges. It starts at the read's boundary and takes 311 cycles for four reads.
.param calibrate_start={dark_read + 5.5*period}
.param calibrate_end={dark_read + 8.5*period}
.param recalibration_start={dark_read + 38*period}
.param recalibration_read={recalibration_start + 311*period}
.param recalibration_time={recalibration_read + 37*period + 50n}
.param stop_time={recalibration_time + 20n}
.csparam period={period}
.csparam release={release}
.csparam residual_time={residual_time}
.csparam recalibration_start={recalibration_start}
.csparam recalibration_read={recalibration_read}
.csparam recalibration_time={recalibration_time}
.csparam stop_time={stop_time}

* supply and reference through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic_supply 0 {vdd}
rlogic logic_supply vdd_logic 1
vreference reference 0 0.3
rreference reference vref 20

* clock, reset_n, the calibrate pulse and average = 1, four reads
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
vcalibrate calibrate_source 0 pwl(0 0 {calibrate_start} 0 {calibrate_start+1n} {vdd} {calibrate_end} {vdd}
+ {calibrate_end+1n} 0)
vaverage average0_source 0 {vdd}

* logic and channel
xlogic clock_source reset_n_source decision 0 calibrate_source 0 average0_source reset reset_fine row_enable
+ sample flip autozero strobe comparator_enable trim5 trim4 trim3 trim2 trim1 trim0 half calibration_done
+ power_down asleep vdd_logic 0 tb_logic
xchannel vdd 0 vref column_near out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision power_down lc_channel

* dark pixel, left at 0 V by its leakage
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
.ic v(pixel)=0

.options klu

.control
set num_threads=1
save v(out) v(vref) v(calibration_done) v(comparator_enable) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1)
+ v(trim0) v(half)
tran 2n $&stop_time 0 10n
meas tran t_done when v(calibration_done)=0.9 rise=1
meas tran out_held find v(out) at=$&residual_time
meas tran vref_held find v(vref) at=$&residual_time
meas tran out_again find v(out) at=$&recalibration_time
meas tran vref_again find v(vref) at=$&recalibration_time
meas tran t_enable when v(comparator_enable)=0.9 rise=2
meas tran t_disable when v(comparator_enable)=0.9 fall=2
let cycles = floor((t_done - release)/period)
let residual = (out_held - vref_held)*1000
let recalibration_residual = (out_again - vref_again)*1000
let recalibration_cycles = (t_disable - t_enable)/period

* code and half cell where each dark reference read is held
let code = 0
let recalibration_code = 0
let weight = 32
foreach bit v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
  meas tran level_first find $bit at=$&residual_time
  meas tran level_again find $bit at=$&recalibration_time
  let code = code + weight*(level_first gt 0.9)
  let recalibration_code = recalibration_code + weight*(level_again gt 0.9)
  let weight = weight/2
end
meas tran half_first find v(half) at=$&residual_time
meas tran half_again find v(half) at=$&recalibration_time
let half_cell = half_first gt 0.9
let recalibration_half = half_again gt 0.9

echo "recal: the recalibration ran from $&t_enable to $&t_disable s"
echo "cycles = $&cycles"
echo "residual_mv = $&residual"
echo "trim_code = $&code"
echo "half_cell = $&half_cell"
echo "recalibration_cycles = $&recalibration_cycles"
echo "recalibration_residual_mv = $&recalibration_residual"
echo "recalibration_code = $&recalibration_code"
echo "recalibration_half = $&recalibration_half"
.endc
.end
