bias start-up from zero supply
.include ../circuits/lc_bias.spice

* supply from zero, no initial condition
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

xbias vdd 0 ca sh comparator dac lc_bias

* consumer diodes, one per output
vca vdd pca 0
xloadca ca ca pca pca sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsh vdd psh 0
xloadsh sh sh psh psh sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcomparator vdd pcomparator 0
xloadcomparator comparator comparator pcomparator pcomparator sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdac vdd pdac 0
xloaddac dac dac pdac pdac sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ramp time as a node for the control section
vramp rampvalue 0 {ramp}

* follow the ramp, coarse once the supply is flat
* Use gear integration: trapezoidal steps ring point to point on the load currents once the
* step grows to its maximum, by up to 4% after the bias has settled.
.options method=gear
.tran {ramp/500} {ramp+40u} 0 {max(ramp/500, 20n)}
.save v(vdd) v(rampvalue) v(xbias.kick) i(vca) i(vsh) i(vcomparator) i(vdac) i(vsupply)

.control
set num_threads=1
run

let ramp = v(rampvalue)[0]
let tend = ramp + 39e-6
meas tran vfinal find v(vdd) at=$&tend
let v90 = 0.9 * vfinal
meas tran t90 when v(vdd)=$&v90 rise=1

* find the last excursion of each output beyond 2%
let tlast = t90
let started = 1
foreach out vca vsh vcomparator vdac
  meas tran ifinal find i($out) at=$&tend
  if abs(ifinal) lt 0.3e-6
    let started = 0
  end
  let outside = (time lt tend) * (abs(i($out) - ifinal) gt 0.02 * abs(ifinal))
  let tout = vecmax(time * outside)
  if tout > tlast
    let tlast = tout
  end
  echo "$out final current: $&ifinal A"
end

meas tran isupply find i(vsupply) at=$&tend
echo "supply current: $&isupply A"

* show the start-up injection is off at the end
meas tran vkick find v(xbias.kick) at=$&tend
echo "start-up gate: $&vkick V"
* An output still near zero means the bias never started: charge the whole time observed.
if started eq 0
  echo "startup: an output carries under 0.3 uA at the end, the bias did not start"
  let tlast = tend
end
let startup = (tlast - t90) * 1e6
echo "startup_us = $&startup"
.endc
.end
