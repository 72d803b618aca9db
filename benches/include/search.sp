* code search on the free-running rings of the core fixture
* search_mode 1 takes the code nearest 1%, 0 the nearest at or below it
* a fixed_code of 0 to 15 runs that code alone
* leaves code, offset and ref_period set
.control
save v(dut_tap) v(ref_tap)

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = ref_tap
.include $ROOT/benches/include/free_period.sp
set ref_period = "$&free_period"
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
set ring_tap = dut_tap

* offsets of the codes run so far, kept in the const plot across transients
setplot const
let offsets = vector(16)
let measured = 0*vector(16)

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
echo "code = $code"
echo "code_margin = $&margin"
echo "free_offset_pct = $offset"
echo "ref_period = $ref_period"
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
.endc
