* Settling of a 1 V read
.include fixture.spice
.include ../circuits/lc_charge_amp.spice
.include ../circuits/lc_sample_hold.spice

.param period=100n
.param s0=0 s1={38*period} s2={76*period} s3={114*period} s4={194*period}
.param stop_time={274*period}
.param step_charge=300f
.param window=200n
.csparam period={period}
.csparam s1={s1} s2={s2} s3={s3} s4={s4}
.csparam stop_time={stop_time}

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 0.3
rreference reference vref 20

* blocks: bias, charge amplifier, sample-and-hold parked at vref
xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac 0 lc_bias
xcharge_amp column_near ca_out vref reset reset_fine ibias_ca vdd 0 lc_charge_amp
xsample_hold ca_out out vref vref sample flip ibias_sh vdd 0 lc_sample_hold
cwire_ca_out ca_out 0 20f
xload_comparator ibias_comparator ibias_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58
+ pd=4.58 ps=4.58

* pixel, column and output line, the pixel dark at vref from the start
xpixel pixel column_far row_enable 0 tb_pixel
.ic v(pixel)=0.3
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line

* reads: dark, dark, 1 V, then dark and 1 V with row_enable and sample stretched four times
ilight pixel 0 pwl(0 0
+ {s2-80n} 0 {s2-75n} {step_charge/window} {s2+115n} {step_charge/window} {s2+120n} 0
+ {s4-80n} 0 {s4-75n} {step_charge/window} {s4+115n} {step_charge/window} {s4+120n} 0)

* phases through kit buffers
vreset reset_a 0 pwl(0 {vdd}
+ {s0+2*period} {vdd} {s0+2*period+1n} 0
+ {s0+25*period} 0 {s0+25*period+1n} {vdd} {s0+31*period} {vdd} {s0+31*period+1n} 0
+ {s1+0*period} 0 {s1+0*period+1n} {vdd} {s1+2*period} {vdd} {s1+2*period+1n} 0
+ {s1+25*period} 0 {s1+25*period+1n} {vdd} {s1+31*period} {vdd} {s1+31*period+1n} 0
+ {s2+0*period} 0 {s2+0*period+1n} {vdd} {s2+2*period} {vdd} {s2+2*period+1n} 0
+ {s2+25*period} 0 {s2+25*period+1n} {vdd} {s2+31*period} {vdd} {s2+31*period+1n} 0
+ {s3+0*period} 0 {s3+0*period+1n} {vdd} {s3+2*period} {vdd} {s3+2*period+1n} 0
+ {s3+67*period} 0 {s3+67*period+1n} {vdd} {s3+73*period} {vdd} {s3+73*period+1n} 0
+ {s4+0*period} 0 {s4+0*period+1n} {vdd} {s4+2*period} {vdd} {s4+2*period+1n} 0
+ {s4+67*period} 0 {s4+67*period+1n} {vdd} {s4+73*period} {vdd} {s4+73*period+1n} 0
+ )
vfine fine_a 0 pwl(0 {vdd}
+ {s0+8*period} {vdd} {s0+8*period+1n} 0
+ {s0+25*period} 0 {s0+25*period+1n} {vdd} {s1+8*period} {vdd} {s1+8*period+1n} 0
+ {s1+25*period} 0 {s1+25*period+1n} {vdd} {s2+8*period} {vdd} {s2+8*period+1n} 0
+ {s2+25*period} 0 {s2+25*period+1n} {vdd} {s3+8*period} {vdd} {s3+8*period+1n} 0
+ {s3+67*period} 0 {s3+67*period+1n} {vdd} {s4+8*period} {vdd} {s4+8*period+1n} 0
+ {s4+67*period} 0 {s4+67*period+1n} {vdd} {s4+80*period} {vdd} {s4+80*period+1n} 0
+ )
vflip flip_a 0 pwl(0 0
+ {s0+24*period} 0 {s0+24*period+1n} {vdd} {s0+38*period} {vdd} {s0+38*period+1n} 0
+ {s1+24*period} 0 {s1+24*period+1n} {vdd} {s1+38*period} {vdd} {s1+38*period+1n} 0
+ {s2+24*period} 0 {s2+24*period+1n} {vdd} {s2+38*period} {vdd} {s2+38*period+1n} 0
+ {s3+66*period} 0 {s3+66*period+1n} {vdd} {s3+80*period} {vdd} {s3+80*period+1n} 0
+ {s4+66*period} 0 {s4+66*period+1n} {vdd} {s4+80*period} {vdd} {s4+80*period+1n} 0
+ )
vrow row_a 0 pwl(0 0
+ {s0+9*period} 0 {s0+9*period+1n} {vdd} {s0+19*period} {vdd} {s0+19*period+1n} 0
+ {s0+25*period} 0 {s0+25*period+1n} {vdd} {s0+37*period} {vdd} {s0+37*period+1n} 0
+ {s1+9*period} 0 {s1+9*period+1n} {vdd} {s1+19*period} {vdd} {s1+19*period+1n} 0
+ {s1+25*period} 0 {s1+25*period+1n} {vdd} {s1+37*period} {vdd} {s1+37*period+1n} 0
+ {s2+9*period} 0 {s2+9*period+1n} {vdd} {s2+19*period} {vdd} {s2+19*period+1n} 0
+ {s2+25*period} 0 {s2+25*period+1n} {vdd} {s2+37*period} {vdd} {s2+37*period+1n} 0
+ {s3+9*period} 0 {s3+9*period+1n} {vdd} {s3+49*period} {vdd} {s3+49*period+1n} 0
+ {s3+67*period} 0 {s3+67*period+1n} {vdd} {s3+79*period} {vdd} {s3+79*period+1n} 0
+ {s4+9*period} 0 {s4+9*period+1n} {vdd} {s4+49*period} {vdd} {s4+49*period+1n} 0
+ {s4+67*period} 0 {s4+67*period+1n} {vdd} {s4+79*period} {vdd} {s4+79*period+1n} 0
+ )
vsample sample_a 0 pwl(0 0
+ {s0+20*period} 0 {s0+20*period+1n} {vdd} {s0+24*period} {vdd} {s0+24*period+1n} 0
+ {s1+20*period} 0 {s1+20*period+1n} {vdd} {s1+24*period} {vdd} {s1+24*period+1n} 0
+ {s2+20*period} 0 {s2+20*period+1n} {vdd} {s2+24*period} {vdd} {s2+24*period+1n} 0
+ {s3+50*period} 0 {s3+50*period+1n} {vdd} {s3+66*period} {vdd} {s3+66*period+1n} 0
+ {s4+50*period} 0 {s4+50*period+1n} {vdd} {s4+66*period} {vdd} {s4+66*period+1n} 0
+ )
xbuf_reset reset_a 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_reset_fine fine_a 0 0 vdd vdd reset_fine sky130_fd_sc_hd__buf_2
xbuf_row_enable row_a 0 0 vdd vdd row_enable sky130_fd_sc_hd__buf_2
xbuf_sample sample_a 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_flip flip_a 0 0 vdd vdd flip sky130_fd_sc_hd__buf_2

* Solve with KLU, about a third faster than the default sparse solver on this deck with the same figures.
.options klu

.control
set num_threads=1
save v(ca_out) v(out)
* Take steps of at most 1 ns. At 2 ns the normal and the stretched read differ by 0.05% from
* the steps alone, and at 0.5 ns no figure moves by a tenth of its margin.
tran 0.5n $&stop_time 0 1n
wrdata settle_waves.txt v(ca_out) v(out)

* refuse a read that did not move by about 1 V
let t_check = s2 + 37*period + 50n
meas tran out_check find v(out) at=$&t_check
let t_check_dark = s1 + 37*period + 50n
meas tran out_check_dark find v(out) at=$&t_check_dark
let step = out_check - out_check_dark
if abs(step - 1) gt 0.3
  echo "settle: error, the 1 V read moved the output by $&step V"
  quit 1
end

* charge amplifier from row_enable, against its level just before the stretched read samples
* Follow the dark pixel's leakage, which ramps ca_out at 85 C, with the slope of the stretched dark read.
let t_row = s4 + 9*period
let t_end = s4 + 49*period - 5n
let t_dark_early = s3 + 27*period
let t_dark_late = s3 + 49*period - 5n
meas tran ca_final find v(ca_out) at=$&t_end
meas tran ca_dark_early find v(ca_out) at=$&t_dark_early
meas tran ca_dark_late find v(ca_out) at=$&t_dark_late
let drift = (ca_dark_late - ca_dark_early)/(t_dark_late - t_dark_early)
let ca_error = abs(v(ca_out) - ca_final - drift*(time - t_end))
* Interpolate the last crossing of 1 mV between the stored points around it.
meas tran ca_last when ca_error=1m cross=last from=$&t_row to=$&t_end
let ca_settle = ca_last - t_row
let settle_ns = ca_settle*1e9
let drift_mv_us = drift*1e-3
echo "settle: charge amplifier settles to 1 mV of $&ca_final V, dark drift $&drift_mv_us mV/us"
echo "settle_ns = $&settle_ns"

* sample-and-hold from the start of sampling, against its held level
let t_sample = s2 + 20*period
let t_held = s2 + 37*period + 50n
meas tran out_final find v(out) at=$&t_held
let out_low = out_final - 1m
let out_high = out_final + 1m
let out_last_low = t_sample
let out_last_high = t_sample
meas tran out_last_low when v(out)=$&out_low cross=last from=$&t_sample to=$&t_held
meas tran out_last_high when v(out)=$&out_high cross=last from=$&t_sample to=$&t_held
let out_settle = (out_last_low + out_last_high + abs(out_last_low - out_last_high))/2 - t_sample
let settle_ns = out_settle*1e9
echo "settle: sample-and-hold settles to 1 mV of $&out_final V"
echo "settle_ns = $&settle_ns"

* held read against the stretched read, each less its dark read
let t_dark = s1 + 37*period + 50n
let t_dark_long = s3 + 79*period + 50n
let t_long = s4 + 79*period + 50n
meas tran out_dark find v(out) at=$&t_dark
meas tran out_dark_long find v(out) at=$&t_dark_long
meas tran out_long find v(out) at=$&t_long
let read_normal = out_final - out_dark
let read_long = out_long - out_dark_long
let held_error_pct = abs(read_normal - read_long)/read_long*100
echo "settle: read $&read_normal V, stretched read $&read_long V"
echo "held_error_pct = $&held_error_pct"
.endc
.end
