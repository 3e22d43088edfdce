* culvert-mixer quadrature mode: input 1 dB compression point of each branch over a ladder of rf levels
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice
.param vrf=1m

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

* one tone at 403.5 MHz, 1 MHz above the lo
xrf rf_in 0 bench_rf_source vrf={vrf} frf=403.5e6
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_quadrature vlo=0.3 flo=402.5e6
xif_i if_i_p if_i_n 0 bench_if_load
xif_q if_q_p if_q_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* test mode off: the selects are held low through the driver's 1 kohm
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k
rsel4 sel_4 0 1k
rsel5 sel_5 0 1k

.control
set num_threads=1
set fault = 0
set found_i = 0
set found_q = 0
let f_if = 1e6
let f_rf = 403.5e6
let one_db = 10^(-1/20)
let first_i = 0
let first_q = 0
let first_mw = 0
let small_i = 0
let small_q = 0
let last_mw = 0
let last_i = 1
let last_q = 1
let p1db_i = 0
let p1db_q = 0

* available power of the 50 ohm source in dBm; the ladder stops once both branches are compressed by 1 dB or more
foreach level -40 -30 -26 -23 -20 -17 -14 -11 -8
  let level_mw = 10^($level/10)
  let vrf_v = sqrt(8*50*1e-3*level_mw)
  alterparam vrf = $&vrf_v
  reset
  save v(inom) v(iref) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_in) v(xrf.emf)
  tran 0.05n 3u 0 0.05n
  linearize v(inom) v(iref) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_in) v(xrf.emf)
  let t = time
  let win = (t gt 0.999975u) * (t lt 2.999975u)
  let share = mean(win)
  let v_i = v(if_i_p) - v(if_i_n)
  let v_q = v(if_q_p) - v(if_q_n)
  let i_cos = mean(win*v_i*cos(2*pi*f_if*t))*2/share
  let i_sin = mean(win*v_i*sin(2*pi*f_if*t))*2/share
  let q_cos = mean(win*v_q*cos(2*pi*f_if*t))*2/share
  let q_sin = mean(win*v_q*sin(2*pi*f_if*t))*2/share
  let emf_cos = mean(win*v(xrf.emf)*cos(2*pi*f_rf*t))*2/share
  let emf_sin = mean(win*v(xrf.emf)*sin(2*pi*f_rf*t))*2/share
  let pad_cos = mean(win*v(rf_in)*cos(2*pi*f_rf*t))*2/share
  let pad_sin = mean(win*v(rf_in)*sin(2*pi*f_rf*t))*2/share
  let emf = sqrt(emf_cos^2 + emf_sin^2)
  let pad = sqrt(pad_cos^2 + pad_sin^2)
  let gain_i = sqrt(i_cos^2 + i_sin^2)/emf
  let gain_q = sqrt(q_cos^2 + q_sin^2)/emf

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

  let gain_i_db = 20*log10(gain_i)
  let gain_q_db = 20*log10(gain_q)
  echo "compression at $level dBm: gain from the source $&gain_i_db dB to I, $&gain_q_db dB to Q"
  if first_i eq 0
    let const.first_i = gain_i
    let const.first_q = gain_q
    let const.first_mw = level_mw
    let cg_i_db = 20*log10(gain_i*emf/pad)
    let cg_q_db = 20*log10(gain_q*emf/pad)
    let cg_i_source_db = gain_i_db
    let cg_q_source_db = gain_q_db
    print iref_ua cg_i_db cg_q_db cg_i_source_db cg_q_source_db
    destroy all
    continue
  end

  * the gain falls near linearly with the power in mW, so the first two levels are extrapolated to zero
  * power for the small-signal gain, and each 1 dB crossing is taken on the same line
  if small_i eq 0
    let const.small_i = first_i + (first_i - gain_i)*first_mw/(level_mw - first_mw)
    let const.small_q = first_q + (first_q - gain_q)*first_mw/(level_mw - first_mw)
    let const.last_mw = first_mw
    let const.last_i = first_i/small_i
    let const.last_q = first_q/small_q
  end
  let ratio_i = gain_i/small_i
  let ratio_q = gain_q/small_q
  echo "ratio to the small-signal gain at $level dBm: $&ratio_i for I, $&ratio_q for Q"
  if $found_i eq 0
    if ratio_i <= one_db
      let const.p1db_i = 10*log10(last_mw + (last_i - one_db)*(level_mw - last_mw)/(last_i - ratio_i))
      set found_i = 1
    end
  end
  if $found_q eq 0
    if ratio_q <= one_db
      let const.p1db_q = 10*log10(last_mw + (last_q - one_db)*(level_mw - last_mw)/(last_q - ratio_q))
      set found_q = 1
    end
  end
  let const.last_mw = level_mw
  let const.last_i = ratio_i
  let const.last_q = ratio_q
  destroy all
  if $found_i eq 1
    if $found_q eq 1
      break
    end
  end
end

if $fault eq 0
  if $found_i eq 1
    echo "p1db_i_dbm = $&p1db_i"
  else
    echo "I gain compressed by less than 1 dB at the top of the ladder: no figure printed"
  end
  if $found_q eq 1
    echo "p1db_q_dbm = $&p1db_q"
  else
    echo "Q gain compressed by less than 1 dB at the top of the ladder: no figure printed"
  end
else
  echo "no figure printed"
end
.endc
.end
