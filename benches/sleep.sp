* Whole channel asleep: supply current with the clock stopped
.include fixture.spice
.include ../circuits/lc_charge_amp.spice
.include ../circuits/lc_sample_hold.spice
.include ../circuits/lc_comparator.spice
.include ../circuits/lc_channel.spice

* The channel runs until sleep_start and then sleeps for sleep_time, a capsule's frame
* period. The OTAs' n-side bias nodes discharge through their own diodes for tens of
* milliseconds, and their output stages conduct on the way, so the figure is the largest
* current after the first millisecond of the sleep.
.param sleep_start=5u
.param sleep_time=100m
.param stop_time={sleep_start + sleep_time}
.csparam sleep_start={sleep_start}
.csparam sleep_time={sleep_time}
.csparam stop_time={stop_time}

* supply and reference through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic_supply 0 {vdd}
rlogic logic_supply vdd_logic 1
vreference reference 0 0.3
rreference reference vref 20

* phases as the logic holds them asleep, through kit buffers: reset and reset_fine closed,
* the rest low, trim code 32 with the half cell on
vhigh high 0 {vdd}
vpower_down power_down_source 0 pwl(0 0 {sleep_start} 0 {sleep_start+1n} {vdd})
xbuf_reset high 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_2
xbuf_reset_fine high 0 0 vdd_logic vdd_logic reset_fine sky130_fd_sc_hd__buf_2
xbuf_row_enable 0 0 0 vdd_logic vdd_logic row_enable sky130_fd_sc_hd__buf_2
xbuf_sample 0 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_2
xbuf_flip 0 0 0 vdd_logic vdd_logic flip sky130_fd_sc_hd__buf_2
xbuf_autozero 0 0 0 vdd_logic vdd_logic autozero sky130_fd_sc_hd__buf_2
xbuf_strobe 0 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_2
xbuf_comparator_enable 0 0 0 vdd_logic vdd_logic comparator_enable sky130_fd_sc_hd__buf_2
xbuf_trim5 high 0 0 vdd_logic vdd_logic trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 0 0 0 vdd_logic vdd_logic trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 0 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 0 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 0 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 0 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_2
xbuf_half high 0 0 vdd_logic vdd_logic half sky130_fd_sc_hd__buf_2
xbuf_power_down power_down_source 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_2

xchannel vdd 0 vref column_near out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision power_down lc_channel
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line

* Start the latch resolved, since an operating point can leave it metastable.
.ic v(pixel)=0.3 v(xchannel.xcomparator.xlatch.hold)=0 v(xchannel.xcomparator.xlatch.hold_b)={vdd}
.options klu

.control
set num_threads=1
save i(vsupply) v(power_down)
tran 1n $&stop_time 0 50u

* running current before the sleep, to show that the channel was awake
let t_awake = sleep_start - 1u
meas tran awake_current find i(vsupply) at=$&t_awake
let awake_ua = -awake_current*1e6
echo "sleep: supply current awake $&awake_ua uA"

* largest current after the first millisecond, where it peaks, and at the end
let t_settled = sleep_start + 1m
meas tran peak_current min i(vsupply) from=$&t_settled to=$&stop_time
let t_last = stop_time - 1u
meas tran end_current find i(vsupply) at=$&t_last
let end_na = -end_current*1e9
let sleep_current_na = -peak_current*1e9
echo "sleep: supply current $&end_na nA at the end of the sleep"
echo "sleep_current_na = $&sleep_current_na"

* charge drawn over the whole sleep, as an average current
meas tran sleep_average avg i(vsupply) from=$&sleep_start to=$&stop_time
let sleep_average_na = -sleep_average*1e9
echo "sleep_average_na = $&sleep_average_na"
print length(time)
.endc
.end
