* stops a rings-alone transient at its 14th rising tap edge and takes the period over the last 10
* ring_tap names the running ring's tap; a tap that starts high counts one edge early, so one more is taken
* tran_step is the largest time step
stop when v($ring_tap) > $&vhalf
tran $tran_step 400n
repeat 14
  delete all
  stop when v($ring_tap) < $&vhalf
  resume
  delete all
  stop when v($ring_tap) > $&vhalf
  resume
end
delete all
meas tran tap_t1 when v($ring_tap)=$&vhalf rise=4
meas tran tap_t2 when v($ring_tap)=$&vhalf rise=14
let free_period = (tap_t2 - tap_t1)/10
