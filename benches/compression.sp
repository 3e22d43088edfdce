* culvert-mixer input 1 dB compression point from the conversion gain over a ladder of rf levels
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice
.param vrf=1m

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

* one tone at 403.5 MHz, 1 MHz above the lo
xrf rf_in 0 bench_rf_source vrf={vrf} frf=403.5e6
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
set fault = 0
set found = 0
let f_if = 1e6
let f_rf = 403.5e6
let one_db = 10^(-1/20)
let first_gain = 0
let first_mw = 0
let small_gain = 0
let last_mw = 0
let last_ratio = 1
let p1db = 0

* available power of the 50 ohm source in dBm; the ladder stops at the first level compressed by 1 dB or more
foreach level -40 -30 -26 -23 -20 -17 -14 -11 -8
  let level_mw = 10^($level/10)
  let vrf_v = sqrt(8*50*1e-3*level_mw)
  alterparam vrf = $&vrf_v
  reset
  save v(inom) v(iref) v(if_p) v(if_n) v(rf_in) v(xrf.emf)
  tran 0.05n 3u 0 0.05n
  linearize v(inom) v(iref) v(if_p) v(if_n) v(rf_in) v(xrf.emf)
  let t = time
  let win = (t gt 0.999975u) * (t lt 2.999975u)
  let share = mean(win)
  let v_if = v(if_p) - v(if_n)
  let if_cos = mean(win*v_if*cos(2*pi*f_if*t))*2/share
  let if_sin = mean(win*v_if*sin(2*pi*f_if*t))*2/share
  let emf_cos = mean(win*v(xrf.emf)*cos(2*pi*f_rf*t))*2/share
  let emf_sin = mean(win*v(xrf.emf)*sin(2*pi*f_rf*t))*2/share
  let pad_cos = mean(win*v(rf_in)*cos(2*pi*f_rf*t))*2/share
  let pad_sin = mean(win*v(rf_in)*sin(2*pi*f_rf*t))*2/share
  let gain = sqrt(if_cos^2 + if_sin^2)/sqrt(emf_cos^2 + emf_sin^2)
  let pad_gain = sqrt(if_cos^2 + if_sin^2)/sqrt(pad_cos^2 + pad_sin^2)

  * fails closed: a missing reading leaves the error at 1
  let iref_ua = mean(win*v(iref))/share
  let iref_nominal_ua = mean(win*v(inom))/share
  let iref_error = 1
  let iref_error = abs(iref_ua/iref_nominal_ua - 1)
  if ~(iref_error < 0.3)
    echo "bias reference current $&iref_ua uA at $level dBm is missing or more than 30 % from nominal"
    set fault = 1
    destroy all
    break
  end

  let gain_db = 20*log10(gain)
  echo "compression at $level dBm: gain from the source $&gain_db dB"
  if first_gain eq 0
    let const.first_gain = gain
    let const.first_mw = level_mw
    let cg_db = 20*log10(pad_gain)
    let cg_source_db = 20*log10(gain)
    print iref_ua cg_db cg_source_db
    destroy all
    continue
  end

  * the gain falls near linearly with the power in mW, so the first two levels are extrapolated to zero
  * power for the small-signal gain, and the 1 dB crossing is taken on the same line
  if small_gain eq 0
    let const.small_gain = first_gain + (first_gain - gain)*first_mw/(level_mw - first_mw)
    let const.last_mw = first_mw
    let const.last_ratio = first_gain/small_gain
  end
  let ratio = gain/small_gain
  echo "ratio to the small-signal gain at $level dBm: $&ratio"
  if ratio <= one_db
    let const.p1db = 10*log10(last_mw + (last_ratio - one_db)*(level_mw - last_mw)/(last_ratio - ratio))
    set found = 1
    destroy all
    break
  end
  let const.last_mw = level_mw
  let const.last_ratio = ratio
  destroy all
end

if $fault eq 0
  if $found eq 1
    echo "p1db_dbm = $&p1db"
  else
    echo "gain compressed by less than 1 dB at the top of the ladder: no figure printed"
  end
else
  echo "no figure printed"
end
.endc
.end
