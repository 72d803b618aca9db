kinbeat idd bench: analog supply current in each mode, the wake and the rails at release
.include $ROOT/benches/include/macro_fixture.sp
.options num_threads=1
.param rail_start=0
.ic v(xmacro.vdut)={rail_start} v(xmacro.vref)={rail_start}
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

* counter pin loads
cq_pin q 0 10f
cref_clk_pin ref_clk 0 20f

.control
save i(vavdd) v(ref_clk) v(xmacro.vdut) v(xmacro.vref) v(xmacro.en_ring_dut) v(xmacro.en_ring_ref) v(xmacro.xcore.dut_ring_tap)

* wake from power-down, stopped at the 18th reference clock edge
stop when v(ref_clk) > $&vhalf
tran 20p 3u
repeat 17
  delete all
  stop when v(ref_clk) < $&vhalf
  resume
  delete all
  stop when v(ref_clk) > $&vhalf
  resume
end

* wake
let level95 = 0.95*vsup
meas tran dut_release when v(xmacro.en_ring_dut)=$&vhalf rise=1
meas tran ref_release when v(xmacro.en_ring_ref)=$&vhalf rise=1
meas tran dut_95 when v(xmacro.vdut)=$&level95 rise=1
meas tran ref_95 when v(xmacro.vref)=$&level95 rise=1
meas tran dut_rail find v(xmacro.vdut) at=$&dut_release
meas tran ref_rail find v(xmacro.vref) at=$&ref_release
meas tran wake_min min i(vavdd) from=0 to=$&ref_release
let wake_peak = -wake_min*1e3
let dut_rail_pct = 100*dut_rail/vsup
let ref_rail_pct = 100*ref_rail/vsup
let dut_after = (dut_release - dut_95)*1e9
let ref_after = (ref_release - ref_95)*1e9
let rail_pct = dut_rail_pct
if ref_rail_pct < rail_pct
  let rail_pct = ref_rail_pct
end
let after = dut_after
if ref_after < after
  let after = ref_after
end
set release_rail_pct = "$&rail_pct"
set release_after_95_ns = "$&after"
set wake_peak_ma = "$&wake_peak"
set release_rail_dut_pct = "$&dut_rail_pct"
set release_rail_ref_pct = "$&ref_rail_pct"
set release_after_95_dut_ns = "$&dut_after"
set release_after_95_ref_ns = "$&ref_after"

* measure mode over whole reference periods once the rails have settled
meas tran clock_t1 when v(ref_clk)=$&vhalf rise=8
meas tran clock_t2 when v(ref_clk)=$&vhalf rise=18
meas tran active_a avg i(vavdd) from=$&clock_t1 to=$&clock_t2
let rail_gap = v(xmacro.vdut) - v(xmacro.vref)
meas tran rail_difference avg rail_gap from=$&clock_t1 to=$&clock_t2
let active = -active_a*1e3
let difference = abs(rail_difference)*1e3
set active_ma = "$&active"
set rail_difference_mv = "$&difference"

* stress, over whole dut periods once the reference rail has been discharged
* the dut tap buffer is held off in stress, so the ring is timed at its own tap
let stress_start = time[length(time)-1] + 1n
let stress_top = stress_start + 100p
alter @vstress[pwl] = [ 0 0 $&stress_start 0 $&stress_top $&vsup 1 $&vsup ]
delete all
stop when v(xmacro.xcore.dut_ring_tap) > $&vhalf
resume
repeat 20
  delete all
  stop when v(xmacro.xcore.dut_ring_tap) < $&vhalf
  resume
  delete all
  stop when v(xmacro.xcore.dut_ring_tap) > $&vhalf
  resume
end
delete all
meas tran dut_t1 when v(xmacro.xcore.dut_ring_tap)=$&vhalf rise=10 td=$&stress_start
meas tran dut_t2 when v(xmacro.xcore.dut_ring_tap)=$&vhalf rise=20 td=$&stress_start
meas tran stress_a avg i(vavdd) from=$&dut_t1 to=$&dut_t2
let stress = -stress_a*1e3
set stress_ma = "$&stress"

* power-down from charged rails, read once their switches have discharged them
alterparam rail_start=$&vsup
reset
alter @ven[pulse] = [ 0 0 20n 100p 100p 1 2 ]
alter @vstress[pwl] = [ 0 0 1 0 ]
tran 1u 2m
meas tran powerdown_a avg i(vavdd) from=1.5m to=2m
meas tran powerdown_dut max v(xmacro.vdut) from=1.5m to=2m
meas tran powerdown_ref max v(xmacro.vref) from=1.5m to=2m
let powerdown = -powerdown_a*1e9
let powerdown_rail_mv = powerdown_dut*1e3
if powerdown_ref > powerdown_dut
  let powerdown_rail_mv = powerdown_ref*1e3
end

echo "wake_peak_ma = $wake_peak_ma"
echo "release_rail_dut_pct = $release_rail_dut_pct"
echo "release_rail_ref_pct = $release_rail_ref_pct"
echo "release_after_95_dut_ns = $release_after_95_dut_ns"
echo "release_after_95_ref_ns = $release_after_95_ref_ns"
echo "release_rail_pct = $release_rail_pct"
echo "release_after_95_ns = $release_after_95_ns"
echo "active_ma = $active_ma"
echo "rail_difference_mv = $rail_difference_mv"
echo "stress_ma = $stress_ma"
echo "powerdown_na = $&powerdown"
echo "powerdown_rail_mv = $&powerdown_rail_mv"
rusage totalcputime
.endc
.end
