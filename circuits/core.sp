* kinbeat matched core: dut and reference rings with their banks, loads, tap buffers and the sampler
.subckt core vdut vref avss en_dut en_ref en_tap trim3 trim2 trim1 trim0 tload q dut_tap ref_tap

* dut ring on its own rail
xdut vdut avss en_dut dut_n0 dut_ring_tap ring
xdut_bank dut_n0 avss vdut trim3 trim2 trim1 trim0 trim_bank
xdut_load dut_n0 avss vdut tload known_load
xdut_buffer vdut avss dut_ring_tap en_tap dut_tap tap_buffer

* reference ring
* its bank is tied at code 1100 and its load is held off, so both rings carry the same devices
xref vref avss en_ref ref_n0 ref_ring_tap ring
xref_bank ref_n0 avss vref vref vref avss avss trim_bank
xref_load ref_n0 avss vref avss known_load
xref_buffer vref avss ref_ring_tap en_tap ref_tap tap_buffer

* sampler, in the reference domain
xsampler vref avss dut_tap ref_tap q sampler
.ends core
