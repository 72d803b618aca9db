kinbeat ring bench: each ring alone at the nominal code
.include $ROOT/benches/include/core_fixture.sp
.options num_threads=1
.csparam vsup={vdd}
.csparam vhalf={vdd/2}

.control
save v(dut_tap) v(ref_tap)
set tran_step = 20p

* dut alone, code 1000
alter @ven_ref[pulse] = [ 0 0 1n 100p 100p 1 2 ]
set ring_tap = dut_tap
.include $ROOT/benches/include/free_period.sp
let f = 1e-6/free_period
set f_dut_mhz = "$&f"

* reference alone
alter @ven_ref[pulse] = [ 0 $&vsup 1n 100p 100p 1 2 ]
alter @ven_dut[pulse] = [ 0 0 1n 100p 100p 1 2 ]
set ring_tap = ref_tap
.include $ROOT/benches/include/free_period.sp
let f = 1e-6/free_period

echo "f_dut_mhz = $f_dut_mhz"
echo "f_ref_mhz = $&f"
rusage totalcputime
.endc
.end
