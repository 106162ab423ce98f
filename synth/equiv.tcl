# Miter of two flat simulation models (see simmodel.tcl) as AIGER for
# yosys-abc (yosys -c equiv.tcl).  Clock and reset stay free inputs:
# clk2fflogic turns every clock (also flop outputs clocking ripple stages)
# and every async reset into logic sampled by one global step, so the
# property is "the outputs agree after every input sequence from the
# all-zero state".  Environment: OBT_GOLD OBT_GATE OBT_TOP OBT_OUT
yosys -import
read_verilog $::env(OBT_GOLD)
read_verilog $::env(OBT_GATE)
set top $::env(OBT_TOP)
yosys proc
miter -equiv -flatten ${top}_kit ${top}_obtick miter
hierarchy -top miter
clk2fflogic
opt_clean
setundef -init -zero
techmap
opt -fast
dffunmap
aigmap
write_aiger -zinit $::env(OBT_OUT)
