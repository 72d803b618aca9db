kinbeat trim bench: offset of every dut code against the reference, rings alone
.include $ROOT/benches/include/core_fixture.sp
.options num_threads=1
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

.control
save v(dut_tap) v(ref_tap)
set tran_step = 20p

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
set ring_tap = ref_tap
.include $ROOT/benches/include/free_period.sp
set ref_period = "$&free_period"

* dut alone, codes 0 to 15
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = dut_tap
setplot const
let offset = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 3 2 1 0
    let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vtrim$bit dc = $&level
  end
  .include $ROOT/benches/include/free_period.sp
  let code_offset = 100*($ref_period/free_period - 1)
  let const.offset[$code] = code_offset
  echo "offset_code_$code = $&code_offset"
end

* steps between adjacent codes
setplot const
let steps = offset[0,14] - offset[1,15]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let carry = steps[7]
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "step_carry_pct = $&carry"
rusage totalcputime
.endc
.end
