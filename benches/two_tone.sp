* culvert-mixer two-tone intermodulation, whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice
.option reltol=1e-5 abstol=1e-13 vntol=1e-8
.param vtone=1m

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

* tones 1 and 1.25 MHz above the lo, third-order products at 0.75 and 1.5 MHz
* every product up to the ninth order stays above the lo, so none folds onto another's bin
* a 4 us window holds a whole number of periods of every tone, product and the lo
xrf rf_in 0 bench_rf_two_tone vtone={vtone} f1=403.5e6 f2=403.75e6
xlo lo_p lo_n 0 bench_lo_source vlo=0.3 flo=402.5e6
xif if_p if_n 0 bench_if_load
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k

* probe: two 50 MHz poles take the lo feedthrough off the if before sampling, since its interpolation
* error between time points otherwise spreads into every bin at some uV
bprobe probe_in 0 v = v(if_p) - v(if_n)
rprobe1 probe_in probe_mid 1k
cprobe1 probe_mid 0 3.183p
bbuffer buffer_in 0 v = v(probe_mid)
rprobe2 buffer_in probe_out 1k
cprobe2 probe_out 0 3.183p

.control
set num_threads=1
let f_if = vector(4)
let f_if[0] = 0.75e6
let f_if[1] = 1e6
let f_if[2] = 1.25e6
let f_if[3] = 1.5e6

* available power a tone, in dBm at the 50 ohm source
* a 10 ps step keeps the numerical floor near 1 nV; at 50 ps the products at -50 dBm sat under a floor of 20 uV
foreach level -60 -55 -50 -45 -40 -35
  let vtone_v = sqrt(8*50*1e-3*10^($level/10))
  alterparam vtone = $&vtone_v
  reset
  save v(inom) v(probe_out) v(iref)
  tran 0.01n 5u 0 0.01n
  linearize v(inom) v(probe_out) v(iref)
  let t = time
  let win = t ge 1u
  let share = mean(win)
  let v_if = v(probe_out)

  * amplitude at each if bin over the window
  let amplitude_v = vector(4)
  let k = 0
  while k < 4
    let f = f_if[k]
    let c = mean(win*v_if*cos(2*pi*f*t))*2/share
    let s = mean(win*v_if*sin(2*pi*f*t))*2/share
    let amplitude_v[k] = sqrt(c^2 + s^2)
    let k = k + 1
  end

  * fails closed: a missing reading leaves the error at 1
  let iref_ua = mean(win*v(iref))/share
  let iref_nominal_ua = mean(win*v(inom))/share
  let iref_error = 1
  let iref_error = abs(iref_ua/iref_nominal_ua - 1)
  if iref_error < 0.3
    let low_product = amplitude_v[0]
    let low_tone = amplitude_v[1]
    let high_tone = amplitude_v[2]
    let high_product = amplitude_v[3]
    echo "two_tone $level $&low_product $&low_tone $&high_tone $&high_product"
  else
    echo "bias reference current missing or more than 30 % from nominal at $level dBm: no reading"
  end
  destroy all
end
.endc
.end
