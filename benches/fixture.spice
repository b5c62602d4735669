* Bench fixture
* Pixel: kit n+/p-well diode of about 1.2 pF at 0.3 V and its row switch
.subckt tb_pixel pixel column row_enable vss
xdiode vss pixel sky130_fd_pr__diode_pw2nd_05v5 area=1050 perim=130
xrow column row_enable pixel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tb_pixel

* Column line, 1 pF and 2 kohm as four sections
.subckt tb_column near far vss
r1 far c1 500
c1 c1 vss 250f
r2 c1 c2 500
c2 c2 vss 250f
r3 c2 c3 500
c3 c3 vss 250f
r4 c3 near 500
c4 near vss 250f
.ends tb_column

* Output line to the column ADC, 2 pF and 1 kohm as four sections
.subckt tb_output_line near far vss
r1 near c1 250
c1 c1 vss 500f
r2 c1 c2 250
c2 c2 vss 500f
r3 c2 c3 250
c3 c3 vss 500f
r4 c3 far 250
c4 far vss 500f
.ends tb_output_line

* Control logic in Icarus, clock and reset through kit buffers, phases out through kit buffers
.subckt tb_logic clock_source reset_n_source decision sleep_source calibrate_source average1_source
+ average0_source reset reset_fine row_enable sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half calibration_done power_down asleep vdd vss
xclock clock_source vss vss vdd vdd clock sky130_fd_sc_hd__buf_2
xreset_n reset_n_source vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_2
xsleep sleep_source vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
xcalibrate calibrate_source vss vss vdd vdd calibrate sky130_fd_sc_hd__buf_2
xaverage1 average1_source vss vss vdd vdd average1 sky130_fd_sc_hd__buf_2
xaverage0 average0_source vss vss vdd vdd average0 sky130_fd_sc_hd__buf_2
ainputs [clock reset_n decision sleep calibrate average1 average0]
+ [clock_d reset_n_d decision_d sleep_d calibrate_d average1_d average0_d] to_logic
acontrol [clock_d reset_n_d decision_d sleep_d calibrate_d average1_d average0_d]
+ [reset_d reset_fine_d row_enable_d sample_d flip_d autozero_d strobe_d comparator_enable_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d calibration_done_d power_down_d asleep_d]
+ null control
aoutputs [reset_d reset_fine_d row_enable_d sample_d flip_d autozero_d strobe_d comparator_enable_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d calibration_done_d power_down_d asleep_d]
+ [reset_a reset_fine_a row_enable_a sample_a flip_a autozero_a strobe_a comparator_enable_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a half_a calibration_done power_down_a asleep] from_logic
xbuf_reset reset_a vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_reset_fine reset_fine_a vss vss vdd vdd reset_fine sky130_fd_sc_hd__buf_2
xbuf_row_enable row_enable_a vss vss vdd vdd row_enable sky130_fd_sc_hd__buf_2
xbuf_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_flip flip_a vss vss vdd vdd flip sky130_fd_sc_hd__buf_2
xbuf_autozero autozero_a vss vss vdd vdd autozero sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_comparator_enable comparator_enable_a vss vss vdd vdd comparator_enable sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_half half_a vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf_power_down power_down_a vss vss vdd vdd power_down sky130_fd_sc_hd__buf_2
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lc_control.vvp"]
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.3n t_fall=0.3n
.ends tb_logic

* Phases of back-to-back normal reads through kit buffers, 38 cycles of 100 ns
.subckt tb_read_phases reset reset_fine row_enable sample flip vdd vss
vreset reset_a vss pwl(0 {vdd} 200n {vdd} 201n 0 2500n 0 2501n {vdd} 3100n {vdd} 3101n 0
+ 3799n 0 3800n {vdd}) r=0
vfine fine_a vss pwl(0 {vdd} 800n {vdd} 801n 0 2500n 0 2501n {vdd} 3800n {vdd}) r=0
vrow row_a vss pwl(0 0 900n 0 901n {vdd} 1900n {vdd} 1901n 0 2500n 0 2501n {vdd} 3700n {vdd}
+ 3701n 0 3800n 0) r=0
vsample sample_a vss pulse(0 {vdd} 2000n 1n 1n 399n 3.8u)
vflip flip_a vss pulse(0 {vdd} 2400n 1n 1n 1399n 3.8u)
xbuf_reset reset_a vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbuf_reset_fine fine_a vss vss vdd vdd reset_fine sky130_fd_sc_hd__buf_2
xbuf_row_enable row_a vss vss vdd vdd row_enable sky130_fd_sc_hd__buf_2
xbuf_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_flip flip_a vss vss vdd vdd flip sky130_fd_sc_hd__buf_2
.ends tb_read_phases

* Bias input of an OTA: its diode, every gate on ibias with the drains on vss, and its decoupling
* capacitor. The whole OTA as a follower slows a 1 ms supply ramp about 250 times.
.subckt tb_ota_bias ibias vdd vss
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
xcascode vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclass_ab vss ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xdecouple ibias vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends tb_ota_bias

* Blocks that the bias feeds, one on each output: both OTAs' bias inputs and the hold switch's
* timing ramp, the trim DAC's unit gates at code 32, the comparator enabled
.subckt tb_bias_loads vref ca sh comparator dac vdd vss
xota_ca ca vdd vss tb_ota_bias
xota_sh sh vdd vss tb_ota_bias
xramp vss sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_dac vref vtrim vdd vss vss vss vss vss vss dac vdd vss lc_trim_dac
xcomparator vref vref vss vss vdd decision comparator vdd vss lc_comparator
.ends tb_bias_loads
