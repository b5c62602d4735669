* calibration comparator
.subckt lc_comparator inp inn autozero strobe enable decision ibias vdd vss
Xpreamp inp inn latch_p latch_n autozero enable ibias vdd vss lc_preamp
Xlatch latch_p latch_n strobe decision vdd vss lc_latch
.ends lc_comparator
