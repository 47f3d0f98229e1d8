* gate_leakage.sp : supply current of a gate in one static input state
.include {model_file}
.include {cell_netlist}
.temp {temp}
.options {options}

* supplies
vdd  VDD 0 {vdd}
vss  VSS 0 0

* inputs held
{input_sources}

* merged cell
xdut {ports} {cell}
.end
