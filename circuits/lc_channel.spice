* Readout channel
.subckt lc_channel vdd vss vref column out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision power_down

* bias currents
xbias vdd vss ibias_ca ibias_sh ibias_comparator ibias_dac power_down lc_bias

* charge amplifier
xcharge_amp column ca_out vref reset reset_fine ibias_ca vdd vss lc_charge_amp

* sample-and-hold onto the output line
xsample_hold ca_out out vref vtrim sample flip ibias_sh vdd vss lc_sample_hold

* trim DAC
xtrim_dac vref vtrim trim5 trim4 trim3 trim2 trim1 trim0 half ibias_dac vdd vss lc_trim_dac

* calibration comparator
xcomparator out vref autozero strobe comparator_enable decision ibias_comparator vdd vss
+ lc_comparator

* wire estimates between blocks
cwire_ca_out ca_out vss 20f
cwire_vtrim vtrim vss 10f
cwire_column column vss 5f
cwire_bias_ca ibias_ca vss 15f
cwire_bias_sh ibias_sh vss 15f
cwire_bias_comparator ibias_comparator vss 15f
cwire_bias_dac ibias_dac vss 15f
.ends lc_channel
