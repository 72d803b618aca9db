* code search on the free-running rings of the core fixture
* search_mode 1 takes the code nearest 1%, 0 the nearest at or below it
* leaves code, offset and ref_period set
.control
save v(dut_tap) v(ref_tap)

* reference alone
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
tran 20p 250n
meas tran ref_t1 when v(ref_tap)=$&vhalf rise=6
meas tran ref_t2 when v(ref_tap)=$&vhalf rise=26
let period = (ref_t2-ref_t1)/20
set ref_period = "$&period"
let run_time = 27*period + 2n
set run_time = "$&run_time"
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]

* walk from an estimate near code 1000 until 1% lies between two adjacent codes
set code = 8
set step = 0
set done = 0
set jumped = 0
repeat 16
  foreach bit 3 2 1 0
    let level = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vtrim$bit dc = $&level
  end
  tran 20p $run_time
  meas tran dut_t1 when v(dut_tap)=$&vhalf rise=6
  meas tran dut_t2 when v(dut_tap)=$&vhalf rise=26
  let x = 100*($ref_period*20/(dut_t2-dut_t1) - 1)
  set x_now = "$&x"
  echo "search_code_$code = $x_now"

  * first run jumps by the typical step of 0.21 points, later runs walk one code at a time
  if $jumped = 0
    set jumped = 1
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

  if $step = 0
    if $x_now > 1
      set step = 1
    else
      set step = -1
    end
  else
    if $step = 1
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

  let next = $code + $step
  if next < 0
    break
  end
  if next > 15
    break
  end
  set code_last = $code
  set x_last = $x_now
  set code = "$&next"
end

* pick from the bracketing pair
set offset = $x_now
if $done = 1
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
echo "code = $code"
echo "free_offset_pct = $offset"
echo "ref_period = $ref_period"
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
.endc
