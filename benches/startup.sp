bias start-up from zero supply
.include fixture.spice
.include ../circuits/lc_comparator.spice

* supply from zero, no initial condition
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference reference 0 0.3
rreference reference vref 20

xbias vdd 0 ca sh comparator dac 0 lc_bias

* each output into the block it feeds, through an ammeter
vca ca ca_load 0
vsh sh sh_load 0
vcomparator comparator comparator_load 0
vdac dac dac_load 0
xloads vref ca_load sh_load comparator_load dac_load vdd 0 tb_bias_loads

* ramp time as a node for the control section
vramp rampvalue 0 {ramp}

* follow the ramp, coarse once the supply is flat
* Use gear integration: trapezoidal steps ring point to point on the load currents once the
* step grows to its maximum, by up to 4% after the bias has settled.
.options method=gear klu
.tran {ramp/500} {ramp+23u} 0 {max(ramp/500, 20n)}
.save v(vdd) v(rampvalue) v(xbias.kick) i(vca) i(vsh) i(vcomparator) i(vdac) i(vsupply)

.control
set num_threads=1
run

* measure from the supply crossing 90% of its final value
let tend = v(rampvalue)[0] + 22e-6
meas tran vfinal find v(vdd) at=$&tend
let v90 = 0.9 * vfinal
meas tran tstart when v(vdd)=$&v90 rise=1
.endc
.include bias_settling.spice
.end
