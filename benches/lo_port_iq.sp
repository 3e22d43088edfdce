* culvert-mixer quadrature mode LO port: impedance into each of the four LO pins and the drive, whole mixer on
* transistors
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

* rf idle behind its source; the lo currents are sensed at the pins
xrf rf_in 0 bench_rf_source vrf=0 frf=403.5e6
xlo drive_i_p drive_i_n drive_q_p drive_q_n 0 bench_lo_quadrature vlo=0.3 flo=402.5e6
vsense_lo_i_p drive_i_p lo_i_p 0
vsense_lo_i_n drive_i_n lo_i_n 0
vsense_lo_q_p drive_q_p lo_q_p 0
vsense_lo_q_n drive_q_n lo_q_n 0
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
save v(inom) v(iref) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xlo.eip)
+ i(vsense_lo_i_p) i(vsense_lo_i_n) i(vsense_lo_q_p) i(vsense_lo_q_n)

* 1 us to settle, then a 0.4 us window of 161 lo periods
tran 0.025n 1.4u 0 0.025n
linearize v(inom) v(iref) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xlo.eip)
+ i(vsense_lo_i_p) i(vsense_lo_i_n) i(vsense_lo_q_p) i(vsense_lo_q_n)
let t = time
let win = t ge 1u
let share = mean(win)
let w_lo = 2*pi*402.5e6
let c_lo = win*cos(w_lo*t)*2/share
let s_lo = win*sin(w_lo*t)*2/share

let iref_ua = mean(win*v(iref))/share
let iref_nominal_ua = mean(win*v(inom))/share
print iref_ua iref_nominal_ua

* fails closed: a missing reading leaves the error at 1
let iref_error = 1
let iref_error = abs(iref_ua/iref_nominal_ua - 1)
if iref_error < 0.3
  * each pin's voltage and current as a cos + b sin, that is the phasor a - jb
  foreach pin lo_i_p lo_i_n lo_q_p lo_q_n
    let v_a = mean(v($pin)*c_lo)
    let v_b = mean(v($pin)*s_lo)
    let i_a = mean(i(vsense_$pin)*c_lo)
    let i_b = mean(i(vsense_$pin)*s_lo)
    let real_power = v_a*i_a + v_b*i_b
    let r_ohm = real_power/(i_a^2 + i_b^2)
    let x_ohm = (v_a*i_b - v_b*i_a)/(i_a^2 + i_b^2)
    let rp_kohm = (v_a^2 + v_b^2)/real_power/1e3
    let cp_pf = (v_b*i_a - v_a*i_b)/(v_a^2 + v_b^2)/w_lo*1e12
    let power_dbm = 10*log10(0.5*real_power/1e-3)
    echo "{$pin}_r_ohm = $&r_ohm"
    echo "{$pin}_x_ohm = $&x_ohm"
    echo "{$pin}_rp_kohm = $&rp_kohm"
    echo "{$pin}_cp_pf = $&cp_pf"
    echo "{$pin}_power_dbm = $&power_dbm"
  end

  * available power from the source's own emf and resistance, read back rather than typed in
  let e_a = mean(v(xlo.eip)*c_lo)
  let e_b = mean(v(xlo.eip)*s_lo)
  let v_a = mean(v(lo_i_p)*c_lo)
  let v_b = mean(v(lo_i_p)*s_lo)
  let i_a = mean(i(vsense_lo_i_p)*c_lo)
  let i_b = mean(i(vsense_lo_i_p)*s_lo)
  let source_r_ohm = ((e_a - v_a)*i_a + (e_b - v_b)*i_b)/(i_a^2 + i_b^2)
  let lo_available_dbm = 10*log10((e_a^2 + e_b^2)/(8*source_r_ohm)/1e-3)
  print source_r_ohm lo_available_dbm
else
  echo "bias reference current missing or more than 30 % from nominal: no figure printed"
end
.endc
.end
