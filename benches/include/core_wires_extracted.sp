* the core is simulated from its extracted layout, which carries its own wiring
.param core_wire_estimates=0
