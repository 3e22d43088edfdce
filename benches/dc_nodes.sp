* culvert-mixer routed nodes' dc values and supply current, rf idle, test mode off, lo idle and then running
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

* every source present, at zero amplitude
xrf rf_in 0 bench_rf_source vrf=0
xlo lo_p lo_n 0 bench_lo_source vlo=0 flo=402.5e6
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
save v(xdut.x) v(if_p) v(if_n) v(xdut.vbias_test) v(inom) i(vsup) v(iref)
set fault = 0

* lo idle: the operating point may fall back to a transient one, so the bias gets 20 us to settle
tran 10n 20u 0 50n
linearize v(xdut.x) v(if_p) v(if_n) v(xdut.vbias_test) v(inom) i(vsup) v(iref)
let t = time
let early = (t ge 15u) & (t lt 17.5u)
let late = t ge 17.5u
let early_share = mean(early)
let late_share = mean(late)

* fails closed: a missing reading leaves the error at 1
let iref_ua = 0
let iref_error = 1
let iref_ua = mean(late*v(iref))/late_share
let iref_error = abs(iref_ua/(mean(late*v(inom))/late_share) - 1)
set iref_idle = "$&iref_ua"
if ~(iref_error < 0.3)
  echo "reference current $&iref_ua uA with the lo idle is missing or more than 30 % from nominal"
  set fault = 1
end

* means over the last 2.5 us
let x_v = mean(late*v(xdut.x))/late_share
let if_p_v = mean(late*v(if_p))/late_share
let if_n_v = mean(late*v(if_n))/late_share
let vbias_test_v = mean(late*v(xdut.vbias_test))/late_share
let if_diff_mv = mean(late*(v(if_p) - v(if_n)))/late_share*1e3
let idd_ua = -mean(late*i(vsup))/late_share*1e6
set x_idle = "$&x_v"
set if_p_idle = "$&if_p_v"
set if_n_idle = "$&if_n_v"
set vbias_test_idle = "$&vbias_test_v"
set if_diff_idle = "$&if_diff_mv"
set idd_idle = "$&idd_ua"

* summed drift between the two windows, to catch a bias still moving
let x_drift = abs(mean(early*v(xdut.x))/early_share - x_v)
let if_p_drift = abs(mean(early*v(if_p))/early_share - if_p_v)
let if_n_drift = abs(mean(early*v(if_n))/early_share - if_n_v)
let vbias_drift = abs(mean(early*v(xdut.vbias_test))/early_share - vbias_test_v)
let drift_mv = 1e9
let drift_mv = (x_drift + if_p_drift + if_n_drift + vbias_drift)*1e3
echo "drift_mv = $&drift_mv"
if ~(drift_mv < 0.2)
  echo "routed nodes missing or still moving at the end of the idle transient"
  set fault = 1
end

* lo running: 300 ns to settle, then a window of 161 lo periods as in the offset bench
alter @v.xlo.vlop[sin] = [ 0 0.3 402.5e6 0 0 0 ]
alter @v.xlo.vlon[sin] = [ 0 0.3 402.5e6 0 0 180 ]
tran 0.1n 700n 0 0.1n
linearize v(if_p) v(if_n) v(inom) i(vsup) v(iref)
let t = time
let win = (t ge 300n) & (t lt 300n + 161/402.5e6)
let share = mean(win)

let iref_ua = 0
let iref_error = 1
let iref_ua = mean(win*v(iref))/share
let iref_error = abs(iref_ua/(mean(win*v(inom))/share) - 1)
set iref_running = "$&iref_ua"
if ~(iref_error < 0.3)
  echo "reference current $&iref_ua uA with the lo running is missing or more than 30 % from nominal"
  set fault = 1
end

let idd_lo_ua = -mean(win*i(vsup))/share*1e6
let if_diff_lo_mv = mean(win*(v(if_p) - v(if_n)))/share*1e3

* a dead or runaway bias loop is a valid operating point, so no figure then
if $fault
  echo "error: bias reference current more than 30 % from nominal, or nodes not settled; no figure printed"
else
  echo "iref_ua = $iref_idle"
  echo "iref_ua = $iref_running"
  echo "x_v = $x_idle"
  echo "if_p_v = $if_p_idle"
  echo "if_n_v = $if_n_idle"
  echo "vbias_test_v = $vbias_test_idle"
  echo "if_diff_mv = $if_diff_idle"
  echo "idd_ua = $idd_idle"
  echo "idd_lo_ua = $&idd_lo_ua"
  echo "if_diff_lo_mv = $&if_diff_lo_mv"
end
.endc
.end
