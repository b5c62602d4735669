* Bias settling from tstart: the last excursion of any output current beyond 2% of its final value
.control

* find the last excursion of each output beyond 2%
let tlast = tstart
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
* An output still near zero means the bias never started: charge the whole time observed,
* which every deck keeps above the 20 us limit.
if started eq 0
  echo "startup: an output carries under 0.3 uA at the end, the bias did not start"
  let tlast = tend
end
let startup = (tlast - tstart) * 1e6
echo "startup_us = $&startup"
.endc
