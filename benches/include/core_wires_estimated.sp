* the core is simulated from its schematic, with estimated wire loads
.param core_wire_estimates=1
