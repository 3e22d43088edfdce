* culvert-mixer differential if dc offset with the lo running, one mismatch sample a run

.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer
xrf rf_in 0 bench_rf_source vrf=0
xlo lo_p lo_n 0 bench_lo_source vlo=0.3 flo=402.5e6
xif if_p if_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k

.control
set num_threads=1
save v(if_p) v(if_n) v(inom) v(iref)

* 300 ns to settle, then a window of 161 lo periods
tran 0.1n 700n 0 0.1n
linearize v(if_p) v(if_n) v(inom) v(iref)
let t = time
let win = (t ge 300n) & (t lt 300n + 161/402.5e6)
let share = mean(win)

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let offset_mv = mean(win*(v(if_p) - v(if_n)))/share*1e3
  print offset_mv
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
