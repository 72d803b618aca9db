kinbeat idd bench: analog supply current in power-down and running
.include $ROOT/benches/include/macro_fixture.sp
.options num_threads=1
.param vring_start=0
.ic v(xmacro.vring)={vring_start}
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

.control
save v(ref_clk) i(vavdd)

* running, whole reference periods
tran 20p 320n
meas tran clock_t1 when v(ref_clk)=$&vhalf rise=8
meas tran clock_t2 when v(ref_clk)=$&vhalf rise=28
meas tran active_a avg i(vavdd) from=clock_t1 to=clock_t2
let active = -active_a*1e3
set active_ma = "$&active"

* power-down from a discharged rail, then from a charged one
alter @ven[pulse] = [ 0 0 20n 100p 100p 1 2 ]
tran 1u 2m
meas tran discharged_a avg i(vavdd) from=1.5m to=2m
let discharged = -discharged_a*1e9
set discharged_na = "$&discharged"
alterparam vring_start=$&vsup
reset
alter @ven[pulse] = [ 0 0 20n 100p 100p 1 2 ]
tran 1u 2m
meas tran charged_a avg i(vavdd) from=1.5m to=2m
let charged = -charged_a*1e9

echo "active_ma = $active_ma"
echo "powerdown_discharged_na = $discharged_na"
echo "powerdown_charged_na = $&charged"
let worst = max($discharged_na, charged)
echo "powerdown_na = $&worst"
.endc
.end
