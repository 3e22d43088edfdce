* culvert-mixer quadrature mode LO feedthrough to the I and Q IF pins with RF idle, whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

xrf rf_in 0 bench_rf_source vrf=0 frf=403.5e6
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_quadrature vlo=0.3 flo=402.5e6
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* test mode off
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k
rsel4 sel_4 0 1k
rsel5 sel_5 0 1k

.control
set num_threads=1
save v(inom) v(iref) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

* 1 us to settle, then a 0.4 us window of 161 lo periods
tran 0.025n 1.4u 0 0.025n
linearize v(inom) v(iref) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
let t = time
let win = t ge 1u
let share = mean(win)
let w_lo = 2*pi*402.5e6
let c_1 = win*cos(w_lo*t)*2/share
let s_1 = win*sin(w_lo*t)*2/share
let c_2 = win*cos(2*w_lo*t)*2/share
let s_2 = win*sin(2*w_lo*t)*2/share

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  foreach branch i q
    let v_p = v(if_{$branch}_p)
    let v_n = v(if_{$branch}_n)
    let v_diff = v_p - v_n
    let p_lo_mv = sqrt(mean(v_p*c_1)^2 + mean(v_p*s_1)^2)*1e3
    let n_lo_mv = sqrt(mean(v_n*c_1)^2 + mean(v_n*s_1)^2)*1e3
    let diff_lo_mv = sqrt(mean(v_diff*c_1)^2 + mean(v_diff*s_1)^2)*1e3
    let p_2lo_mv = sqrt(mean(v_p*c_2)^2 + mean(v_p*s_2)^2)*1e3
    let n_2lo_mv = sqrt(mean(v_n*c_2)^2 + mean(v_n*s_2)^2)*1e3
    let diff_2lo_mv = sqrt(mean(v_diff*c_2)^2 + mean(v_diff*s_2)^2)*1e3
    echo "if_{$branch}_p_lo_mv = $&p_lo_mv"
    echo "if_{$branch}_n_lo_mv = $&n_lo_mv"
    echo "if_{$branch}_diff_lo_mv = $&diff_lo_mv"
    echo "if_{$branch}_p_2lo_mv = $&p_2lo_mv"
    echo "if_{$branch}_n_2lo_mv = $&n_2lo_mv"
    echo "if_{$branch}_diff_2lo_mv = $&diff_2lo_mv"
  end
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
