* rings-alone periods for the model: the reference, the dut at every code, and the dut with its
* known load at code 1000
* light_net and heavy_net name a light stage and the heavy node of the reference ring
* all_codes 0 runs the reference alone, for its period and slews
* the reference runs once at 20 ps to find its period, and again, like every later run, at a largest
* step of that period over step_periods where that is under 20 ps, as the coupled run has it
.control
set numdgt = 12
save v(dut_tap) v(ref_tap) v($light_net) v($heavy_net)

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = ref_tap
set tran_step = 20p
.include $ROOT/benches/include/free_period.sp
let fine = free_period/$step_periods
if fine < 20e-12
  set tran_step = "$&fine"
  .include $ROOT/benches/include/free_period.sp
end
let ref_period = free_period
print ref_period

* slew at the switching point, mean of rising and falling edges
* meas deriv fails in a control block, so the slope is a vector of its own
let light_slope = deriv(v($light_net))
let heavy_slope = deriv(v($heavy_net))
meas tran light_rise find light_slope when v($light_net)=$&vhalf rise=6
meas tran light_fall find light_slope when v($light_net)=$&vhalf fall=6
meas tran heavy_rise find heavy_slope when v($heavy_net)=$&vhalf rise=6
meas tran heavy_fall find heavy_slope when v($heavy_net)=$&vhalf fall=6
let slew_light = (abs(light_rise) + abs(light_fall))/2
let slew_heavy = (abs(heavy_rise) + abs(heavy_fall))/2
print slew_light slew_heavy

if $all_codes = 1
* dut alone at every code
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = dut_tap
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 3 2 1 0
    let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vtrim$bit dc = $&level
  end
  .include $ROOT/benches/include/free_period.sp
  let period_code_$code = free_period
  print period_code_$code
end

* known load at code 1000
foreach bit 3 2 1 0
  let level = vsup*(floor(8/2^$bit) - 2*floor(8/2^($bit+1)))
  alter vtrim$bit dc = $&level
end
alter vtload dc = $&vsup
.include $ROOT/benches/include/free_period.sp
let load_period_code_8 = free_period
print load_period_code_8
alter vtload dc = 0
end
echo "tran_step = $tran_step"
.endc
