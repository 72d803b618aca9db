* code search on the free-running rings of the core fixture
* search_mode 1 takes the code nearest 1%, 0 the nearest at or below it
* a fixed_code of 0 to 15 runs that code alone
* joint_rails 1 runs both rings alone once more at the chosen code, each on the rail that both draw,
* with a largest step of the reference period over step_periods where that is shorter than tran_step
* leaves code, offset, ref_period and dut_supply set
.control
save v(dut_tap) v(ref_tap) v(vdut) v(vref)

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = ref_tap
.include $ROOT/benches/include/free_period.sp
set ref_period = "$&free_period"
let rail = v(vdut)[0]
set quiet_vdut = "$&rail"
let rail = v(vref)[0]
set quiet_vref = "$&rail"
meas tran rail avg v(vdut) from=tap_t1 to=tap_t2
set ref_run_vdut = "$&rail"
meas tran rail avg v(vref) from=tap_t1 to=tap_t2
set ref_run_vref = "$&rail"
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = dut_tap

* offsets of the codes run so far, kept in the const plot across transients
setplot const
let offsets = vector(16)
let measured = 0*vector(16)
let dut_run_vdut = vector(16)
let dut_run_vref = vector(16)

* code 1000, then a jump by the typical step of 0.21 points, then one code at a time
* until 1% lies between two adjacent codes; no code is run twice
set code = 8
if $fixed_code >= 0
  set code = $fixed_code
end
set direction = 0
set done = 0
set jumped = 0
repeat 17
  if const.measured[$code] = 0
    foreach bit 3 2 1 0
      let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
      alter vtrim$bit dc = $&level
    end
    .include $ROOT/benches/include/free_period.sp
    let x = 100*($ref_period/free_period - 1)
    let const.offsets[$code] = x
    let const.measured[$code] = 1
    meas tran rail avg v(vdut) from=tap_t1 to=tap_t2
    let const.dut_run_vdut[$code] = rail
    meas tran rail avg v(vref) from=tap_t1 to=tap_t2
    let const.dut_run_vref[$code] = rail
    echo "search_code_$code = $&x"
  end
  let x = const.offsets[$code]
  set x_now = "$&x"
  if $fixed_code >= 0
    break
  end
  if $jumped = 0
    set jumped = 1
    echo "offset_code8_pct = $x_now"
    let estimate = $code + floor(($x_now - 1)/0.21 + 0.5)
    if estimate < 0
      let estimate = 0
    end
    if estimate > 15
      let estimate = 15
    end
    if estimate <> $code
      set code = "$&estimate"
      continue
    end
  end

  * a code within half a step of 1% is the nearest, because the weights are exact arrays of the
  * unit; the step is taken from code 1000 and this one, or as 0.17 points, the smallest seen
  if $direction = 0
    if $search_mode = 1
      let half_step = 0.085
      if $code <> 8
        let half_step = abs(const.offsets[8] - $x_now)/abs($code - 8)/2
      end
      if abs($x_now - 1) <= half_step
        break
      end
    end
  end

  * offsets fall as the code rises
  if $direction = 0
    if $x_now > 1
      set direction = 1
    else
      set direction = -1
    end
  else
    if $direction = 1
      if $x_now <= 1
        set done = 1
      end
    else
      if $x_now >= 1
        set done = 1
      end
    end
  end
  if $done = 1
    break
  end
  let next = $code + $direction
  if next < 0
    break
  end
  if next > 15
    break
  end
  set code = "$&next"
end

* pick from the bracketing pair
set offset = $x_now
if $done = 1
  let previous = $code - $direction
  set code_last = "$&previous"
  let x = const.offsets[$code_last]
  set x_last = "$&x"
  let distance_now = abs($x_now - 1)
  let distance_last = abs($x_last - 1)
  set take_last = 0
  if $search_mode = 1
    if distance_last < distance_now
      set take_last = 1
    end
  else
    if $x_last <= 1
      set take_last = 1
    end
  end
  if $take_last = 1
    set code = $code_last
    set offset = $x_last
  end
end
let margin = 15 - $code
if $code < margin
  let margin = $code
end
set code_margin = "$&margin"
let rail = const.dut_run_vdut[$code]
echo "own_rail_dut_v = $&rail"
echo "own_rail_ref_v = $ref_run_vref"
echo "own_rail_offset_pct = $offset"
set dut_supply = "$&vsup"

* both rings on their joint rail
* a ring alone draws only its own current through the joined headers, while in measure mode
* the other ring's current drops its rail further, so each ring runs alone once more with avdd
* lowered by the drop that the other ring's current alone makes on its rail
if $joint_rails = 1
  if $step_periods > 0
    let fine = $ref_period/$step_periods
    if fine < $tran_step
      set tran_step = "$&fine"
    end
  end
  foreach bit 3 2 1 0
    let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vtrim$bit dc = $&level
  end
  let supply = vsup + $ref_run_vdut - $quiet_vdut
  set dut_supply = "$&supply"
  alter vavdd dc = $dut_supply
  .include $ROOT/benches/include/free_period.sp
  set dut_period = "$&free_period"
  meas tran rail avg v(vdut) from=tap_t1 to=tap_t2
  echo "joint_rail_dut_v = $&rail"

  let rail = const.dut_run_vref[$code]
  let supply = vsup + rail - $quiet_vref
  alter vavdd dc = $&supply
  alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
  alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
  set ring_tap = ref_tap
  .include $ROOT/benches/include/free_period.sp
  set ref_period = "$&free_period"
  meas tran rail avg v(vref) from=tap_t1 to=tap_t2
  echo "joint_rail_ref_v = $&rail"
  let x = 100*($ref_period/$dut_period - 1)
  set offset = "$&x"
  alter vavdd dc = $&vsup
  alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
  alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
  set ring_tap = dut_tap
end
echo "code = $code"
echo "code_margin = $code_margin"
echo "free_offset_pct = $offset"
echo "ref_period = $ref_period"
echo "tran_step = $tran_step"
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
.endc
