* culvert-mixer quadrature mode: I and Q outputs for the image rejection, whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

* 1 mV from 50 ohm at 403.5 MHz, the wanted side 1 MHz above the lo; its image is 401.5 MHz
xrf rf_in 0 bench_rf_source vrf=1m frf=403.5e6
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
save v(inom) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(iref)

* 1 us to settle, then 2 if periods; the post step takes the if phasors from the written outputs
tran 0.05n 3u 0 0.05n
linearize v(inom) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(iref)
let win = time ge 1u
let share = mean(win)
let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua

* a dead or runaway bias loop is a valid operating point, so nothing is written then and the post step fails
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  let if_i = v(if_i_p) - v(if_i_n)
  let if_q = v(if_q_p) - v(if_q_n)
  set wr_singlescale
  set wr_vecnames
  wrdata irr_iq.data if_i if_q
else
  echo "bias reference current missing or more than 30 % from nominal: no outputs written"
end
.endc
.end
