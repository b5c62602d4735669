* Whole channel from power-up through a frame of reads, a sleep and the wake
.include fixture.spice
.include ../circuits/lc_charge_amp.spice
.include ../circuits/lc_sample_hold.spice
.include ../circuits/lc_comparator.spice
.include ../circuits/lc_channel.spice

.param period=100n
.param ramp=1u
* reset_n is held low 20 us past 90% of the supply and let go on a falling clock edge
.param release={floor((0.9*ramp + 20u)/period + 1)*period - period/2}
* the logic's first cycle follows the two edges of its reset synchronizer
.param first_edge={release + period/2 + 2*period}
.param first_read={first_edge + 92*period}
.param read_length={38*period}
.param reads=10
* Sleep is asked for in read 7 and taken where it ends. The clock stops three cycles later,
* in its low phase, for sleep_time, and sleep falls one cycle after it runs again.
.param awake_reads=8
.param sleep_asked={first_read + 7*read_length + 20*period}
.param sleep_start={first_read + awake_reads*read_length}
.param sleep_time=5u
.param clock_stop={sleep_start + 2.75*period}
.param clock_restart={clock_stop + sleep_time}
.param sleep_end={clock_restart + period}
* The wake counts from the first rising edge after sleep falls. The sleep input's two
* registers, the sequencer's 100-cycle wait and its 12-cycle flush put the next read's
* cycle 0 on the 114th edge after it.
.param wake_edge={sleep_end + 0.25*period}
.param wake_read={wake_edge + 114*period}
.param stop_time={wake_read + (reads - awake_reads)*read_length}
.param full_scale_charge=330f
.param window=200n
.csparam period={period}
.csparam release={release}
.csparam first_read={first_read}
.csparam read_length={read_length}
.csparam reads={reads}
.csparam stop_time={stop_time}
.csparam awake_reads={awake_reads}
.csparam sleep_start={sleep_start}
.csparam clock_restart={clock_restart}
.csparam wake_edge={wake_edge}
.csparam wake_read={wake_read}
.csparam full_scale_charge={full_scale_charge}

* supply ramp and reference through their source impedance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
vlogic logic_supply 0 pwl(0 0 {ramp} {vdd})
rlogic logic_supply vdd_logic 1
vreference reference 0 pwl(0 0 {ramp} 0.3)
rreference reference vref 20

* clock and reset_n
* Start the clock ten cycles before reset_n is let go. The logic sits in reset until then,
* and clock edges through the wait would only cost time steps.
vclock clock_free 0 pulse(0 {vdd} {release - 10*period - period/2} 1n 1n {period/2-1n} {period})
vclock_gate clock_gate 0 pwl(0 1 {clock_stop} 1 {clock_stop+1n} 0 {clock_restart} 0 {clock_restart+1n} 1)
bclock clock_source 0 v=v(clock_free)*v(clock_gate)
vreset_n reset_n_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})

* sleep, asked for in read 7 and let go with the clock running; no recalibration
vsleep sleep_source 0 pwl(0 0 {sleep_asked} 0 {sleep_asked+1n} {vdd} {sleep_end} {vdd} {sleep_end+1n} 0)

* logic and channel
xlogic clock_source reset_n_source decision sleep_source 0 0 0 reset reset_fine row_enable sample flip autozero
+ strobe comparator_enable trim5 trim4 trim3 trim2 trim1 trim0 half calibration_done power_down asleep
+ vdd_logic 0 tb_logic
xchannel vdd 0 vref column_near out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision power_down lc_channel

* pixel, column and output line
xpixel pixel pixel_column row_enable 0 tb_pixel
* ammeter for the charge that each read takes from the pixel
vpixel_charge column_far pixel_column 0
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line

* light: dark after the calibration's dark read, 1/4, 1/2, 3/4, full, dark after full, 2.2 x full,
* dark after it, then after the wake dark and 1/2
.param q0=0 q1={0.25*full_scale_charge} q2={0.5*full_scale_charge} q3={0.75*full_scale_charge}
.param q4={full_scale_charge} q5=0 q6={2.2*full_scale_charge} q7=0 q8=0 q9={0.5*full_scale_charge}
.param t1={first_read + 1*read_length - 80n} t2={first_read + 2*read_length - 80n}
.param t3={first_read + 3*read_length - 80n} t4={first_read + 4*read_length - 80n}
.param t6={first_read + 6*read_length - 80n} t9={wake_read + read_length - 80n}
ilight pixel 0 pwl(0 0
+ {t1} 0 {t1+5n} {q1/window} {t1+window-5n} {q1/window} {t1+window} 0
+ {t2} 0 {t2+5n} {q2/window} {t2+window-5n} {q2/window} {t2+window} 0
+ {t3} 0 {t3+5n} {q3/window} {t3+window-5n} {q3/window} {t3+window} 0
+ {t4} 0 {t4+5n} {q4/window} {t4+window-5n} {q4/window} {t4+window} 0
+ {t6} 0 {t6+5n} {q6/window} {t6+window-5n} {q6/window} {t6+window} 0
+ {t9} 0 {t9+5n} {q9/window} {t9+window-5n} {q9/window} {t9+window} 0)
.csparam q0={q0} q1={q1} q2={q2} q3={q3} q4={q4} q5={q5} q6={q6} q7={q7} q8={q8} q9={q9}

* Use gear integration: trapezoidal steps stall on the row switch as the overexposed pixel
* is read at ff, 85 C.
.options method=gear
* Solve with KLU, about a third faster than the default sparse solver with the same figures.
.options klu

.control
set num_threads=1
save v(out) v(vref) v(calibration_done) i(vsupply) v(supply) v(xchannel.ca_out) v(xchannel.xsample_hold.top)
+ v(asleep) v(power_down) i(vpixel_charge)
tran 2n $&stop_time 0 10n
compose charges values $&q0 $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 $&q7 $&q8 $&q9

* check the calibration finished in time
let t_done = -1
meas tran t_done when v(calibration_done)=0.9 rise=1
if t_done lt 0
  echo "frame: calibration_done never rose"
  quit 1
end
let cycles = floor((t_done - release)/period)
echo "frame calibration cycles $&cycles"

* check that the logic slept and woke where the bench expects
let t_asleep = -1
let t_awake = -1
meas tran t_asleep when v(asleep)=0.9 rise=1
meas tran t_awake when v(asleep)=0.9 fall=1
if abs(t_asleep - sleep_start) gt period/2
  echo "frame: asleep rose at $&t_asleep s, not where read 7 ends"
  quit 1
end
if abs(t_awake - wake_read) gt period/2
  echo "frame: asleep fell at $&t_awake s, not where the bench expects the first read after the wake"
  quit 1
end

* held output at the end of each read, and its peak-to-peak over the last 300 ns of the hold
let k = 0
while k < reads
  let t_start = first_read + k*read_length
  if k ge awake_reads
    let t_start = wake_read + (k - awake_reads)*read_length
  end
  let t_held = t_start + 37*period + 50n
  let t_end = t_start + read_length
  let t_window = t_end - 300n
  let out_k = -1
  let pp_k = -1
  meas tran out_k find v(out) at=$&t_held
  meas tran vref_k find v(vref) at=$&t_held
  meas tran pp_k pp v(out) from=$&t_window to=$&t_end
  let charge_fc = charges[k]*1e15
  let held_pp_mv = pp_k*1000
  * The reads after the wake find the pixel's dark charge of the whole sleep and wake, so
  * the wake rows judge them, and the line through the frame leaves them out.
  if k lt awake_reads
    echo "frame read $&k charge_fc $&charge_fc out_v $&out_k vref_v $&vref_k"
  else
    echo "frame: read $&k after the wake, $&charge_fc fC, out $&out_k V"
  end
  * Judge the hold of reads up to full scale, whose output the ADC takes.
  if charges[k] le full_scale_charge*1.001
    echo "held_pp_mv = $&held_pp_mv"
  else
    echo "frame: held output of read $&k moves $&held_pp_mv mV peak to peak, above full scale, not judged"
  end
  let k = k + 1
end

* dark reads after a dark, a full-scale and an overexposed read
let t_dark = first_read + 37*period + 50n
let t_after_full = t_dark + 5*read_length
let t_after_over = t_dark + 7*read_length
let t_half = t_dark + 2*read_length
let t_full = t_dark + 4*read_length
let t_wake_dark = wake_read + 37*period + 50n
let t_wake_half = t_wake_dark + read_length
meas tran dark_out find v(out) at=$&t_dark
meas tran dark_vref find v(vref) at=$&t_dark
meas tran after_full_out find v(out) at=$&t_after_full
meas tran after_over_out find v(out) at=$&t_after_over
let dark_residual_mv = (dark_out - dark_vref)*1000
let dark_after_full_mv = (after_full_out - dark_out)*1000
let dark_after_over_mv = (after_over_out - dark_out)*1000
echo "dark_residual_mv = $&dark_residual_mv"
echo "dark_after_full_mv = $&dark_after_full_mv"
echo "dark_after_over_mv = $&dark_after_over_mv"

* first reads after the wake, dark and half scale, against the same reads before the sleep
meas tran half_out find v(out) at=$&t_half
meas tran full_out find v(out) at=$&t_full
meas tran wake_dark_out find v(out) at=$&t_wake_dark
meas tran wake_half_out find v(out) at=$&t_wake_half
* Take out the dark charge that the pixel gathered over the sleep and the wake. Each
* read's charge is the integral of the pixel's current over its transfer, cycles 9 to 19,
* and the full-scale read gives the output per coulomb.
let t_transfer = first_read + 9*period
let t_transfer_end = first_read + 19.5*period
meas tran pixel_dark integ i(vpixel_charge) from=$&t_transfer to=$&t_transfer_end
let t_transfer = first_read + 4*read_length + 9*period
let t_transfer_end = first_read + 4*read_length + 19.5*period
meas tran pixel_full integ i(vpixel_charge) from=$&t_transfer to=$&t_transfer_end
let t_transfer = wake_read + 9*period
let t_transfer_end = wake_read + 19.5*period
meas tran pixel_wake integ i(vpixel_charge) from=$&t_transfer to=$&t_transfer_end
let volts_per_coulomb = (full_out - dark_out)/(pixel_full - pixel_dark)
let pixel_extra_mv = (pixel_wake - pixel_dark)*volts_per_coulomb*1000
let wake_raw_mv = (wake_dark_out - dark_out)*1000
let wake_dark_mv = wake_raw_mv - pixel_extra_mv
echo "frame: first read after the wake $&wake_raw_mv mV from the dark reference read, $&pixel_extra_mv mV of it the pixel's dark charge"
let wake_read_pct = 100*(wake_half_out - half_out)/(full_out - dark_out)
let wake_us = (t_wake_dark - wake_edge)*1e6
echo "wake_dark_mv = $&wake_dark_mv"
echo "wake_read_pct = $&wake_read_pct"
echo "wake_us = $&wake_us"

* Show the supply current at the end of the short sleep. The sleep bench takes the figure
* after milliseconds, since the OTAs' bias nodes are still discharging here.
let t_late = clock_restart - 1u
meas tran sleep_late avg i(vsupply) from=$&t_late to=$&clock_restart
let short_sleep_na = -sleep_late*1e9
echo "frame: supply current $&short_sleep_na nA in the last microsecond of the sleep"

* lowest level of Cs's top plate from reset release on, which must never forward-bias its junctions
meas tran top_min min v(xchannel.xsample_hold.top) from=$&release to=$&stop_time
echo "top_min_v = $&top_min"

* waveforms for the plot
wrdata frame_waves.txt v(out) v(xchannel.ca_out) v(calibration_done)

* channel power over the reads before the sleep
let power = -v(supply)*i(vsupply)
meas tran power_avg avg power from=$&first_read to=$&sleep_start
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"
.endc
.end
