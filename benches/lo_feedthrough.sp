* culvert-mixer LO feedthrough to the IF pins with RF idle, whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

xrf rf_in 0 bench_rf_source vrf=0 frf=403.5e6
xlo lo_p lo_n 0 bench_lo_source vlo=0.3 flo=402.5e6
xif if_p if_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* test mode off
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k

.control
set num_threads=1
save v(inom) v(iref) v(if_p) v(if_n)

* 1 us to settle, then a 0.4 us window of 161 lo periods
tran 0.025n 1.4u 0 0.025n
linearize v(inom) v(iref) v(if_p) v(if_n)
let t = time
let win = t ge 1u
let share = mean(win)
let w_lo = 2*pi*402.5e6
let c_1 = win*cos(w_lo*t)*2/share
let s_1 = win*sin(w_lo*t)*2/share
let c_2 = win*cos(2*w_lo*t)*2/share
let s_2 = win*sin(2*w_lo*t)*2/share
let v_diff = v(if_p) - v(if_n)

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let if_p_lo_mv = sqrt(mean(v(if_p)*c_1)^2 + mean(v(if_p)*s_1)^2)*1e3
  let if_n_lo_mv = sqrt(mean(v(if_n)*c_1)^2 + mean(v(if_n)*s_1)^2)*1e3
  let if_diff_lo_mv = sqrt(mean(v_diff*c_1)^2 + mean(v_diff*s_1)^2)*1e3
  let if_p_2lo_mv = sqrt(mean(v(if_p)*c_2)^2 + mean(v(if_p)*s_2)^2)*1e3
  let if_n_2lo_mv = sqrt(mean(v(if_n)*c_2)^2 + mean(v(if_n)*s_2)^2)*1e3
  let if_diff_2lo_mv = sqrt(mean(v_diff*c_2)^2 + mean(v_diff*s_2)^2)*1e3
  print if_p_lo_mv if_n_lo_mv if_diff_lo_mv if_p_2lo_mv if_n_2lo_mv if_diff_2lo_mv
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
