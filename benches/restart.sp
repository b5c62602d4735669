bias start from the zero-current state with the supply present
.include fixture.spice
.include ../circuits/lc_comparator.spice

* supply present from the start, ramp time zero for the measurement
vsupply vdd 0 {vdd}
vreference reference 0 0.3
rreference reference vref 20

xbias vdd 0 ca sh comparator dac 0 lc_bias

* each output into the block it feeds, through an ammeter
vca ca ca_load 0
vsh sh sh_load 0
vcomparator comparator comparator_load 0
vdac dac dac_load 0
xloads vref ca_load sh_load comparator_load dac_load vdd 0 tb_bias_loads

vramp rampvalue 0 0

* Start with no current anywhere in the bias: the core and its cascode gate off, the start-up
* sense discharged, and every bias input of the loads at the supply.
.ic v(xbias.nref)=0 v(xbias.pcore)={vdd} v(xbias.ncas)=0 v(xbias.nstack)=0 v(xbias.kick)=0
+ v(xbias.dca)=0 v(xbias.dsh)=0 v(xbias.dcomparator)=0 v(xbias.ddac)=0
+ v(ca)={vdd} v(sh)={vdd} v(comparator)={vdd} v(dac)={vdd}
+ v(ca_load)={vdd} v(sh_load)={vdd} v(comparator_load)={vdd} v(dac_load)={vdd}

.options method=gear
.save v(vdd) v(rampvalue) v(xbias.kick) i(vca) i(vsh) i(vcomparator) i(vdac) i(vsupply)

.control
set num_threads=1
tran 2n 40u 0 20n uic
.endc
.include bias_settling.spice
.end
