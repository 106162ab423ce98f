# Flat simulation model of one netlist for the equivalence checks of
# `obtick synth` (yosys -c simmodel.tcl).  Kit cells get their function from
# the kit Liberty (read_liberty without -lib), obtick cells their behavioural
# Verilog models; after flattening every flop without an init value starts
# at 0 (setundef -init -zero), in both netlists alike.
# Environment: OBT_KIT_LIB OBT_MODELS OBT_NETLIST OBT_TOP OBT_NAME OBT_OUT
yosys -import
read_liberty -ignore_miss_func -ignore_miss_dir $::env(OBT_KIT_LIB)
read_verilog $::env(OBT_MODELS)
read_verilog $::env(OBT_NETLIST)
hierarchy -check -top $::env(OBT_TOP)
yosys proc
flatten
opt_clean -purge
setundef -init -zero
opt_clean -purge
yosys rename $::env(OBT_TOP) $::env(OBT_NAME)
write_verilog -noattr $::env(OBT_OUT)
