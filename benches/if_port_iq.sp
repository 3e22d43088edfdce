* culvert-mixer quadrature mode IF ports: differential output impedance of each branch at 1 MHz and IF bandwidth,
* whole mixer on transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

* rf tones at the lo plus 1 to 40 MHz behind the bench rf source's 50 ohm, coil and pad, off until rf_on is raised
* one source carries every tone, because the bench part takes a single frequency
* 0.2 mV a tone, because at 0.5 mV the intermodulation of all fifteen moved the quadrature mode's 1 MHz gain by
* 0.006 dB
vrf_on rf_on 0 dc 0
brf emf 0 v = v(rf_on)*0.2m*(sin(2*pi*403.5e6*time) + sin(2*pi*404.5e6*time) + sin(2*pi*406.5e6*time) +
+ sin(2*pi*408.5e6*time) + sin(2*pi*409.5e6*time) + sin(2*pi*410.5e6*time) + sin(2*pi*411.5e6*time) +
+ sin(2*pi*412.5e6*time) + sin(2*pi*413.5e6*time) + sin(2*pi*414.5e6*time) + sin(2*pi*416.5e6*time) +
+ sin(2*pi*418.5e6*time) + sin(2*pi*422.5e6*time) + sin(2*pi*432.5e6*time) + sin(2*pi*442.5e6*time))
rsrc emf rf_1 50
lcoil rf_1 rf_2 73n
rcoil rf_2 rf_in {6.283185307*403.5e6*73n/10}
cpad rf_in 0 0.25p

xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_quadrature vlo=0.3 flo=402.5e6
xpin test_out 0 bench_test_pin
xnominal inom 0 bench_iref_nominal
xiref iref xdut.xbias.nrb 0 bench_iref_reading

* if loads on the far side of the current sensors, each with a differential test current of 1 uA peak at 1 MHz
* across it, off until its enable is raised
vsense_i_p load_i_p if_i_p 0
vsense_i_n load_i_n if_i_n 0
vsense_q_p load_q_p if_q_p 0
vsense_q_n load_q_n if_q_n 0
xif_i load_i_p load_i_n 0 bench_if_load
xif_q load_q_p load_q_n 0 bench_if_load
vinject_i_on inject_i_on 0 dc 0
vinject_q_on inject_q_on 0 dc 0
binject_i load_i_n load_i_p i = v(inject_i_on)*1u*sin(2*pi*1e6*time)
binject_q load_q_n load_q_p i = v(inject_q_on)*1u*sin(2*pi*1e6*time)

* test mode off
rsel0 sel_0 0 1k
rsel1 sel_1 0 1k
rsel2 sel_2 0 1k
rsel3 sel_3 0 1k
rsel4 sel_4 0 1k
rsel5 sel_5 0 1k

.control
set num_threads=1
save v(inom) v(iref) v(rf_in) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ i(vsense_i_p) i(vsense_i_n) i(vsense_q_p) i(vsense_q_n)
let f_lo = 402.5e6
let w_if = 2*pi*1e6

* output impedance of each branch in turn: its test current on, rf idle; 1 us to settle, then 2 us
foreach branch i q
  alter vinject_{$branch}_on dc = 1
  tran 0.05n 3u 0 0.05n
  linearize v(inom) v(iref) v(if_{$branch}_p) v(if_{$branch}_n) i(vsense_{$branch}_p) i(vsense_{$branch}_n)
  alter vinject_{$branch}_on dc = 0
  let t = time
  let win = t ge 1u
  let share = mean(win)
  let c_if = win*cos(w_if*t)*2/share
  let s_if = win*sin(w_if*t)*2/share

  * the current into the pins, so that the load is not in the figure
  let v_diff = v(if_{$branch}_p) - v(if_{$branch}_n)
  let i_diff = (i(vsense_{$branch}_p) - i(vsense_{$branch}_n))/2
  let v_a = mean(v_diff*c_if)
  let v_b = mean(v_diff*s_if)
  let i_a = mean(i_diff*c_if)
  let i_b = mean(i_diff*s_if)

  let iref_ua = mean(win*v(iref))/share
  let iref_nominal_ua = mean(win*v(inom))/share
  print iref_ua iref_nominal_ua
  let iref_error = 1
  let iref_error = abs(iref_ua/iref_nominal_ua - 1)
  if iref_error < 0.3
    let real_part = v_a*i_a + v_b*i_b
    let zout_r_kohm = real_part/(i_a^2 + i_b^2)/1e3
    let zout_x_kohm = (v_a*i_b - v_b*i_a)/(i_a^2 + i_b^2)/1e3
    let zout_rp_kohm = (v_a^2 + v_b^2)/real_part/1e3
    let zout_cp_pf = (v_b*i_a - v_a*i_b)/(v_a^2 + v_b^2)/w_if*1e12
    echo "if_{$branch}_zout_r_kohm = $&zout_r_kohm"
    echo "if_{$branch}_zout_x_kohm = $&zout_x_kohm"
    echo "if_{$branch}_zout_rp_kohm = $&zout_rp_kohm"
    echo "if_{$branch}_zout_cp_pf = $&zout_cp_pf"
  else
    echo "bias reference current missing or more than 30 % from nominal: no figure printed"
  end
end

* bandwidth: test currents off, rf tones on
alter vrf_on dc = 1
tran 0.05n 3u 0 0.05n
linearize v(inom) v(iref) v(rf_in) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
let t = time
let win = t ge 1u
let share = mean(win)
compose f_if values 1e6 2e6 4e6 6e6 7e6 8e6 9e6 10e6 11e6 12e6 14e6 16e6 20e6 30e6 40e6
let tones = length(f_if)

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  foreach branch i q
    let v_diff = v(if_{$branch}_p) - v(if_{$branch}_n)
    let cg = vector(tones)*0
    let k = 0
    while k < tones
      let f = f_if[k]
      let if_cos = mean(win*v_diff*cos(2*pi*f*t))
      let if_sin = mean(win*v_diff*sin(2*pi*f*t))
      let rf_cos = mean(win*v(rf_in)*cos(2*pi*(f_lo + f)*t))
      let rf_sin = mean(win*v(rf_in)*sin(2*pi*(f_lo + f)*t))
      let cg[k] = 10*log10((if_cos^2 + if_sin^2)/(rf_cos^2 + rf_sin^2))
      let f_mhz = f/1e6
      let gain = cg[k]
      echo "cg_{$branch}_{$&f_mhz}mhz_db = $&gain"
      let k = k + 1
    end

    * the first tone 3 dB below the 1 MHz gain, interpolated linearly in dB against log frequency
    let bandwidth_mhz = 0
    let k = 1
    while k < tones
      let below = k - 1
      let drop = cg[0] - cg[k]
      let drop_below = cg[0] - cg[below]
      if bandwidth_mhz = 0
        if drop >= 3
          let share_of_step = (3 - drop_below)/(drop - drop_below)
          let bandwidth_mhz = f_if[below]*(f_if[k]/f_if[below])^share_of_step/1e6
        end
      end
      let k = k + 1
    end
    if bandwidth_mhz > 0
      echo "if_{$branch}_bandwidth_mhz = $&bandwidth_mhz"
    else
      echo "gain within 3 dB of the 1 MHz gain up to the highest tone: no bandwidth printed"
    end
  end
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
