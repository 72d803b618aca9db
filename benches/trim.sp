kinbeat trim bench: offset of every dut code against the reference, rings alone
.include $ROOT/benches/include/core_fixture.sp
.options num_threads=1
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

.control
save v(dut_tap) v(ref_tap)

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 20p 250n
meas tran ref_t1 when v(ref_tap)=$&vhalf rise=6
meas tran ref_t2 when v(ref_tap)=$&vhalf rise=26
let period = (ref_t2-ref_t1)/20
set ref_period = "$&period"
let run_time = 27*period + 2n
set run_time = "$&run_time"

* dut alone, codes 0 to 15
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set offsets = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level = bit3*vsup
  alter vtrim3 dc = $&level
  let level = bit2*vsup
  alter vtrim2 dc = $&level
  let level = bit1*vsup
  alter vtrim1 dc = $&level
  let level = bit0*vsup
  alter vtrim0 dc = $&level
  tran 20p $run_time
  meas tran dut_t1 when v(dut_tap)=$&vhalf rise=6
  meas tran dut_t2 when v(dut_tap)=$&vhalf rise=26
  let offset = 100*($ref_period*20/(dut_t2-dut_t1) - 1)
  echo "offset_code_$code = $&offset"
  set offsets = ( $offsets "$&offset" )
end

* steps between adjacent codes
let offset = vector(16)
let index = 0
foreach value $offsets
  let offset[index] = $value
  let index = index + 1
end
let steps = offset[0,14] - offset[1,15]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let carry = steps[7]
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "step_carry_pct = $&carry"
.endc
.end
