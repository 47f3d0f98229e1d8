# ------------------------------------------------------------------
# map_ff.tcl : map a design's flip-flops onto one Liberty
# ------------------------------------------------------------------
yosys -import

# Read
read_verilog $::env(DESIGN)
read_liberty -lib $::env(LIB)
if {[info exists ::env(COMB_LIB)]} {
    read_liberty -lib $::env(COMB_LIB)
}

# Generic synthesis
synth -top $::env(TOP)

# The netlist is written before dfflibmap, because dfflibmap stops at the
# first flip-flop it cannot legalize and the check must name all of them.
write_json $::env(PREMAP_JSON)

# Flip-flops, then gates only when a combinational library is given
dfflibmap -liberty $::env(LIB)
if {[info exists ::env(COMB_LIB)]} {
    abc -liberty $::env(COMB_LIB)
}
opt_clean

# Result
stat
write_json $::env(MAPPED_JSON)
