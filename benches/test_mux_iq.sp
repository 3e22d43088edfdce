* culvert-mixer quadrature mode test pin: six routed nodes onto the 100 pF pin, from either rail and with the lo running
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_mixer_iq.spice
.option reltol=1e-4

* each node gets one 24 us slot: the pin is let go at the slot start, the select rises 10 ns later
* and falls 22.5 us after that, and the preset takes the pin back to its rail for the last 1 us
.param start=1u period=24u open=23u window=22.5u lead=10n
.csparam start={start}
.csparam period={period}
.csparam window={window}
.csparam lead={lead}

vsup vdd 0 {vdd}
vground vss 0 0
xdut vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out
+ sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 culvert_mixer_iq

xrf rf_in vss bench_rf_source vrf=0
xlo lo_i_p lo_i_n lo_q_p lo_q_n vss bench_lo_quadrature vlo=0 flo=402.5e6
xif_i if_i_p if_i_n vss bench_if_load
xif_q if_q_p if_q_n vss bench_if_load
xpin test_out vss bench_test_pin
xnominal inom vss bench_iref_nominal
xiref iref xdut.xbias.nrb vss bench_iref_reading

xsel0 sel_0 vss bench_logic_drive vdd={vdd} ton={start+lead} toff={start+lead+window}
xsel1 sel_1 vss bench_logic_drive vdd={vdd} ton={start+period+lead} toff={start+period+lead+window}
xsel2 sel_2 vss bench_logic_drive vdd={vdd} ton={start+2*period+lead} toff={start+2*period+lead+window}
xsel3 sel_3 vss bench_logic_drive vdd={vdd} ton={start+3*period+lead} toff={start+3*period+lead+window}
xsel4 sel_4 vss bench_logic_drive vdd={vdd} ton={start+4*period+lead} toff={start+4*period+lead+window}
xsel5 sel_5 vss bench_logic_drive vdd={vdd} ton={start+5*period+lead} toff={start+5*period+lead+window}

* pin preset level: a rail, or the running mean of x for the lo case
xpreset test_out preset vss bench_pin_preset start={start} open={open} period={period}
bpreset preset vss v = v(rail_share)*v(vdd) + v(mean_share)*v(x_mean)
vrail rail_share vss dc 0
vmean mean_share vss dc 0
bxcopy x_copy vss v = v(xdut.x)
rxmean x_copy x_mean 1k
cxmean x_mean vss 50p

.control
set num_threads=1
save v(test_out) v(xdut.x) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.vbias_test) v(inom) v(iref)
set nodes = ( xdut.x if_i_p if_i_n if_q_p if_q_n xdut.vbias_test )
set errors = ( )
set settling = ( )
set currents = ( )
set fault = 0

* rf and lo idle, pin from 0 V and then from vdd
foreach rail 0 1
  alter vrail dc = $rail
  tran 10n 145u 0 20n

  * fails closed: a missing reading leaves the error at 1
  let iref_ua = 0
  let iref_error = 1
  let last = length(time) - 1
  let iref_ua = v(iref)[last]
  let iref_error = abs(iref_ua/v(inom)[last] - 1)
  set currents = ( $currents $&iref_ua )
  if iref_error > 0.3
    echo "reference current $&iref_ua uA is missing or more than 30 % from nominal"
    set fault = 1
  end

  let slot = 0
  foreach node $nodes
    let t_select = start + slot*period + lead
    let t_end = t_select + window
    let offset_v = v(test_out) - v($node)
    let distance = abs(offset_v)
    let node_v = 1e9
    let end_offset_v = 1e9
    meas tran node_v find v($node) at=$&t_end
    meas tran end_offset_v find offset_v at=$&t_end
    if end_offset_v > 1e8
      echo "no pin offset found for $node"
      set fault = 1
    end
    let offset_mv = end_offset_v*1e3
    set errors = ( $errors $&offset_mv )

    * a pin still outside the band at the slot end has not settled, and the slot length is then only a bound
    if abs(end_offset_v) > 3m
      echo "$node from rail $rail did not settle within the window"
      let settling_us = window*1e6
    else
      let peak_distance = 0
      meas tran peak_distance max distance from=$&t_select to=$&t_end
      if peak_distance > 3m
        let t_settled = 0
        meas tran t_settled when distance=3m cross=last from=$&t_select to=$&t_end
        if t_settled < t_select
          echo "no settling time found for $node"
          set fault = 1
        end
        let settling_us = (t_settled - t_select)*1e6
      else
        let settling_us = 0
      end
    end
    set settling = ( $settling $&settling_us )
    echo "$node from rail $rail at $&node_v V: pin offset $&offset_mv mV, settled in $&settling_us us"
    let slot = slot + 1
  end
end

* lo running, x selected, pin preset to the running mean of x
alter vrail dc = 0
alter vmean dc = 1
alter @v.xlo.vloip[sin] = [ 0 0.3 402.5e6 0 0 0 ]
alter @v.xlo.vloin[sin] = [ 0 0.3 402.5e6 0 0 180 ]
alter @v.xlo.vloqp[sin] = [ 0 0.3 402.5e6 0 0 90 ]
alter @v.xlo.vloqn[sin] = [ 0 0.3 402.5e6 0 0 270 ]
tran 10p 10u 0 50p

let iref_ua = 0
let iref_error = 1
let last = length(time) - 1
let iref_ua = v(iref)[last]
let iref_error = abs(iref_ua/v(inom)[last] - 1)
set currents = ( $currents $&iref_ua )
if iref_error > 0.3
  echo "reference current $&iref_ua uA is missing or more than 30 % from nominal"
  set fault = 1
end

* means over the last 400 lo periods
let t_to = 10u
let t_from = t_to - 400/402.5e6
let x_mean_v = 1e9
let pin_mean_v = 1e9
let x_ripple_v = 1e9
meas tran x_mean_v avg v(xdut.x) from=$&t_from to=$&t_to
meas tran pin_mean_v avg v(test_out) from=$&t_from to=$&t_to
meas tran x_ripple_v pp v(xdut.x) from=$&t_from to=$&t_to
if pin_mean_v > 1e8 | x_mean_v > 1e8
  echo "no pin or x mean found with the lo running"
  set fault = 1
end
let offset_mv = (pin_mean_v - x_mean_v)*1e3
set errors = ( $errors $&offset_mv )
echo "xdut.x with the lo running, $&x_ripple_v V peak to peak: pin offset $&offset_mv mV"

* a dead or runaway bias loop is a valid operating point, so no figure then
if $fault
  echo "error: bias reference current more than 30 % from nominal, or a measure found nothing; no figure printed"
else
  foreach value $currents
    echo "iref_ua = $value"
  end
  foreach value $errors
    echo "error_mv = $value"
  end
  foreach value $settling
    echo "settle_us = $value"
  end
end
.endc
.end
