# ------------------------------------------------------------------
# map_path.tcl : map a pipeline onto the written libraries
# ------------------------------------------------------------------
yosys -import

# Read
read_liberty -lib $::env(SEQ_LIB)
read_liberty -lib $::env(COMB_LIB)
read_verilog $::env(DESIGN)

# Generic synthesis, registers named after their reg
synth -top $::env(TOP)
yosys rename -wire -move-to-cell t:\$_DFF_*

# Flip-flops, then gates
# The default ABC script ends in &nf, which stops with status B on these libraries, so the
# gates are mapped by the older map command.
dfflibmap -liberty $::env(SEQ_LIB)
abc -liberty $::env(COMB_LIB) -script "+strash;dch,-f;map;topo"
opt_clean

# Result
# write_verilog renames the cells that abc named privately, so the JSON netlist is written from
# the Verilog read back, and both name every instance alike.
stat
write_verilog -noattr $::env(MAPPED_VERILOG)
design -reset
read_liberty -lib $::env(SEQ_LIB)
read_liberty -lib $::env(COMB_LIB)
read_verilog $::env(MAPPED_VERILOG)
hierarchy -check -top $::env(TOP)
write_json $::env(MAPPED_JSON)
