# Clock gate substitution

# Replace the black box with the kit's latch gate
read_verilog $::env(CLOCK_GATE_VERILOG)
hierarchy -check -top $::env(DESIGN_NAME)
