* culvert-mixer quadrature test mode: the six-channel sequencer steps the mux on transistors, x through the break to if_i_p
.include $ROOT/benches/bench_parts.spice
.include $ROOT/spice/culvert_top_iq.spice

* tester clock of 1.6 MHz, so the 32-cycle dwell is the 20 us settling time; rising edges from 0.5 us
* reset is released and test_en raised between edges, and x is selected on the fourth edge
.param period=625n first_edge=0.5u release=0.85u enable=2.0u stop=43.2u
.csparam period={period}
.csparam first_edge={first_edge}
.csparam stop={stop}

.subckt tester_clock out vss vdd=1.8 first=0 period=1u
vclk d vss pulse(0 {vdd} {first} 1n 1n {period/2 - 1n} {period})
rdrv d out 1k
.ends tester_clock

vsup vdd 0 {vdd}
vground vss 0 0
xdut vdd vss rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out test_clk test_rst_n test_en
+ culvert_top_iq

xrf rf_in vss bench_rf_source vrf=0
xlo lo_i_p lo_i_n lo_q_p lo_q_n vss bench_lo_quadrature vlo=0 flo=402.5e6
xif_i if_i_p if_i_n vss bench_if_load
xif_q if_q_p if_q_n vss bench_if_load
xpin test_out vss bench_test_pin
xnominal inom vss bench_iref_nominal
xiref iref xdut.xmixer.xbias.nrb vss bench_iref_reading

xclk test_clk vss tester_clock vdd={vdd} first={first_edge} period={period}
xrst test_rst_n vss bench_logic_drive vdd={vdd} ton={release} toff=1
xen test_en vss bench_logic_drive vdd={vdd} ton={enable} toff=1

* the default relative tolerance lets a step through a clock edge reach 0.3 ns, longer than the
* gate delays at ff 85 C, and the counter's flip-flops then take their own new state (doc/notes)
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(inom) v(test_out) v(xdut.xmixer.x) v(if_i_p) v(iref)
+ v(xdut.sel_0) v(xdut.sel_1) v(xdut.sel_2) v(xdut.sel_3) v(xdut.sel_4) v(xdut.sel_5)
* steps of up to 50 ns: the pin moves over microseconds, and the simulator shortens its step at every logic edge
tran 10n $&stop 0 50n
set fault = 0

* fails closed: a missing reading leaves the error at 1
let iref_ua = 0
let iref_error = 1
let last = length(time) - 1
let iref_ua = v(iref)[last]
let iref_error = abs(iref_ua/v(inom)[last] - 1)
if iref_error > 0.3
  echo "reference current $&iref_ua uA is missing or more than 30 % from nominal"
  set fault = 1
end

* the selects as the sequencer drove them; sel_2 to sel_5 must stay off until if_i_p's dwell ends
let half = v(vdd)[last]/2
let selects_on = (v(xdut.sel_0) gt half) + (v(xdut.sel_1) gt half) + (v(xdut.sel_2) gt half)
+ + (v(xdut.sel_3) gt half) + (v(xdut.sel_4) gt half) + (v(xdut.sel_5) gt half)
let most_on = vecmax(selects_on)
let later_peak = 0
foreach node xdut.sel_2 xdut.sel_3 xdut.sel_4 xdut.sel_5
  let peak = vecmax(v($node))
  if peak > later_peak
    let later_peak = peak
  end
end
let x_on = 0
let x_off = 0
let if_i_p_on = 0
meas tran x_on when v(xdut.sel_0)=$&half rise=1
meas tran x_off when v(xdut.sel_0)=$&half fall=1
meas tran if_i_p_on when v(xdut.sel_1)=$&half rise=1
let dwell_cycles = (x_off - x_on)/period
let break_cycles = (if_i_p_on - x_off)/period
echo "x selected at $&x_on s for $&dwell_cycles cycles, break of $&break_cycles cycles, if_i_p selected at $&if_i_p_on s"
echo "highest of sel_2 to sel_5 $&later_peak V"
if abs(dwell_cycles - 32) > 0.1 | abs(break_cycles - 1) > 0.1
  echo "the sequencer did not step from x through one break cycle to if_i_p"
  set fault = 1
end
if later_peak > half
  echo "a select of a later channel rose while x and if_i_p were stepped"
  set fault = 1
end

* pin error on each newly selected node, 19.8 us after its selection and just before the next edge can move it
let x_read = x_on + 19.8u
let if_i_p_read = if_i_p_on + 19.8u
if if_i_p_read > stop
  echo "the run ends before if_i_p has been selected for 19.8 us"
  set fault = 1
  let if_i_p_read = stop
end
* a reading the pin cannot give, so a failed measure shows
let x_error = 10
let if_i_p_error = 10
let x_offset = v(test_out) - v(xdut.xmixer.x)
let if_i_p_offset = v(test_out) - v(if_i_p)
meas tran x_error find x_offset at=$&x_read
meas tran if_i_p_error find if_i_p_offset at=$&if_i_p_read
if abs(x_error) ge 10 | abs(if_i_p_error) ge 10
  echo "a pin error reading is missing"
  set fault = 1
end
let x_error_mv = x_error*1e3
let if_i_p_error_mv = if_i_p_error*1e3
echo "pin error on x $&x_error_mv mV, on if_i_p $&if_i_p_error_mv mV"

* a dead or runaway bias loop is a valid operating point, so no figure then
if $fault
  echo "error: bias reference current more than 30 % from nominal, a wrong sequence or a missing reading; no figure printed"
else
  print iref_ua
  echo "error_mv = $&x_error_mv"
  echo "error_mv = $&if_i_p_error_mv"
  echo "max_selects_on = $&most_on"
end
.endc
.end
