trim dac step and range
.include ../circuits/lc_bias.spice
.include ../circuits/lc_trim_dac.spice

* Hold each code for 0.35 us, about five times the 71 ns filter, so that a one-step
* change is read within 1% of a step.
.param period=0.35u
.csparam period={period}
.csparam supplyvalue={vdd}

vsupply vdd 0 {vdd}
vref vref 0 0.3

* bias from the real block, other outputs parked on the supply
xbias vdd 0 vdd vdd vdd iunit 0 lc_bias

* dac on its own supply branch
vdacsupply vdd vdddac 0
xdac vref vtrim trim5 trim4 trim3 trim2 trim1 trim0 half iunit vdddac 0 lc_trim_dac

* binary count, code k during [k, k+1) periods
* The dc values serve the operating points of the half cell after the sweep.
vcount0 count0 0 dc 0 pulse(0 {vdd} {1*period} 1n 1n {1*period-1n} {2*period})
vcount1 count1 0 dc 0 pulse(0 {vdd} {2*period} 1n 1n {2*period-1n} {4*period})
vcount2 count2 0 dc 0 pulse(0 {vdd} {4*period} 1n 1n {4*period-1n} {8*period})
vcount3 count3 0 dc 0 pulse(0 {vdd} {8*period} 1n 1n {8*period-1n} {16*period})
vcount4 count4 0 dc 0 pulse(0 {vdd} {16*period} 1n 1n {16*period-1n} {32*period})
vcount5 count5 0 dc 0 pulse(0 {vdd} {32*period} 1n 1n {32*period-1n} {64*period})
vcounth counth 0 dc 0

* kit buffers as in the logic
xbuffer0 count0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer1 count1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer2 count2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer3 count3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer4 count4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuffer5 count5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbufferh counth 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vtrim) v(vref) i(vdacsupply)

* code sweep, half low
* Let the step grow to 20 ns on the flat parts; the settling time below is interpolated.
let tsweep = 64 * period
tran 1n $&tsweep 0 20n
meas tran vrefvalue find v(vref) at=$&period

* read every code at the end of its period
let code = vector(64)
let k = 0
while k < 64
  let tk = (k + 1) * period - 10e-9
  meas tran vcode find v(vtrim) at=$&tk
  let shift = (vcode - vrefvalue) * 1e3
  let code[k] = shift
  echo "code $&k: $&shift mV"
  let k = k + 1
end

let step = (code[63] - code[0]) / 63
let steps = code[1,63] - code[0,62]
let dnl = vecmax(abs(steps / step - 1))
let rangelow = -code[0]
let rangehigh = code[63]

* settle after the 31 to 32 change, every bit flips
let tstart = 32 * period
let tfinal = 33 * period - 10e-9
meas tran vfinal find v(vtrim) at=$&tfinal
let error = abs(v(vtrim) - vfinal)
let outside = (time gt tstart) * (time lt tfinal) * (error gt 1e-4)
let index = vector(length(time))
let last = vecmax(index * outside)
let settle = 0
if last > 0
  * Interpolate where the error crosses 0.1 mV after the last point outside.
  let next = last + 1
  let t0 = time[$&last]
  let t1 = time[$&next]
  let e0 = error[$&last]
  let e1 = error[$&next]
  let tcross = t0 + (t1 - t0) * (e0 - 1e-4) / (e0 - e1)
  let settle = (tcross - tstart) * 1e9
end

meas tran isupply avg i(vdacsupply) from=$&period to=$&tsweep
let supply = abs(isupply) * 1e6

echo "step_mv = $&step"
echo "dac: range $&rangelow mV below vref, $&rangehigh mV above"
echo "range_mv = $&rangelow"
echo "range_mv = $&rangehigh"
echo "dnl_lsb = $&dnl"
echo "settle_ns = $&settle"
echo "supply_ua = $&supply"

* half cell at code 32, from two operating points
* Keep the supply as a string, since each op starts a plot of its own.
let high = supplyvalue
set high = "$&high"
alter vcount5 dc = $high
op
let plain = (v(vtrim) - v(vref)) * 1e3
set plain = "$&plain"
alter vcounth dc = $high
op
let halfshift = (v(vtrim) - v(vref)) * 1e3 - $plain
echo "half_mv = $&halfshift"
.endc
.end
