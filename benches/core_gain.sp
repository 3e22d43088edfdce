* culvert_core conversion gain with the bias block from its schematic
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_core.spice
.include $ROOT/build/xschem/culvert_bias.spice

vsup vdd 0 {vdd}
xcore vdd 0 rf_in lo_p lo_n if_p if_n vgm vlocm x culvert_core
xbias vdd 0 vgm vlocm vbias_test culvert_bias

* 1 mV from 50 ohm at 403.5 MHz, 1 MHz above the lo
xrf rf_in 0 bench_rf_source vrf=1m frf=403.5e6
xlo lo_p lo_n 0 bench_lo_source vlo=0.3 flo=402.5e6
xif if_p if_n 0 bench_if_load
xnominal inom 0 bench_iref_nominal
xiref iref xbias.nrb 0 bench_iref_reading

* vbias_test sees the test mux's off gate in the mixer, nothing here
.control
set num_threads=1
save v(inom) v(rf_in) v(if_p) v(if_n) v(x) v(iref)

* 1 us to settle, then a 2 us window of 807 rf, 805 lo and 2 if periods
tran 0.05n 3u 0 0.05n
linearize v(inom) v(rf_in) v(if_p) v(if_n) v(x) v(iref)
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
let x_mean_v = mean(win*v(x))/share
print iref_ua iref_nominal_ua x_mean_v if_amplitude_mv rf_amplitude_mv

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let cg_db = 20*log10(if_amplitude_mv/rf_amplitude_mv)
  print cg_db
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
