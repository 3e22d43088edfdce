* culvert-mixer conversion gain and supply power, whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

* 1 mV from 50 ohm at 403.5 MHz, 1 MHz above the lo
xrf rf_in 0 bench_rf_source vrf=1m frf=403.5e6
xlo lo_p lo_n 0 bench_lo_source vlo=0.3 flo=402.5e6
xif if_p if_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* test mode off: the selects are held low through the driver's 1 kohm
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k

.control
set num_threads=1
save v(vdd) v(inom) v(rf_in) v(if_p) v(if_n) v(xdut.x) i(vsup) v(iref)

op
let x_dc_v = v(xdut.x)
let if_dc_v = v(if_p)
print x_dc_v if_dc_v

* 1 us to settle, then a 2 us window of 807 rf, 805 lo and 2 if periods
tran 0.05n 3u 0 0.05n
linearize v(vdd) v(inom) v(rf_in) v(if_p) v(if_n) v(xdut.x) i(vsup) v(iref)
let t = time
let win = t ge 1u
let share = mean(win)
let f_if = 1e6
let f_rf = 403.5e6
let v_if = v(if_p) - v(if_n)

let if_cos = mean(win*v_if*cos(2*pi*f_if*t))*2/share
let if_sin = mean(win*v_if*sin(2*pi*f_if*t))*2/share
let rf_cos = mean(win*v(rf_in)*cos(2*pi*f_rf*t))*2/share
let rf_sin = mean(win*v(rf_in)*sin(2*pi*f_rf*t))*2/share
let if_amplitude_mv = sqrt(if_cos^2 + if_sin^2)*1e3
let rf_amplitude_mv = sqrt(rf_cos^2 + rf_sin^2)*1e3

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
let x_mean_v = mean(win*v(xdut.x))/share
let if_mean_v = mean(win*v(if_p))/share
print iref_ua iref_nominal_ua x_mean_v if_mean_v if_amplitude_mv rf_amplitude_mv

* a dead or runaway bias loop is a valid operating point, so no figure then
* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let cg_db = 20*log10(if_amplitude_mv/rf_amplitude_mv)
  let power_mw = -mean(win*i(vsup)*v(vdd))/share*1e3
  print cg_db power_mw
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
