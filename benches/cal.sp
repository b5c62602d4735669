* Start-up calibration and dark reference read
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
.param untrimmed_time={first_edge + 49*period + 50n}
.param residual_time={dark_read + 37*period + 50n}
.param line_time={first_edge + 38*period + 90n}
.param stop_time={residual_time + 20n}
.csparam period={period}
.csparam release={release}
.csparam untrimmed_time={untrimmed_time}
.csparam residual_time={residual_time}
.csparam line_time={line_time}
.csparam stop_time={stop_time}

* supply and reference through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic_supply 0 {vdd}
rlogic logic_supply vdd_logic 1
vreference reference 0 0.3
rreference reference vref 20

* clock and reset_n
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})

* logic and channel
xlogic clock_source reset_n_source decision 0 0 0 0 reset reset_fine row_enable sample flip autozero
+ strobe comparator_enable trim5 trim4 trim3 trim2 trim1 trim0 half calibration_done power_down asleep
+ vdd_logic 0 tb_logic
xchannel vdd 0 vref column_near out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision power_down lc_channel

* dark pixel, left at 0 V by its leakage
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
.ic v(pixel)=0

* Solve with KLU, about a third faster than the default sparse solver on this deck with the same figures.
.options klu

.control
set num_threads=1
save v(out) v(vref) v(calibration_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 2n $&stop_time 0 10n
meas tran t_done when v(calibration_done)=0.9 rise=1
meas tran out_held find v(out) at=$&residual_time
meas tran vref_held find v(vref) at=$&residual_time
meas tran out_untrimmed find v(out) at=$&untrimmed_time
meas tran line_before find v(out) at=$&line_time
meas tran vref_untrimmed find v(vref) at=$&untrimmed_time
let cycles = floor((t_done - release)/period)
let residual = (out_held - vref_held)*1000
let untrimmed = (out_untrimmed - vref_untrimmed)*1000
let code = 32*(v(trim5)[length(v(trim5))-1] gt 0.9) + 16*(v(trim4)[length(v(trim4))-1] gt 0.9) + 8*(v(trim3)[length(v(trim3))-1] gt 0.9) + 4*(v(trim2)[length(v(trim2))-1] gt 0.9) + 2*(v(trim1)[length(v(trim1))-1] gt 0.9) + (v(trim0)[length(v(trim0))-1] gt 0.9)
echo "cal: output line at $&line_before V before the dark read samples"
echo "cycles = $&cycles"
echo "residual_mv = $&residual"
echo "untrimmed_mv = $&untrimmed"
echo "trim_code = $&code"
.endc
.end
