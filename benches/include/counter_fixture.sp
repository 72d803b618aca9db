* the counter's own rtl on its own supply, clocked by the macro
.include $ROOT/benches/include/counter.sp
vdvdd dvdd 0 {dvdd}
xcounter dvdd 0 ref_clk en stress q c7 c6 c5 c4 c3 c2 c1 c0 valid counter
