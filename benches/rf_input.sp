* culvert-mixer input impedance at rf_in, s11 through the bench's coil and supply current, lo running
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer.spice
.param frf=403.5e6

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3 culvert_mixer

* the pad capacitance sits in the source on rf_pad, so vsense carries the pin's own current
xrf rf_pad 0 bench_rf_source vrf=1m frf={frf}
vsense rf_pad rf_in 0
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

* the switching input is read one tone at a time, at the band's edges and centre
* a 2 us window holds whole periods of the tone, the lo and every product of the two
let band = vector(3)
let band[0] = 402e6
let band[1] = 403.5e6
let band[2] = 405e6
let index = 0
foreach tag 402 403_5 405
  let f_rf = band[index]
  let index = index + 1
  alterparam frf = $&f_rf
  reset
  save v(inom) v(iref) v(vdd) i(vsup) v(rf_in) i(vsense) v(xrf.emf) v(xrf.n1)
  tran 0.05n 3u 0 0.05n
  linearize v(inom) v(iref) v(vdd) i(vsup) v(rf_in) i(vsense) v(xrf.emf) v(xrf.n1)
  let t = time
  let win = (t gt 0.999975u) * (t lt 2.999975u)
  let share = mean(win)
  let cosine = 2*win*cos(2*pi*f_rf*t)/share
  let sine = 2*win*sin(2*pi*f_rf*t)/share

  * phasors as cosine and sine parts, a cos(wt) - b sin(wt) read as a + jb
  let pin_v_re = mean(v(rf_in)*cosine)
  let pin_v_im = -mean(v(rf_in)*sine)
  let pin_i_re = mean(i(vsense)*cosine)
  let pin_i_im = -mean(i(vsense)*sine)
  let emf_re = mean(v(xrf.emf)*cosine)
  let emf_im = -mean(v(xrf.emf)*sine)
  let coil_re = mean(v(xrf.n1)*cosine)
  let coil_im = -mean(v(xrf.n1)*sine)

  * the source's current runs through the coil into the pad capacitance and the pin together
  let pad_i_re = (emf_re - coil_re)/50
  let pad_i_im = (emf_im - coil_im)/50

  * fails closed: a missing reading leaves the error at 1
  let iref_ua = mean(win*v(iref))/share
  let iref_nominal_ua = mean(win*v(inom))/share
  let iref_error = 1
  let iref_error = abs(iref_ua/iref_nominal_ua - 1)
  print iref_ua iref_nominal_ua
  if iref_error < 0.3
    let pin_i_squared = pin_i_re^2 + pin_i_im^2
    let zin_re = (pin_v_re*pin_i_re + pin_v_im*pin_i_im)/pin_i_squared
    let zin_im = (pin_v_im*pin_i_re - pin_v_re*pin_i_im)/pin_i_squared
    let pad_i_squared = pad_i_re^2 + pad_i_im^2
    let zpad_re = (pin_v_re*pad_i_re + pin_v_im*pad_i_im)/pad_i_squared
    let zpad_im = (pin_v_im*pad_i_re - pin_v_re*pad_i_im)/pad_i_squared

    * behind 50 ohm the emf is the incident wave doubled, and 2 v - emf the reflected wave doubled
    let reflected_re = 2*coil_re - emf_re
    let reflected_im = 2*coil_im - emf_im
    let s11 = 10*log10((reflected_re^2 + reflected_im^2)/(emf_re^2 + emf_im^2))
    let idd = -mean(win*i(vsup))/share*1e6
    let power = -mean(win*i(vsup)*v(vdd))/share*1e3
    echo "zin_re_ohm_$tag = $&zin_re"
    echo "zin_im_ohm_$tag = $&zin_im"
    echo "zpad_re_ohm_$tag = $&zpad_re"
    echo "zpad_im_ohm_$tag = $&zpad_im"
    echo "s11_db_$tag = $&s11"
    echo "idd_ua = $&idd"
    echo "power_mw = $&power"
  else
    echo "bias reference current missing or more than 30 % from nominal at $tag MHz: no figure printed"
  end
  destroy all
end
.endc
.end
