* Bias settling after the supply crosses 90%: the last excursion of any output current beyond 2%
.control
let ramp = v(rampvalue)[0]
let tend = ramp + 39e-6
meas tran vfinal find v(vdd) at=$&tend
let v90 = 0.9 * vfinal
* A supply present from the start crosses 90% at once.
let t90 = 0
if ramp > 0
  meas tran t90 when v(vdd)=$&v90 rise=1
end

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
