counter through its bridges with a 100-period beat
.options num_threads=1

* the test reruns this deck with dvdd set to 1.95
.param dvdd=1.6
.param tclk={1/245e6}

.include $ROOT/benches/include/counter.sp

vdd dvdd 0 {dvdd}

* clk and q from one time base, q moving half a period after clk rises
vclk clk_source 0 pulse(0 {dvdd} 0 100p 100p {tclk/2-100p} {tclk})
vq q_source 0 pulse(0 {dvdd} {30.5*tclk} 100p 100p {50*tclk-100p} {100*tclk})
ven en_source 0 pwl(0 0 20n 0 20.1n {dvdd})
rclk clk_source clk 1k
rq q_source q 1k
ren en_source en 1k

* stress from after the fourth report past the time of the fifth, with clk running on
vstress stress_source 0 pwl(0 0 {440.25*tclk} 0 {440.25*tclk+100p} {dvdd}
+ {540.25*tclk} {dvdd} {540.25*tclk+100p} 0)
rstress stress_source stress 1k

xcounter dvdd 0 clk en stress q c7 c6 c5 c4 c3 c2 c1 c0 valid counter

* count word as a voltage, read while valid falls
bword word 0 v={(128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/dvdd}

.save v(valid) v(word)
.tran 10p 3.05u

.meas tran count_1 find v(word) when v(valid)={dvdd/2} fall=1
.meas tran count_2 find v(word) when v(valid)={dvdd/2} fall=2
.meas tran count_3 find v(word) when v(valid)={dvdd/2} fall=3
.meas tran count_4 find v(word) when v(valid)={dvdd/2} fall=4
.meas tran count_5 find v(word) when v(valid)={dvdd/2} fall=5
.meas tran report_1 when v(valid)={dvdd/2} rise=1
.meas tran report_4 when v(valid)={dvdd/2} rise=4
.meas tran first_report_ns param='report_1*1e9'
.meas tran report_period_ns param='(report_4-report_1)/3*1e9'
.meas tran valid_width trig v(valid) val={dvdd/2} rise=1 targ v(valid) val={dvdd/2} fall=1
.meas tran valid_width_ns param='valid_width*1e9'

* count holds and valid stays low from stress to the first report after it
.meas tran stress_valid_max max v(valid) from={441*tclk} to={733*tclk}
.meas tran stress_word_min min v(word) from={441*tclk} to={733*tclk}
.meas tran stress_word_max max v(word) from={441*tclk} to={733*tclk}
.meas tran report_5 when v(valid)={dvdd/2} rise=5
.meas tran stress_report_ns param='report_5*1e9'

.end
