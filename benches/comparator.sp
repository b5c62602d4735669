* comparator residual offset
.include ../circuits/lc_comparator.spice

.param level1=0 level2=0 level3=0

* supplies
vsupply vdd 0 {vdd}
vlogic logic_vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vground vss 0 0

* reference and output line
vreference inn 0 0.3
vline line_source 0 pwl(0 {0.3+level1} 2.5u {0.3+level1} 2.501u {0.3+level2} 3u {0.3+level2} 3.001u {0.3+level3})
rline line_source inp 2k
cline inp 0 2p

* bias sink
iref bench_vdd bias_reference 2u
xbias_diode bias_reference bias_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_mirror ibias bias_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phases through kit buffers
venable enable_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
vautozero autozero_source 0 pwl(0 0 0.3u 0 0.301u {vdd} 1.5u {vdd} 1.501u 0)
* The first strobe settles the hold latch, whose operating point is metastable.
vstrobe strobe_source 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0
+ 2.4u 0 2.401u {vdd} 2.45u {vdd} 2.451u 0 2.9u 0 2.901u {vdd} 2.95u {vdd} 2.951u 0
+ 3.4u 0 3.401u {vdd} 3.45u {vdd} 3.451u 0)
xbuffer_enable enable_source 0 0 logic_vdd logic_vdd enable sky130_fd_sc_hd__buf_2
xbuffer_autozero autozero_source 0 0 logic_vdd logic_vdd autozero sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_source 0 0 logic_vdd logic_vdd strobe sky130_fd_sc_hd__buf_2

* logic input load
cdecision decision 0 5f

xcomparator inp inn autozero strobe enable decision ibias vdd vss lc_comparator

* Tighten the tolerances, because the default reltol moves the stored charge
* by hundreds of microvolts and lets the latch decide on numerical error.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(decision) v(strobe) v(vdd) i(vsupply)

* Bisect the trip point. Each trial repeats the auto-zero and strobes once.
set low = -3e-3
set high = 3e-3
repeat 12
  let trial = ($low + $high) / 2
  alterparam level1 = $&trial
  alterparam level2 = $&trial
  alterparam level3 = $&trial
  reset
  tran 0.2n 2.5u 0 1n
  let half = v(vdd)[0] / 2
  let final = v(decision)[length(v(decision)) - 1]
  if final > half
    set high = "$&trial"
  else
    set low = "$&trial"
  end
  destroy all
end
let trip = ($low + $high) / 2

* check both edges at 0.1 mV either side of the trip point
let below = trip - 100e-6
let above = trip + 100e-6
alterparam level1 = $&below
alterparam level2 = $&above
alterparam level3 = $&below
reset
tran 0.2n 3.5u 0 1n
let half = v(vdd)[0] / 2
meas tran rise_ns trig v(strobe) val=$&half rise=1 td=2.85u targ v(decision) val=$&half rise=1 td=2.85u
meas tran fall_ns trig v(strobe) val=$&half rise=1 td=3.35u targ v(decision) val=$&half fall=1 td=3.35u
meas tran off_current avg i(vsupply) from=0.15u to=0.29u
meas tran on_current avg i(vsupply) from=1.6u to=2.35u
let decision_ns = rise_ns * 1e9
if fall_ns > rise_ns
  let decision_ns = fall_ns * 1e9
end
let offset_uv = trip * 1e6
let supply_ua = -on_current * 1e6
let off_ua = -off_current * 1e6
echo "offset_uv = $&offset_uv"
echo "decision_ns = $&decision_ns"
echo "supply_ua = $&supply_ua"
echo "off_ua = $&off_ua"
.endc
.end
