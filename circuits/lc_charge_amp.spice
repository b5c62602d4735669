* charge amplifier
.subckt lc_charge_amp column out vref reset reset_fine ibias vdd vss
XOTA vref column out ibias vdd vss lc_ota
* Tie the weak path's column side to the column here, where the noise estimate can put its probe.
XFEEDBACK column out column reset reset_fine vdd vss lc_feedback
.ends
