* flip-around sample-and-hold
.subckt lc_sample_hold in line vref vtrim sample flip ibias vdd vss
XOTA follow inn drive ibias vdd vss lc_ota
* Feed the top-plate switch from vref here, where the noise estimate can put its probe.
XSWITCHES in line follow inn drive vref vref vtrim sample flip ibias top vdd vss lc_sample_switches
.ends
