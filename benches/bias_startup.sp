* culvert_bias alone: supply ramps of 1 us and 100 us, and a start from the full-supply operating point

.include $ROOT/benches/bench_parts.spice
.include $ROOT/build/core/culvert_core.spice
.include $ROOT/build/xschem/culvert_bias.spice

* three bias blocks, each with its own supply
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vfull vdd_full 0 {vdd}

xfast vdd_fast 0 vgm_fast vlocm_fast vbt_fast culvert_bias
xslow vdd_slow 0 vgm_slow vlocm_slow vbt_slow culvert_bias
xfull vdd_full 0 vgm_full vlocm_full vbt_full culvert_bias

* vgm and vlocm into the core's gate networks, from its schematic, with rf and lo idle
xcore_fast vdd_fast 0 rf_fast lop_fast lon_fast ifp_fast ifn_fast vgm_fast vlocm_fast x_fast culvert_core
xcore_slow vdd_slow 0 rf_slow lop_slow lon_slow ifp_slow ifn_slow vgm_slow vlocm_slow x_slow culvert_core
xcore_full vdd_full 0 rf_full lop_full lon_full ifp_full ifn_full vgm_full vlocm_full x_full culvert_core
xrf_fast rf_fast 0 bench_rf_source vrf=0
xrf_slow rf_slow 0 bench_rf_source vrf=0
xrf_full rf_full 0 bench_rf_source vrf=0
xlo_fast lop_fast lon_fast 0 bench_lo_source vlo=0
xlo_slow lop_slow lon_slow 0 bench_lo_source vlo=0
xlo_full lop_full lon_full 0 bench_lo_source vlo=0
xif_fast ifp_fast ifn_fast 0 bench_if_load
xif_slow ifp_slow ifn_slow 0 bench_if_load
xif_full ifp_full ifn_full 0 bench_if_load

* vbias_test into the test mux's off transmission gate (MN3, MP3) and the tester's pin
xmn3_fast vbt_fast 0 pin_fast 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3_slow vbt_slow 0 pin_slow 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3_full vbt_full 0 pin_full 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3_fast pin_fast vdd_fast vbt_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3_slow pin_slow vdd_slow vbt_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp3_full pin_full vdd_full vbt_full vdd_full sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpin_fast pin_fast 0 bench_test_pin
xpin_slow pin_slow 0 bench_test_pin
xpin_full pin_full 0 bench_test_pin

* reference current from the voltage on nrb, which keeps its name in the extraction
xiref_fast iref_fast xfast.nrb 0 bench_iref_reading
xiref_slow iref_slow xslow.nrb 0 bench_iref_reading
xiref_full iref_full xfull.nrb 0 bench_iref_reading
xnominal inom 0 bench_iref_nominal

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) v(inom) v(iref_fast) v(iref_slow) v(iref_full)
tran 10n 130u 0 50n

let i_fast = v(iref_fast)
let i_slow = v(iref_slow)
let i_full = v(iref_full)
let last = length(time) - 1
let iref_ua = i_full[last]
let iref_fast_ua = i_fast[last]
let iref_slow_ua = i_slow[last]
let iref_nominal_ua = v(inom)[last]
print iref_ua iref_fast_ua iref_slow_ua iref_nominal_ua

* settling: the last time each current is more than 2 % from its final value
let e_fast = abs(i_fast/i_fast[last] - 1)
let e_slow = abs(i_slow/i_slow[last] - 1)
let e_full = abs(i_full/i_full[last] - 1)
let v90 = 0.9*v(vdd_fast)[last]
meas tran t90_fast when v(vdd_fast)=$&v90 rise=1
meas tran t90_slow when v(vdd_slow)=$&v90 rise=1
meas tran tset_fast when e_fast=0.02 cross=last
meas tran tset_slow when e_slow=0.02 cross=last
let e_full_max = maximum(e_full)
print e_full_max

* every block must end near nominal, because a loop left dead at a steady current settles at once;
* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
let fast_error = abs(iref_fast_ua/iref_nominal_ua - 1)
let slow_error = abs(iref_slow_ua/iref_nominal_ua - 1)
if not (fast_error < 0.3) | not (slow_error < 0.3)
  let iref_error = 1
end
if iref_error < 0.3
  * a current already settled when the supply reaches 90 % counts as 0
  let settle_us = (tset_fast - t90_fast)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
  let settle_us = (tset_slow - t90_slow)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
  if e_full_max < 0.02
    let settle_us = 0
  else
    meas tran tset_full when e_full=0.02 cross=last
    let settle_us = tset_full*1e6
  end
  print settle_us
else
  echo "a bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
