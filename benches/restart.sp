bias wake from power-down with the supply present
.include fixture.spice
.include ../circuits/lc_comparator.spice

* supply present from the start
vsupply vdd 0 {vdd}
vreference reference 0 0.3
rreference reference vref 20

* power_down high from the start, so the operating point is the zero-current state,
* then falling at 1 us through a kit buffer on its own supply
vlogic logic_supply 0 {vdd}
vpower_down power_down_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xbuffer power_down_source 0 0 logic_supply logic_supply power_down sky130_fd_sc_hd__buf_2

xbias vdd 0 ca sh comparator dac power_down lc_bias

* each output into the block it feeds, through an ammeter
vca ca ca_load 0
vsh sh sh_load 0
vcomparator comparator comparator_load 0
vdac dac dac_load 0
xloads vref ca_load sh_load comparator_load dac_load vdd 0 tb_bias_loads

* Set the comparator's hold latch to one side. The operating point otherwise leaves it
* metastable, with about 50 uA through both halves, and a nodeset does not hold it.
.ic v(xloads.xcomparator.xlatch.hold)=0 v(xloads.xcomparator.xlatch.hold_b)={vdd}

.options method=gear klu
.save v(vdd) v(power_down) v(xbias.kick) i(vca) i(vsh) i(vcomparator) i(vdac) i(vsupply)

.control
set num_threads=1
tran 2n 23u 0 20n

* show the zero-current state before the wake
meas tran isleep avg i(vsupply) from=0.5u to=0.95u
echo "supply current in power-down: $&isleep A"

* measure from power_down falling through half the supply
let tend = 22e-6
meas tran vfinal find v(vdd) at=$&tend
let vhalf = 0.5 * vfinal
meas tran tstart when v(power_down)=$&vhalf fall=1
.endc
.include bias_settling.spice
.end
