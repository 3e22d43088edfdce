* culvert-mixer conversion gain with the test mux present but off, against the same mixer without it

.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice

vsup vdd 0 {vdd}
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* the whole mixer, test mode off
xdut vdd 0 rf_a lop_a lon_a ifp_a ifn_a test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer
xrf_a rf_a 0 bench_rf_source vrf=1m frf=403.5e6
xlo_a lop_a lon_a 0 bench_lo_source vlo=0.3 flo=402.5e6
xif_a ifp_a ifn_a 0 bench_if_load
xpin test_out 0 bench_test_pin
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k

* the same core and bias with no mux
xcore vdd 0 rf_b lop_b lon_b ifp_b ifn_b vgm_b vlocm_b x_b culvert_core
xbias vdd 0 vgm_b vlocm_b vbias_test_b culvert_bias
xrf_b rf_b 0 bench_rf_source vrf=1m frf=403.5e6
xlo_b lop_b lon_b 0 bench_lo_source vlo=0.3 flo=402.5e6
xif_b ifp_b ifn_b 0 bench_if_load

.control
set num_threads=1
save v(rf_a) v(ifp_a) v(ifn_a) v(rf_b) v(ifp_b) v(ifn_b) v(inom) v(iref)

tran 0.05n 3u 0 0.05n
linearize v(rf_a) v(ifp_a) v(ifn_a) v(rf_b) v(ifp_b) v(ifn_b) v(inom) v(iref)
let t = time
let win = t ge 1u
let share = mean(win)
let c_if = cos(2*pi*1e6*t)
let s_if = sin(2*pi*1e6*t)
let c_rf = cos(2*pi*403.5e6*t)
let s_rf = sin(2*pi*403.5e6*t)

let v_if = v(ifp_a) - v(ifn_a)
let if_a = sqrt(mean(win*v_if*c_if)^2 + mean(win*v_if*s_if)^2)
let rf_a = sqrt(mean(win*v(rf_a)*c_rf)^2 + mean(win*v(rf_a)*s_rf)^2)
let v_if = v(ifp_b) - v(ifn_b)
let if_b = sqrt(mean(win*v_if*c_if)^2 + mean(win*v_if*s_if)^2)
let rf_b = sqrt(mean(win*v(rf_b)*c_rf)^2 + mean(win*v(rf_b)*s_rf)^2)
let cg_with_mux_db = 20*log10(if_a/rf_a)
let cg_without_mux_db = 20*log10(if_b/rf_b)

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua cg_with_mux_db cg_without_mux_db

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let cg_change_db = cg_with_mux_db - cg_without_mux_db
  print cg_change_db
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
