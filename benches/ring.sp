kinbeat ring bench: each ring alone at the nominal code
.include $ROOT/benches/include/core_fixture.sp
.options num_threads=1
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

.control
save v(dut_tap) v(ref_tap)

* dut alone, code 1000
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 20p 220n
meas tran dut_t1 when v(dut_tap)=$&vhalf rise=6
meas tran dut_t2 when v(dut_tap)=$&vhalf rise=26
let f = 20/(dut_t2-dut_t1)/1e6
set f_dut_mhz = "$&f"

* reference alone
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
tran 20p 220n
meas tran ref_t1 when v(ref_tap)=$&vhalf rise=6
meas tran ref_t2 when v(ref_tap)=$&vhalf rise=26
let f = 20/(ref_t2-ref_t1)/1e6

echo "f_dut_mhz = $f_dut_mhz"
echo "f_ref_mhz = $&f"
.endc
.end
