* culvert_test_mux alone: each routed node onto the 100 pF pin from its own source, from either rail
.include $ROOT/benches/bench_parts.spice
.option reltol=1e-4

* each node gets one 24 us slot: the pin is let go at the slot start, the select rises 10 ns later
* and falls 22.5 us after that, and the preset takes the pin back to its rail for the last 1 us
.param start=1u period=24u open=23u window=22.5u lead=10n edge=3n
.csparam start={start}
.csparam period={period}
.csparam window={window}
.csparam lead={lead}

vsup vdd 0 {vdd}
vground vss 0 0
xdut vdd vss x if_p if_n vbias_test sel_0 sel_1 sel_2 sel_3 test_out culvert_test_mux
xpin test_out vss bench_test_pin

* node sources: the ends of each node's range over the three corners, behind the largest
* impedance that the node shows in the whole mixer with RF and LO idle (ss_cold)
vlevel level vss dc 0
bx x_emf vss v = 0.29 + 0.10*v(level)
bifp if_p_emf vss v = 1.16 + 0.20*v(level)
bifn if_n_emf vss v = 1.16 + 0.20*v(level)
bbias bias_emf vss v = 0.70 + 0.04*v(level)
rtail x_emf x 500
rifp if_p_emf if_p 8.1k
rifn if_n_emf if_n 8.1k
rdiode bias_emf vbias_test 6.0k

* selects from the supply
vsel0 sel_0 vss pwl(0 0 {start+lead} 0 {start+lead+edge} {vdd} {start+lead+window} {vdd} {start+lead+window+edge} 0)
vsel1 sel_1 vss pwl(0 0 {start+period+lead} 0 {start+period+lead+edge} {vdd}
+ {start+period+lead+window} {vdd} {start+period+lead+window+edge} 0)
vsel2 sel_2 vss pwl(0 0 {start+2*period+lead} 0 {start+2*period+lead+edge} {vdd}
+ {start+2*period+lead+window} {vdd} {start+2*period+lead+window+edge} 0)
vsel3 sel_3 vss pwl(0 0 {start+3*period+lead} 0 {start+3*period+lead+edge} {vdd}
+ {start+3*period+lead+window} {vdd} {start+3*period+lead+window+edge} 0)

* pin preset to a rail
xpreset test_out preset vss bench_pin_preset start={start} open={open} period={period}
bpreset preset vss v = v(rail)*v(vdd)
vrail rail vss dc 0

.control
set num_threads=1
save v(test_out) v(x) v(if_p) v(if_n) v(vbias_test)
set nodes = ( x if_p if_n vbias_test )
set errors = ( )
set settling = ( )
set fault = 0

foreach level 0 1
  alter vlevel dc = $level
  foreach rail 0 1
    alter vrail dc = $rail
    tran 10n 97u 0 20n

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
      echo "$node at $&node_v V from rail $rail: pin offset $&offset_mv mV, settled in $&settling_us us"
      let slot = slot + 1
    end
  end
end

if $fault
  echo "error: a measure found nothing; no figure printed"
else
  foreach value $errors
    echo "error_mv = $value"
  end
  foreach value $settling
    echo "settle_us = $value"
  end
end
.endc
.end
