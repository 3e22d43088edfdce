* culvert-mixer quadrature mode bias start-up: supply ramps of 1 us and 100 us, and a start from the full-supply
* operating point

.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice

* three mixers, each with its own supply
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vfull vdd_full 0 {vdd}

xfast vdd_fast 0 rf_fast loip_fast loin_fast loqp_fast loqn_fast ifip_fast ifin_fast ifqp_fast ifqn_fast pin_fast
+ 0 0 0 0 0 0 culvert_mixer_iq
xslow vdd_slow 0 rf_slow loip_slow loin_slow loqp_slow loqn_slow ifip_slow ifin_slow ifqp_slow ifqn_slow pin_slow
+ 0 0 0 0 0 0 culvert_mixer_iq
xfull vdd_full 0 rf_full loip_full loin_full loqp_full loqn_full ifip_full ifin_full ifqp_full ifqn_full pin_full
+ 0 0 0 0 0 0 culvert_mixer_iq

* rf and lo idle
xrf_fast rf_fast 0 bench_rf_source vrf=0
xrf_slow rf_slow 0 bench_rf_source vrf=0
xrf_full rf_full 0 bench_rf_source vrf=0
xlo_fast loip_fast loin_fast loqp_fast loqn_fast 0 bench_lo_quadrature vlo=0
xlo_slow loip_slow loin_slow loqp_slow loqn_slow 0 bench_lo_quadrature vlo=0
xlo_full loip_full loin_full loqp_full loqn_full 0 bench_lo_quadrature vlo=0
xifi_fast ifip_fast ifin_fast 0 bench_if_load
xifq_fast ifqp_fast ifqn_fast 0 bench_if_load
xifi_slow ifip_slow ifin_slow 0 bench_if_load
xifq_slow ifqp_slow ifqn_slow 0 bench_if_load
xifi_full ifip_full ifin_full 0 bench_if_load
xifq_full ifqp_full ifqn_full 0 bench_if_load
xpin_fast pin_fast 0 bench_test_pin
xpin_slow pin_slow 0 bench_test_pin
xpin_full pin_full 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref_fast iref_fast xfast.xbias.nrb 0 bench_iref_reading
xiref_slow iref_slow xslow.xbias.nrb 0 bench_iref_reading
xiref_full iref_full xfull.xbias.nrb 0 bench_iref_reading

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) v(inom) v(xfast.xbias.st) v(iref_fast) v(iref_slow) v(iref_full)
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

* every mixer must end near nominal, because a loop left dead at a steady current
* settles at once; fails closed: a missing reading leaves the error at 1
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
